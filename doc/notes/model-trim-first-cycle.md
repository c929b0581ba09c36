# model: the block runs read the trim step in the first cycle after the operating point

## Symptom
The model testbench's block runs read the largest trim step 2% above the trim testbench at slow:
253.6 uV against 248.7 uV (nominal, first integrator extracted). The whole excess sat in the LSB
weight, 253.6 uV against a bit 1 weight of 493.8 uV.

## Cause
The block runs take the trim steps first, right after the operating point, on the view that the
operating point is the settled state. It is not. As in the trim testbench (note "trim: the
testbench measured before the reset release had settled"), the summing nodes' common mode starts
off its periodic level and comes back by about half in each cycle, and every step carries a part
that shrinks from cycle to cycle. The first step, at code 31, read -197.3 uV of v1 against
-209.4 uV once settled. The LSB weight is that step less the one at code 30 two cycles later, so
it read about 6 uV high, and the largest step is the carry at the LSB.

## Runs
By-hand block runs of the nominal sample at slow, first integrator extracted, from the deck that
turnsense.block_runs writes, with integrations at codes 32 and 31 in turn added ahead of the trim
steps and nothing else changed:

| Integrations ahead | trim_step_uv | trim_weight0_uv | trim_low_mv | Device evaluations |
|---|---|---|---|---|
| none (as now) | 253.61 | 253.61 | -7.8277 | 6.22e6 |
| 2 | 248.34 | 248.34 | -7.8083 | 7.11e6 |
| 4 | 248.13 | 247.74 | -7.8062 | 7.99e6 |
| 6 | 248.38 | 247.68 | -7.8062 | 8.87e6 |

With two integrations ahead the block runs agree with the trim testbench at slow (248.19 uV,
signoff sim of the trim testbench), and the model testbench stays within its budget of 8e6 device
evaluations.

## Fix
Not made here. The block runs should take two integrations, at codes 32 and 31, before the trim
steps. The figures of the mismatch samples at slow (252.0 to 255.0 uV) are expected to drop by
about the same 5 uV, which was not run.
