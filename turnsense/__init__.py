"""turnsense measurement code shared by the benches, the model and the tests."""
