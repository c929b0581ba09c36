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
The block runs now take two integrations, at codes 32 and 31, before the trim steps. With the
first integrator's offset-storing reset (c237fa2 and this change, signoff sim of the model
testbench, nominal, extracted) the largest step reads 248.93, 248.38 and 250.97 uV at typical,
slow and fast, and over the 40 mismatch samples at slow it spreads from 248.2 to 251.1 uV (mean
249.3 uV), where it was 251.5 to 255.6 uV. A sample costs 7.1e6 to 7.4e6 device evaluations.
At fast the block runs still read the LSB weight about 2 uV above the trim testbench (248.90 uV on
the same testbench change); that part is not explained.
