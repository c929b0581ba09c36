# int2: headroom lost to the comparator's kick

## Symptom
The second integrator's headroom missed its 150 mV at every corner (111.1 mV at slow in CI), and
its outputs seemed to sit about 0.1 V above vref in the +40 mV run, while the startup testbench
showed only 4 mV of common-mode error at the end of reset.

## Cause
The common mode of v2 does not drift. Over 70 cycles at slow it averages 0.5999 V and stays
within 0.581 to 0.604 V outside 40 ns around each clock edge. When the strobe falls with ph1e, the
comparator's precharge pulls its internal nodes to vdd within 2 ns, and that couples through the
24/2 um input pair into both v2 outputs at once: +190 mV at slow and +370 mV at fast for about
3 ns. OTA2's common-mode loop senses through 0.1 pF caps and cannot answer within 2 ns, and the
headroom row takes the extremes, so the kick set the figure. Away from the kicks v2 swings within
-0.21 to +0.36 V, on the plan's 0.35 V.

## Fix
Each OTA2 output carries a 0.94 pF cmim load, and Rz went from 6.3 to 9.5 kOhm to win back the
phase margin. The kick fell to 88 mV at slow and 139 mV at fast, and the headroom in a 70-cycle
deck at +40 mV rose from 105 to 263 mV at slow (424 mV at fast). A 1 pF load stopped the startup
testbench at slow in its supply ramp with a time step too small, and 0.94 pF and 1.04 pF ran clean.
The kick itself was later cut at its source by a slower precharge in the comparator (see the
note on the comparator's precharge kick), to 11 mV at slow and 32 mV at fast, with the loads kept.

## Run
By-hand deck of the modulator with held controls, 70 cycles at +40 mV through the shunt model,
at slow and fast; int2_ac at all three corners (phase margin 63.9, 74.8 and 69.0 deg); startup at
slow (4.4 mV). The loop testbench's figures are in the README.
