# ota1: common-mode loop rang near 1 MHz

## Symptom

With the whole first-stage load on the diode node vc, a 5 uA common-mode current step into both outputs gave a response that rang with a period near 1 us and took about 1.5 us to die out.

## Cause

For common-mode signals the Miller capacitors make the second stage a local integrator, so the direct path through M7 carries little gain. The loop therefore ran through M11, Md and the load, and the diode node vc, loaded by 11 pF of load gates, added a pole near 0.7 MHz below the loop crossover.

## Fix

Only half of the first-stage load (M4A, M4B) hangs on vc. The other half (M3A, M3B) is biased from vbn. Md carries 10 uA. The pole at vc moved to about 3 MHz and the loop gain halved. The same step now settles in about 300 ns with an overshoot below 0.1 mV at slow.

## Run

Frozen-phase AC bench of the scratch ota1 with the settled-state CMFB law, a 200 ns common-mode current pulse of 5 uA per output, typical, slow and fast.
