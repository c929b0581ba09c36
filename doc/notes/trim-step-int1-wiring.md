# Trim step moved by the first integrator's wiring

## Symptom
With sc1 drawn as a mirror image (note "Drawn first integrator: bottom-plate coupling into v1(0)",
branch commit 8d782db), the trim testbench's largest step misses its 250 uV limit at every
corner. Nothing in the trim array changed.

| Corner | Before | After | settle_uv before | settle_uv after |
|---|---|---|---|---|
| typical | 249.89 uV | 253.65 uV | 0.49 | 3.65 |
| slow | 249.52 uV | 253.08 uV | -0.68 | 1.86 |
| fast | 249.999 uV | 251.85 uV | | 1.79 |

At typical the step is the carry from code 1 to 2: weight0 fell from 246.95 to 245.47 uV and
weight1 rose from 496.84 to 499.12 uV, while the gain fell from 2.0017 to 1.9962.

## Cause
Not fully found. The row had no margin (0.1 uV at typical, under 0.01 uV at fast), and the
testbench reads each weight to within a few microvolts only. Its own repeatability figure,
settle_uv, is the carry from 31 to 32 read twice, 1 us apart, and it grew from 0.49 to 3.65 uV at
typical. In every cycle v1 still drifts during the last 100 ns before it is read, by -9 uV on the
old layout and +6 uV on the new one (typical), and in the cycles before the weights are read that
drift has not settled yet: it goes 0.9, 3.2, 4.4, 5.2, 5.7 uV from cycle to cycle on the new layout.
A weight is the difference of two such steps, so it carries part of that change.

Smaller changes of sc1's wiring move the figure too. Leaving out every wiring capacitor on
the summing nodes moves it from 249.89 to 251.04 uV on the old layout and from 253.65 to 253.79 uV
on the new one, with settle_uv -3.1 and 3.8 uV.

The gain fell by 0.27%, but scaling the levels by the gain alone moves the carry by only 0.7 uV.

## Fix
Not mended, so the mirrored layout was not merged and sc1 keeps the layout whose figures are in
the README. The row needs either margin in the trim array or a testbench that reads the weights
after v1's drift has settled. On the circuit that stays, the step sits within 0.001 uV of its
limit at fast, well inside the few microvolts to which the testbench reads it.

## Run
`signoff sim signoff/turnsense.toml trim` at typical, slow and fast before and after (before at
slow by hand, from a copy of the testbench's deck with the old sc1 extraction in place). By-hand
copies of the typical deck with the old or the new sc1, with and without its wiring capacitors on
the summing nodes, and with v1 written out to read the drift in each cycle.
