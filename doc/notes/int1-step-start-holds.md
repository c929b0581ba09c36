# int1_step: start-up holds that rang

## Symptom
The int1_step testbench now starts with the clock held low while the supply comes up and
B-source holds set the integrators' charges (see "How it starts" below). With the CMFB holds at
1e-5 to 1e-4 A per volt, the first integrator's output common mode swung between 0.25 and
0.88 V through the whole hold. At the end of a 0.3 us hold the bias had not settled either, and
in the first reset ph1 after it the outputs fell to a few mV, where they stayed through the
reset.

## Cause
A hold of that strength is a current into the cm node of the OTA, which integrates it on the
gates of the output devices (several pF). The output node in turn integrates the difference of
the output devices' currents, so the hold closed a loop of two integrators, which rings. In a
reset ph1 the OTA has no feedback and cm alone sets where the outputs go, so whatever error cm
holds when the clock starts sends them to a rail. The bias mirrors need about 400 ns from the
supply ramp, because 10 uA charges their large gates.

## Fix
The CMFB holds are 10 mS, which ties cm to its target within about a nanosecond and leaves a
single integrator in the loop. The target is where the switched-capacitor loop settles (output
common mode minus cm equal to vref - vbp), so the CMFB capacitors carry their settled charge and
no charge moves when Cr first switches. The hold lasts 1.2 us, well after the bias has settled.

## How it starts
| Time | What happens |
|---|---|
| 0 to 50 ns | supply ramps from zero (uic), clock held low, so every phase is in ph2 |
| to 1170 ns | holds on: both CMFB nodes at 10 mS, both integrators' summing nodes about their common-mode tap with the OTA in unity gain at 1 mS, the retiming flop's slave node at vdd (10 mS) so the hold is a reset ph2 |
| 1180 ns | holds off |
| 1.2 us | clock starts; cycle 0 is a reset cycle and the reset opens at the end of its ph2 |
| 1.7 to 4.7 us | cycles 1 to 6, as cycles 33 to 38 of the testbench with 33 reset cycles |

There is no operating point, so nothing can fall back on a transient operating point.

## Runs
By-hand decks of the int1_step testbench at typical, first integrator extracted, one ngspice
each, 2 ns maximum step as in the testbench. The testbench with the 1 us ramp and 33 reset cycles
gave settle_ns 100.54, sum_cm_mv 301.09 and v1_release_uv -511.7 (signoff sim).

| Hold | CMFB hold | Reset cycles | Output common mode late in the hold | settle_ns | sum_cm_mv | v1_release_uv | Newton iterations |
|---|---|---|---|---|---|---|---|
| 0.3 us | 1e-5 A/V | 2 | 0.25 to 0.49 V, then a few mV through the reset | no figure taken | -185.4 | -772 | 32213 |
| 1.2 us | 3e-5 A/V | 2 | 0.38 to 0.88 V | 101.61 | 348.5 | -227 | 33242 |
| 1.2 us | 1e-4 A/V | 2 | 0.43 to 0.75 V | 100.58 | 357.6 | -122 | 33284 |
| 0.6 us | 10 mS | 2 | 0.54 to 0.74 V | 100.87 | 320.2 | -436 | 32350 |
| 1.2 us | 10 mS | 2 | 0.590 to 0.602 V | 99.81 | 301.5 | -527 | 32741 |
| 1.2 us, flop held | 10 mS | 1 | 0.588 to 0.603 V | 100.30 | 300.5 | -511 | 29448 |

The first five had the retiming flop free, which powered up with its output low, so the hold was
an integrating ph2 and not a reset ph2. The last row is the testbench as it stands, with the
static controls on two buffers (428 MOS), so it costs 1.26e7 device evaluations.
