# Calibrated offset: the search takes v1's release error for offset

## Symptom
On the circuit with the first integrator extracted and the divider, OTA2, comparator and sc2
changes in, the loop testbench's verify ramp reads -333.6 uV at typical and -281.5 uV at fast
(codes 30, 31 and 30 at typical, slow and fast; CI run of 2365466). v1 at every reset release is
5.2 to 6.0 mV at typical and 2.1 to 3.7 mV at fast, where the schematic (66fc9e1, typical) gave
-11 uV at the first release and 0.06 to 1.7 mV after the search's ramps.

## Cause
Over a 16-cycle ramp, v2 collects a2 N v1(0) beside a1 a2 Vos N(N-1)/2, so a release error of
5.5 mV reads like an input offset of about 0.37 mV, and the search trims against it. The release
error came from the reset's end 20 ns into ph1 (note "sc1: the first 20 ns after a reset are a
reset ph1 again"). With the first integrator extracted, the block runs of the model testbench
showed it as a systematic 3.99 mV at typical, and a copy of their deck with only the reset's edges
moved into the non-overlap before ph1 gave 0.21 mV.

## Fix
The integrators' reset is retimed by a kit flip-flop clocked by ph2b in the modulator, and the
search logic raises int_reset a cycle ahead. The loop testbench (signoff sim on 10ded74, first
integrator extracted) then gave -80.2, -85.8 and -27.4 uV at typical, slow and fast, code 31 at
each, with v1 at the eight releases between -0.9 and +1.5 mV.
