# sc1: the first 20 ns after a reset are a reset ph1 again

## Symptom
v1 at a reset release, v1(0), had a mismatch sigma of 0.86 mV over 40 samples at typical, against
the 0.22 mV that the calibration budget allows. The model testbench over 10 fixed-seed samples at
slow gave 1.66 mV (9 samples, the tenth stopped with a time step too small) with the old divider,
and 0.78 mV with the divider of the note "refdiv: vcmi pulled by the reset edges".

## Cause
The search logic changes its controls about 20 ns into ph1, so int_reset falls 20 ns into the
first ph1 after the reset. sc1 gates its reset switches with ph1 and int_reset alone, so for those
20 ns the circuit is back in ph1 of a reset: Ci1 leaves the loop and is charged to vcmi - vref
again, the 20 um switches between Ci1 and the summing nodes open and close, and the input plates
go back to vref. What the unity-gain ph2 stored is lost, and Ci1 takes vcmi at the instant when
vcmi is falling fastest, through two switches that do not match.

In sample 6 at slow (by-hand deck of the block runs, schematic), v1 was -0.51 mV at the end of the
reset's ph2, with OTA1 holding 0.11 mV at its input. It jumped to -1.34 mV as the release cycle
began and settled at -1.66 mV in that ph1. With int_reset moved into the non-overlap before that
ph1 (4.5 ns after the cycle starts, a change of the bench only), v1 stayed at -0.52 mV. Over the
same 10 samples at slow that change alone brought the sigma of v1(0) from 0.78 mV to 0.41 mV.

The reset does not remember much of the output before it: in sample 6 at slow, v1 of +65 mV
before the reset moved v1(0) by 0.04 mV against v1 of -1.3 mV before it.

## Fix
The reset is retimed in the modulator rather than gated in sc1. A kit flip-flop clocked by ph2b
hands int_reset to both integrators about 1 ns after ph2 falls, in the non-overlap before ph1,
and the search logic raises int_reset one cycle ahead to make up for it. Every reset cycle is then
a whole ph1 and ph2, and the first ph1 after it is a plain sampling phase. sc1 and its layout did
not change. In the model testbench at typical (nominal, first integrator extracted) v1(0) fell from
3.99 mV to 0.21 mV. What is left under mismatch (0.49 mV over 33 samples at slow) is the mismatch
of what the reset stores and of the switches that open as it ends, and still needs its own fix
(attempt "v1 at a reset release, attempt 2").
