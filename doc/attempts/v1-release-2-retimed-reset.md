# v1 at a reset release, attempt 2: the reset retimed to whole cycles

## Change
The integrators' reset now passes through a kit flip-flop (sg13g2_dfrbpq_2) in the modulator,
clocked by ph2b, so it changes about 1 ns after ph2 falls, in the non-overlap before ph1. The
search logic raises int_reset one cycle ahead to make up for the flop, so the integrators see the
same sequence as before. Taken straight from the logic, the reset fell 20 ns into ph1, and each
release cycle began with 20 ns of the reset's ph1, which charged Ci1 to vcmi - vref again (note
"sc1: the first 20 ns after a reset are a reset ph1 again"). sc1 itself is unchanged, so the
drawn first integrator did not change.

The model testbench's block runs drive int_reset 5 ns into the cycle to match.

## Runs
`signoff sim signoff/turnsense.toml model --corner typical --samples 0`, nominal, first
integrator extracted, before (0ff764c) and after the change.

A by-hand copy of the nominal deck at typical with only the reset's edges moved from 20 ns to 5 ns
into the cycle gave the same figure as the change, before it was made.

`signoff sim signoff/turnsense.toml model --corner slow -j 6`, fixed seeds 1 to 40, first
integrator extracted, run with 1 TOhm from each node to ground (option rshunt, since dropped). That
run was stopped after 33 samples had ended, because four others hung in their operating point
(note "model: samples lost to the operating point"). The figures below come from the 33.

| | v1_release_mv, typical, nominal | over the samples at slow: mean, sigma |
|---|---|---|
| before (reset 20 ns into ph1) | 3.99 | 4.97, 1.16 (38 of 40 samples, CI run of 2365466) |
| after (reset retimed) | 0.206 | 0.21, 0.49 (33 of 40 samples) |

## Figure
The systematic part is gone, and the sigma fell to 0.49 mV, which still misses the 0.22 mV of the
calibration budget. What is left is the mismatch of what the reset stores and of the switches
that open as it ends, as the first attempt found on the schematic (0.41 mV over 10 samples).
The 40-sample figure of this release comes from CI and is given in the README.
