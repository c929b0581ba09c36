# sc2: a floating top plate went below ground

## Symptom
At slow, the top plates of the second integrator's input caps went to -0.26 V once a cycle, in the
non-overlap after each phase, which forward-biases the junctions of the switches on them.

## Cause
The DAC plate of Cd2 followed the select of its own side, so it sat on vss whenever that select
was low, and both selects are low between the phases. A plate that had been on vref in the phase
before therefore fell by 0.6 V while ph1e and ph2e were both open. The top plate then floats with
Cs2 in series with its floating input plate, so it follows Cd2 almost fully, from vcmi2 (0.25 V)
or the summing node to about -0.26 V.

## Fix
Each DAC plate now goes to vss only while the other side's select is high (dp on sel_n, dn on
sel_p) and rests on vref otherwise. Within a phase exactly one select is high, so the DAC charge
is unchanged. Between the phases and while dac_enable is low both plates sit on vref, so a plate
only ever rises while its top plate floats. The top plates now stay within 0.12 to 0.78 V at slow.
No port of sc2 changed, and no device was added.

## Run
By-hand deck at slow with the model testbench's wiring, bench clocks, the DAC enabled and y from
the comparator, 5 cycles, schematic: the top plates' minimum was -0.256 to -0.261 V with the old
gates and 0.121 to 0.162 V with the new ones, and the maximum 0.78 V. int2_ac and startup are in
the design review.
