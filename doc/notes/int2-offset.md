# int2: offset sigma above its budget

## Symptom
The second integrator's input-referred offset (int2_offset_mv of the model testbench) had a sigma
of 0.34 mV over 40 mismatch samples at typical, and 0.331 mV over 19 samples at slow, against the
0.3 mV of the calibration budget.

## Cause
We shifted the gate of one device at a time by 1 mV in the model testbench's block runs at slow,
without mismatch, and read int2_offset_mv. The offset moves by 1.34 mV for an input device, 0.32
and 0.31 mV for a fixed and a CMFB load, 0.017 mV for a second-stage device and under 1 uV for
either top-plate switch. The input devices enter at 1.34 rather than 1, because the summing node's
offset charges the whole top plate (Cs2, Cd2 and wiring) and not Cs2 alone. With the kit's
mismatch coefficients this gives the following shares.

| Pair | Area each | Sigma, before | After |
|---|---|---|---|
| Input pair M1A/B | 240 um2, then 600 um2 | 0.27 mV | 0.17 mV |
| Fixed loads M3A/B | 240 um2, then 540 um2 | 0.11 mV | 0.08 mV |
| CMFB loads M4A/B | 240 um2, then 540 um2 | 0.11 mV | 0.07 mV |
| Second stage M5A/B | 10 um2 | 0.03 mV | 0.02 mV |
| Top-plate switches, charge injection | | under 0.01 mV | under 0.01 mV |
| Sum | | 0.31 mV | 0.20 mV |

## Fix
The input pair is now 400/1.5 um (600 um2) and the loads M3, M4 and the diode Md 30/18 um
(540 um2, the W/L of before, so the bias currents stay). The larger gate capacitance on the
summing nodes lowers the loop's crossover from 8 to 12 MHz down to 5 to 7 MHz and raises the phase
margin at slow. Over the same 20 seeds at slow the sigma fell from 0.324 mV (19 samples, one
lost to the testbench, see the note on samples lost to the operating point) to 0.180 mV (20
samples). Their mean is -0.12 mV, where the run without mismatch gives under 1 uV, so the rms is
0.213 mV.

## Run
Model testbench at slow with 20 fixed-seed samples, schematic, before and after. Gate shifts: the
model testbench's block runs by hand at slow without mismatch, one device at a time. int2_ac and
startup at three corners are in the design review.
