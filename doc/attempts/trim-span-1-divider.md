# Trim span, attempt 1: a stiffer divider and retuned taps

## Change
The divider runs at 32 uA with every resistor four times wider and no capacitor on vcmi, so a
reset release moves the trim taps by at most 0.46% in its first ph1 and not at all after it
(note "refdiv: vcmi pulled by the reset edges"). R2 and R3 went from 30.35 to 31.32 um, for
32.8 mV between the trim taps from 0.6 V. The trim testbench now measures one step a cycle with no
reset between the measurements, six cycles after the power-up reset has opened.

Before the change, the trim testbench read 249.4 uV and 8.04 mV at typical in the first cycle after
a release, and the model testbench's block runs read 244.0 uV and 7.88 mV on settled cycles.

## Runs
`signoff sim signoff/turnsense.toml trim --corner CORNER` at each corner, and
`signoff sim signoff/turnsense.toml model --corner CORNER --samples 0`, nominal, schematic.

| Trim testbench | Typical | Slow | Fast |
|---|---|---|---|
| step_uv (limit 250 uV or less) | 248.71 | 247.92 | 249.80 |
| span_mv (limit 8 mV or more) | 8.033 | 8.006 | 8.066 |
| reach_mv | 7.833 | 7.806 | 7.866 |
| settle_uv, the MSB carry against two cycles earlier | -0.01 | -0.04 | +0.01 |
| direct63_uv, direct0_uv | -0.05, -0.84 | +0.04, -0.42 | +0.05, -1.79 |
| device evaluations | 2.9e7 | 2.8e7 | 2.9e7 |
| Model testbench, block runs: trim_step_uv | 249.46 | 248.01 | 251.85 |

## Figure
Both rows are met at every corner on the schematic. The step grows by 0.8% from slow to fast, most
of the 1% window that the half-step cell leaves (span about 31.5 steps plus 0.2 mV), so the taps
sit where the two smallest margins are equal: 0.20 uV on the step at fast and 6 uV on the span at
slow, 0.08% each.

The block runs read the weights about 0.1% lower and the carry from code 31 to 32 higher than the
trim testbench: by 0.1% at slow, 0.3% at typical and 1% at fast, where their largest step passes
250 uV. The trim testbench's jump in v1 from the end of one ph2 to the next ph1 stays within
0.25 uV of its mean over every code at each corner, while the block runs' varies by 3 uV at fast,
so the difference looks like the bench clocks of the block runs. In by-hand copies of both decks
at fast, v1 was settled within 0.2 uV by 100 ns into ph1 and at the end of ph2 in both, so the
read times are not the cause. The one-cycle step at code 31 alone already differs by 1.4%
(-246.8 uV of v1 in the trim testbench, -250.3 uV in the block runs). It is not resolved.
