# startup: time step too small at slow with the larger OTA2

## Symptom
With only the larger input pair and loads of OTA2, the startup testbench stopped at slow with
"Timestep too small ... trouble with node ibias" at 8.54 us, 42 ns after a clock edge in the
supply ramp (vdd at 0.92 V). Typical and fast ran to their end (6.2 and 0.45 mV).

## Cause
At the stop the comparator was resolving a nearly balanced v2 (1.2 mV apart) at 0.92 V of supply.
Its latch nodes, the SR latch and y all moved at up to 0.4 V/ns, and the step collapsed from
0.35 ns to 3e-20 s. The larger OTA2 had only moved v2 to a level where that decision fell at that
time. Like the loop testbench's stops, this is a convergence failure of a fast event, and where it
falls changes with any change of the deck.

## Fix
None in the circuit for this alone. With the slower comparator precharge and the sc2 DAC change in
place the testbench ran to its end at all three corners (7.2, 11.7 and 2.0 mV at typical, slow and
fast), which leaves the fault fragile rather than mended.

## Run
signoff sim of the startup testbench at typical, slow and fast, schematic, on both netlists, and a
by-hand rerun of the slow deck to 8.6 us with every node saved.
