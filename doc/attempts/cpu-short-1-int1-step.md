# int1_step cost, attempt 1: operating point instead of the supply ramp

Before this change the int1_step testbench cost 5.6e7 device evaluations at every corner, against
its budget of 1.5e7. Almost all of it went into the 1 us supply ramp from zero (uic) and the 33
reset cycles that let the CMFB loops settle before the release and the six measured cycles.

## Change
The testbench now starts from a DC operating point in ph2 of a reset, with the supply at its
corner value from the start. It releases the reset after two cycles instead of 33. Everything
else stays as it was: the same blocks and loads (first integrator extracted, second integrator
and comparator as loads, the clock generator, the reference divider and the retiming flop on
ph2b), the same input and y pattern relative to the release, and the same measures and reltol.
The operating point holds these nodes through B sources that switch off after 0.2 ns, as the
model testbench's block runs do:

| Node | Held at | Strength |
|---|---|---|
| summing nodes of both integrators | their common-mode tap plus or minus half the output | 1 S |
| CMFB node (cm) of both OTAs | where the outputs sit at vref | 1 uA per volt of error |
| slave node of the retiming flop (net5) | vdd, so the reset is asserted | 1 S |

In a reset's ph2 the input plates of sc1 and sc2 sit on the outputs, so they need no hold. The
deck also sets rshunt=1e12.

## Runs and figures
Every run is `signoff sim signoff/turnsense.toml int1_step --corner CORNER` with the first
integrator extracted and the other blocks as schematics, ngspice 45, one thread. "Before" is the
testbench of 05af9f0. The MOS count is 456 in every run.

| Corner | Testbench | settle_ns | step_mv | v1_release_uv | sum_cm_mv | Newton iterations | Accepted, rejected points | Device evaluations |
|---|---|---|---|---|---|---|---|---|
| typical | before | 85.993 | 299.59 | -521.88 | 301.03 | 123596 | 27611, 8003 | 5.64e7 |
| typical | after | 85.949 | 299.55 | -527.94 | 300.34 | 32339 | 6693, 2040 | 1.47e7 |
| slow | before | 72.872 | 298.34 | -388.95 | 301.82 | 121801 | 26839, 8141 | 5.55e7 |
| slow | after | 72.798 | 298.33 | -394.28 | 300.97 | 36008 | 6269, 2238 | 1.64e7 |
| fast | before | 74.923 | 300.66 | -1377.5 | 294.55 | 123950 | 27452, 7845 | 5.65e7 |
| fast | after | 74.927 | 300.97 | -1377.4 | 294.59 | 30435 | 6586, 1986 | 1.39e7 |

The fast run had the CMFB hold written as 1u rather than 1e-6. At slow both spellings gave the
same figures to the last digit.

settle_ns and step_mv move by at most 0.11%. v1_release_uv moves by 6.1 uV at
typical, 5.3 uV at slow and 0.1 uV at fast, and sum_cm_mv by at most 0.85 mV. int1_settle is met at
every corner as before.

## Slow is over budget, and its operating point fails
At slow the operating point fails dynamic gmin, gmin and source stepping. ngspice then falls back
on a transient operating point, which ends successfully with the holds in place, and the figures
agree with the old testbench. The failed stepping costs the extra iterations, so slow comes to
1.64e7 against the 1.5e7 budget. Typical needed source stepping and fast converged by dynamic gmin.
The note "int1_step: operating point" lists the decks that were tried.

## Earlier steps on the way
| Variant | Result |
|---|---|
| CMFB holds at 1 A per volt, no rshunt, typical | operating point failed, also without any holds |
| CMFB holds at 1 A per volt, rshunt, 3 reset cycles, typical | figures within 0.03%, 3.0 uV and 0.33 mV, but 1.55e7 |
| CMFB holds at 1 A per volt, rshunt, 2 reset cycles, typical | figures within 0.07%, 5.3 uV and 0.6 mV, 1.41e7 |
| CMFB holds at 1 A per volt, rshunt, 2 reset cycles, fast | operating point with no current in the OTAs, step_mv 0.45, settle_ns 212 |
| CMFB holds at 1 A per volt, rshunt, slow | transient operating point did not end within 3 to 4 CPU-minutes |
| CMFB holds at 1 uA per volt, no rshunt, typical | transient operating point stopped with a time step too small, no figures |
| CMFB holds at 1 uA per volt, no rshunt, slow | transient fallback as with rshunt, settle_ns 73.026, v1_release_uv -394.36, 1.59e7 |
| uic, 20 ns supply ramp, holds kept on for 230 or 730 ns, typical (by-hand decks) | over 5 CPU-minutes for 300 ns with the CMFB holds at 1 A per volt; at 3e-5 A per volt OTA1's output common mode swung between 0.14 and 0.80 V and ended near 0 V |

## Open
- Slow is 10% over budget because its operating point fails before the transient fallback.
- rshunt stays, because without it the operating point at typical fails even with the weaker
  CMFB holds.

## Not kept
With the trim array's larger unit (attempt "Trim span, attempt 2") merged in, the same deck failed
at slow: every stepping failed and the transient operating point stopped with a time step too
small, so the run gave no figure (signoff sim of int1_step at slow on 1098fc3). Typical and fast
ran (settle_ns 99.9 and 91.3, 1.53e7 and 1.44e7 device evaluations). An operating point that moves
with every change of the circuit is no basis for a testbench that CI holds, so the testbench went
back to the supply ramp and 33 reset cycles, and its budget stays unmet.
