# Calibrated offset: the search takes v1's release error for offset

## Symptom
On the circuit with the first integrator extracted and the divider, OTA2, comparator and sc2
changes in, the loop testbench's verify ramp reads -333.6 uV at typical and -281.5 uV at fast
(codes 30, 31 and 30 at typical, slow and fast; CI run of 2365466). v1 at every reset release is
5.2 to 6.0 mV at typical and 2.1 to 3.7 mV at fast, where the schematic (66fc9e1, typical) gave
-11 uV at the first release and 0.06 to 1.7 mV after the search's ramps.

## Cause
Over a 16-cycle ramp, v2 collects a2 N v1(0) beside a1 a2 Vos N(N-1)/2, so a release error of
5.5 mV reads like an input offset of about 0.37 mV, and the search trims against it. Why v1(0)
grew from about 2 mV (extracted loop at fast on 2d6dbcf) to 3 to 6 mV is not found yet.

## Fix
Not made yet. The reset's ph1 side in sc1 starts 20 ns into the release cycle (design review
E3); gating it so that it cannot is the first mend to try, then the loop at every corner.
