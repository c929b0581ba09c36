# Drawn first integrator: common mode into v1(0)

## Symptom
With Ci1 storing the offset, v1(0) at typical is -0.015 mV on the schematic but -0.54 mV with the
first integrator extracted (model testbench, nominal). At slow and fast the extracted figure is
-0.31 and -1.05 mV. Its spread over 40 samples at slow is only 0.021 mV, so it is systematic.

## Cause
In the first ph1 after the reset the outputs' common mode settles from 0.598 to 0.604 V over some
200 ns, while the summing nodes stay matched within a microvolt. v1 follows the common mode, from
-0.11 to -0.55 mV, so about 7% of it turns differential. On the schematic the common mode settles
within 0.001 V and v1 stays near zero. The conversion lies in the extracted wiring of ota1 and
sc1; which parasitic carries it is not found yet. Among sc1's wiring capacitances, cap to cbn is
3.4 fF against 0.6 fF from can to cbp, and cap to cbp 11.8 fF against 9.6 fF from can to cbn,
but these few femtofarads are too small to give 7% on their own.

## Fix
Not mended. The part is the same in every sample, so the calibration sees it as a fixed error of
v1(0)/15 in its last decision, about 21 uV at slow and 70 uV at fast (architecture, section
Calibration), and the loop testbench's offset_cal shows whether it matters.

## Run
By-hand copies of the model testbench's typical deck, extracted and with the schematic of ota1 and
sc1, with v1, the summing nodes and the output common mode written out around the reset.
