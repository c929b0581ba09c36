# Trim span, attempt 2: a larger unit against the MIM edge term

## Change
The trim unit grew from 2.2 um to 4.4 um square (7.6 to 29.7 fF), so the MIM edge term, which
does not follow the cap corner, is 2.4% of the unit instead of 4.6% (note "trim: the small unit's
MIM edge moves the step with the cap corner"). The taps went from 32.8 to 8.41 mV apart to keep
the step: R2 and R3 are 64 um wide and 32.14 um long, and R1 and R4 grew to 142.37 and 22.075 um
to keep vcmi, vcmi2 and the total resistance, so the divider still draws 32 uA. The estimated wire
loads of the rails and top plates doubled with the array's length.

The spacing was first set to 8.42 mV (R2 and R3 32.18 um long) and then lowered by 0.12% to
center the two margins.

Before the change, on commit 10ded74, the mean step was 246.45, 247.46 and 248.37 uV at slow,
typical and fast (0.78% spread), and the trim testbench read 248.06 uV and 7.995 mV at typical
(signoff sim), 248.69 uV and 7.963 mV at slow and 249.05 uV and 8.024 mV at fast (by-hand copies
of the same deck).

## Runs
`signoff sim signoff/turnsense.toml trim --corner typical,slow,fast -j 2`, first integrator
extracted, trim and divider schematic. The mean step is the sum of the six weights over 63.

| Trim testbench | Typical | Slow | Fast |
|---|---|---|---|
| 8.42 mV taps: step_uv (limit 250 uV or less) | 249.86 | 249.04 | 250.18 |
| 8.42 mV taps: span_mv (limit 8 mV or more) | 8.019 | 8.014 | 8.031 |
| 8.42 mV taps: mean step | 248.23 uV | 248.05 uV | 248.60 uV |
| 8.41 mV taps: step_uv | 249.56 | 248.74 | 249.90 |
| 8.41 mV taps: span_mv | 8.010 | 8.004 | 8.021 |
| 8.41 mV taps: mean step | 247.93 uV | 247.75 uV | 248.30 uV |
| 8.41 mV taps: weight1 over weight0 | 2.0098 | 2.0054 | 2.0095 |
| 8.41 mV taps: settle_uv | +1.03 | -1.89 | +1.15 |
| 8.41 mV taps: device evaluations | 3.17e7 | 3.08e7 | 3.22e7 |

At the crossings, with 8.41 mV taps (`signoff sim benches/crossings.toml trim --corner
ff_lowv_hot,ss_lowv_hot,ff_lowv_cold,ss_bcs_passives,ff_wcs_passives -j 2`, first integrator
extracted):

| Crossing | step_uv | span_mv |
|---|---|---|
| ff, 1.08 V, 105 C | 250.08, unmet | 8.021 |
| ss, 1.08 V, 105 C | 248.44 | 8.001 |
| ff, 1.08 V, 0 C | 250.47, unmet | 8.020 |
| ss MOS, bcs passives | no value: the run stopped with 'timestep too small' on clk at 0.456 us | no value |
| ff MOS, wcs passives | 248.50 | 8.005 |

`signoff sim signoff/turnsense.toml startup int1_step --corner typical -j 2`, first integrator
extracted, gave int1_settle 100.5 ns (limit 200 ns, 86.3 ns on commit 2365466), slower with the
1.9 pF array on each summing node, and startup 7.06 mV (limit 50 mV, 7.1 mV before).

## Figure
Both rows are met at the three corners with 8.41 mV taps, by 0.10 uV on the step at fast and by
4 uV on the span at slow. The spread of the mean step fell from 0.78% to 0.22%. What is left of
the window is taken by the carry from code 1 to 2, which reads 1.3 to 1.6 uV above the mean step,
because the LSB weight reads about 0.5% below half of bit 1 at every corner. That is the size of
the testbench's own repeatability: settle_uv, the MSB carry measured twice, differs by up to
1.9 uV. Whether the LSB deficit lies in the circuit or in the measurement is not found.

At the crossings the two margins cannot be met together by the tap spacing: the step misses at
ff and 1.08 V by 0.08 and 0.47 uV, while the span holds by only 0.7 uV at ss, 1.08 V and 105 C.
The crossing with ss MOS and bcs passives gave no figure, and its stop at power-up is not yet
explained.
