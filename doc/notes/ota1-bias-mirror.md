# ota1: common-mode error from the bias mirror

## Symptom

The settled output common mode sat 6 mV below 0.6 V at slow and 3 mV above it at fast.

## Cause

The refresh reference only equals the needed control voltage when the tail and the loads carry their nominal ratio. The NMOS mirror that feeds the PMOS bias diode worked at a drain voltage 0.27 V above that of the diode it copies, and this kit's NMOS has an Early voltage near 3 V, so the PMOS currents ran up to 9% off with supply and corner.

## Fix

The ibias pin ends in a stack of two diodes, Mcb over Mnb. The mirror Mnm is cascoded by Mcm, a copy of Mcb at the same current, so Mnm sees the drain voltage of Mnb at every corner. The stacked diode also biases the output cascodes, so no resistor is needed.

## Run

DC operating point of the scratch ota1 core with an ideal common-mode loop, slow and fast corners.
