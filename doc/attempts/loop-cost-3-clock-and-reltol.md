# Loop testbench cost, attempt 3: the clock generator's transitions, and reltol=1e-3 after the ramp

## Change
Where the time points fall was measured first. The clock generator alone, loaded with its
estimated gate loads, takes 472 accepted points a cycle at reltol=1e-4, and the whole modulator
570, so the clock generator's own transitions set most of the cost. Each transition after a clock
edge costs 15 to 30 points, however fast or slow it is: steps of 20 to 50 ps through the edge, then
a regrowth of the step by two at a time. Three variants of the clock generator were simulated
alone: asymmetric RC delays with rppd and cmim (one early tap, one late tap, 56 MOS instead of
84), the same with Schmitt triggers after the RC nodes, and the same without the input buffer or
with the complement drawn straight from the late tap.

Then the loop testbench ran its supply ramp at reltol=1e-4 and switched to reltol=1e-3 at 2.5 us
(`stop`, `option reltol=1e-3`, `resume` in its .control block), with the logic's outputs 2 ns after
its clock, on the circuit of attempt 1, at all three corners.

## Runs and figures

| Clock generator alone, 20 cycles, typical | Newton iterations | Accepted points |
|---|---|---|
| present (84 MOS) | 52378 | 9439 |
| asymmetric RC delays (56 MOS) | 46765 | 9202 |
| with Schmitt triggers | stopped at 2.52 us | time step too small |

The asymmetric delays saved 10% of the iterations (with trap and chgtol=1e-13, 25561 against
28287) and would save 28 MOS, about 16% of the loop's device evaluations in all. They were not
taken into the design in this release.

The loop testbench at reltol=1e-3 after the ramp stopped with a time step too small at slow
(122.01 us, 10 ns after a rising clock edge, 363173 iterations by then) and at fast (95.52 us,
25 ns after one), with no time reversal. The stops fall at the same places of the cycle as those
recorded in the design note on the time step, so reltol=1e-3 is still not robust.

## Analysis
At reltol=1e-4 the time points follow the number of separate transitions after each clock edge,
about 20 a cycle, and neither faster nor merged stages in the clock generator change that much.
Every setting that cuts them by half (reltol=1e-3, chgtol of 1e-13 or more, trap) stopped the
whole testbench at some corner. The loop testbench therefore stays at gear, reltol=1e-4, and its
cost is cut only by the MOS count (attempt 1): about 5.6e8 device evaluations a corner against
the budget of 1.5e8. The budget stays unmet and listed. A fourfold cut needs a clock generator and
switch network with far fewer transitions a cycle, or a co-simulation that ngspice can take back
with a rejected step.
