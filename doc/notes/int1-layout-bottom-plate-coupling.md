# Drawn first integrator: bottom-plate coupling into v1(0)

## Symptom
With Ci1 storing the offset, v1(0) at typical is -0.015 mV on the schematic but -0.54 mV with the
first integrator extracted (model testbench, nominal). At slow and fast the extracted figure is
-0.31 and -1.05 mV. Its spread over 40 samples at slow is only 0.021 mV, so it is systematic.

## Cause
The wiring capacitance between Cs1's bottom plates (bp, bn) and Ci1's summing-node plates (cap,
can) is not symmetric: cap sees 4.00 fF to bp and 1.92 fF to bn, can sees 4.09 fF to bn and
3.68 fF to bp. In the reset's ph2 the bottom plates sit on the outputs as the level shifter, near
0.6 V, and in the first ph1 after it they go to the shorted input, near 0 V. That common step of
about 0.6 V puts 1.85 fF times 0.6 V more charge on one summing node than on the other, about
0.5 mV on Ci1. With only these four wiring capacitors taken out of the extracted sc1, v1(0) at
typical falls from -0.54 to +0.03 mV; taking out the summing nodes' couplings to tp and tn, to
cbp, cbn and the outputs, or to vss instead leaves it within 0.11 mV of -0.54 mV. The same
capacitors act in every other cycle as well, but there the step repeats and belongs to the offset
that the calibration removes.

## Fix
Not mended. The remedy is in the layout script: route bp, bn, cap and can so that each summing
node sees the same capacitance to bp and bn together. The part is the same in every sample, so
the calibration sees it as a fixed error of v1(0)/15 in its last decision, about 21 uV at slow
and 70 uV at fast (architecture, section Calibration), and the loop testbench's offset_cal shows
what it does to the calibrated offset.

## Run
By-hand copies of the model testbench's typical deck: extracted; with the schematic of sc1 or of
ota1 in place of the extracted one (v1(0) -0.001 and -0.575 mV, so the part lies in sc1); and with
groups of sc1's wiring capacitors left out.
