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
Not done here, because it lies in sc1. The ph1 side of the reset (the gates g_rref, and the input
gates that int_reset blocks in ph1) should see int_reset only in a ph1 that began with it
asserted, for example through int_reset AND NOT a copy of int_reset latched in ph2, while the ph2
side keeps int_reset itself. The first ph1 after the release is then a plain sampling phase. What
is left (0.41 mV over 10 samples) is the mismatch of what the reset stores and of the switches
that open as it ends, and still needs its own fix.
