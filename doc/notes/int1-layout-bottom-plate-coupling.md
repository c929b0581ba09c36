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
Drawn on a branch (commit 8d782db), not merged. Each row of the array is there its own mirror
image with the sides swapped, the switch rows are centred on the same axis, and every Metal4 spine
that crosses the array stands in a gap between columns, in mirrored pairs. Each summing node then
sees 3.80 and 3.72 fF to bp and bn together, and v1(0) reads -0.044, -0.025 and -0.356 mV at
typical, slow and fast (model testbench, nominal, extracted), where this layout gives -0.542,
-0.314 and -1.047 mV. What stays at fast is -0.19 mV on the schematic too, so it is not a wiring
effect. The same change moved the trim testbench's largest step to 253.65, 253.08 and 251.85 uV,
over its 250 uV limit at every corner (note "Trim step moved by the first integrator's wiring"),
so the layout here keeps the unequal coupling. It stays a fixed error of v1(0)/15 in the search's
last decision, about 21 uV at slow and 70 uV at fast (architecture, section Calibration). The
loop testbench on this circuit found code 32 at every corner with the calibrated offset at 138.8,
133.5 and 169.4 uV (signoff sim on 78cb4fc).

## Run
By-hand copies of the model testbench's typical deck: extracted; with the schematic of sc1 or of
ota1 in place of the extracted one (v1(0) -0.001 and -0.575 mV, so the part lies in sc1); and with
groups of sc1's wiring capacitors left out.
