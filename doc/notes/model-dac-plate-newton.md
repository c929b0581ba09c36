# model: a time step too small on a floating DAC plate, Newton's tolerance

## Symptom
With the larger Miller capacitor of OTA1, mismatch sample 1 of 40 at slow stopped 11.2 ns into
the block runs' transient with "Timestep too small" on node xint1.xsc.dn, just after the first
ph2 falling edge (signoff sim of the model testbench at slow, 40 samples, on 3ba8952). The other
39 samples and the three nominal corners ran.

## Cause
sc1's DAC plate dn and its top plate float between the phases and are kicked near and below vss
by the first edges after the operating point, as in the note "model: a time step too small at the
first phase edge behind 100 Ohm". Near 0 V Newton's voltage tolerance is vntol alone (1 uV by
default), since reltol times the node voltage vanishes, and Newton did not converge there at any
step. Which sample fails moves with any change of the netlist.

## Fix
The block runs' transient sets vntol=1e-5. At 0.3 V and more, reltol=5e-4 already allows 150 uV,
so the signal nodes keep their tolerance. By-hand copies of the 40 sample decks and the three
nominal decks all passed their first 300 ns with vntol=1e-5, as they did with rshunt=1e12 or
abstol=1e-10, which were not taken because they add a leak or loosen every current. The full
transient of the nominal decks at typical, slow and fast moved no v1 reading by more than 0.03 uV
and no v2 reading by more than 0.3 uV, the size of the printed digits, and sample 1 ran to its
end.

## Run
By-hand copies of the block runs' decks of signoff sim of the model testbench (40 samples at slow
and the three nominal corners, on 3ba8952), then signoff sim of the model testbench at slow with
40 samples with the option in place.
