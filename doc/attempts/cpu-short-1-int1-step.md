# int1_step cost, attempt 1: operating point instead of the supply ramp

The int1_step testbench costs 5.6e7 device evaluations at every corner against its budget of
1.5e7. Almost all of it goes into the 1 us supply ramp from zero (uic) and the 33 reset cycles
that let the CMFB loops settle before the release and the six measured cycles.

## Change tried
The testbench starts from a DC operating point in ph2 of a reset, with the supply at its corner
value from the start, and releases the reset after two or three cycles instead of 33. Everything
else stays as it was: the same blocks and loads (first integrator extracted, second integrator
and comparator as loads, the clock generator, the reference divider and the retiming flop on
ph2b), the same input and y pattern relative to the release, and the same measures and reltol.
The operating point holds these nodes through B sources that switch off after 0.2 ns, as the
model testbench's block runs do:

| Node | Held at |
|---|---|
| summing nodes of both integrators | their common-mode tap plus or minus half the output |
| CMFB node (cm) of both OTAs | where the outputs sit at vref |
| slave node of the retiming flop (net5) | vdd, so the reset is asserted |

In a reset's ph2 the input plates of sc1 and sc2 sit on the outputs, so they need no hold, while
every integrator node above is otherwise left floating between capacitors.

## Runs and figures
Every run is `signoff sim signoff/turnsense.toml int1_step --corner CORNER` with the first
integrator extracted and the other blocks as schematics, ngspice 45, one thread. "Before" is the
testbench of 05af9f0. MOS count 456 in every run.

| Corner, testbench | settle_ns | step_mv | v1_release_uv | sum_cm_mv | Newton iterations | Accepted, rejected points | Device evaluations |
|---|---|---|---|---|---|---|---|
| typical, before | 85.993 | 299.59 | -521.88 | 301.03 | 123596 | 27611, 8003 | 5.64e7 |
| slow, before | 72.872 | 298.34 | -388.95 | 301.82 | 121801 | 26839, 8141 | 5.55e7 |
| fast, before | 74.923 | 300.66 | -1377.5 | 294.55 | 123950 | 27452, 7845 | 5.65e7 |
| typical, operating point, 3 reset cycles | 85.972 | 299.55 | -524.92 | 300.70 | 34064 | 7376, 2218 | 1.553e7 |
| typical, operating point, 2 reset cycles | 85.936 | 299.55 | -527.17 | 300.44 | 30895 | 6687, 2033 | 1.409e7 |
| slow, operating point, 3 or 2 reset cycles | no figures | | | | | | |
| fast, operating point, 2 reset cycles | 212.19 | 0.45 | +1.65 | 517.18 | 31486 | 6643, 1993 | 1.436e7 |

Both operating-point runs also carry `rshunt=1e12`. Without it, the operating point failed at
typical as well (see below).

At typical the start from an operating point does what was wanted. With two reset cycles it
costs 1.41e7 device evaluations, and settle_ns and step_mv lie within 0.07% and 0.02% of the
present testbench, sum_cm_mv 0.6 mV and v1_release_uv 5.3 uV from it. Three reset cycles bring
v1_release_uv to within 3.0 uV but cost 1.55e7.

At slow and fast it does not work, so the testbench was not changed. At slow the operating point
fails dynamic gmin, gmin and source stepping, and the transient operating point that follows
had not ended after 3 to 4 CPU-minutes (both runs were stopped). At fast the operating point
converges, but to a state with no current in the OTAs: both cm nodes at 8.95 V, the outputs at
vdd and OTA1's vbp at 2.08 V (by-hand .op of the same deck). The integrator never leaves it,
which is why settle_ns reads 212 ns and step_mv 0.45 mV. The note "int1_step: operating point"
has the variants that were tried.

## Start from a short ramp with the holds on
A start without any operating point was tried too: uic, a 20 ns supply ramp, and the same holds
kept on for the first 230 or 730 ns (by-hand decks at typical). With the cm holds at 1 A/V the
run crawled (300 ns took over 5 CPU-minutes), because the hold drives cm without bound while the
OTA has no supply. With the cm holds at 3e-5 A/V, switched on after the ramp, a run cost about
the same as the testbench above (35550 iterations for 9 cycles), but OTA1's output common mode
swung between 0.14 and 0.80 V under the hold and ended near 0 V after it, with v1 stuck at zero.

## Open
The cost is within reach once the operating point is sound at every corner: two reset cycles
after it fit the budget at typical with the figures unchanged. The next thing to try is a hold
whose current is bounded, or a hold on the OTAs' bias nodes, so that Newton cannot settle on the
state with no current.
