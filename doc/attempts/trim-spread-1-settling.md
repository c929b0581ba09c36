# Trim step of the block runs against the trim testbench, attempt 1: more settling

The model takes its trim levels from the block runs, so a project row (trim_model_spread) holds
their largest trim step within 0.3 uV of the trim testbench's at every corner. Before this change
they read 248.93, 248.38 and 250.97 uV at typical, slow and fast against the testbench's 248.76,
248.21 and 248.90 uV (signoff sim on c237fa2), 0.17, 0.17 and 2.07 uV apart.

## Change
The block runs take their phase edges from a run of the clock generator at the same corner
(instead of typed edges at the least gaps the architecture allows), their reset through the
modulator's retiming flop, controls behind 1 kOhm instead of kit buffers, reltol=5e-4 as the trim
testbench, a half-step cycle, and integrations ahead of the trim steps (note "model: the block
runs read the LSB weight high at fast").

## Runs and figures
signoff sim of the model testbench, nominal, first integrator extracted, against signoff sim of
the trim testbench on the same circuit (248.76, 248.21 and 248.90 uV):

| Plan | Typical | Slow | Fast |
|---|---|---|---|
| 2 integrations ahead, half step last | | | 251.48 uV (2.58) |
| 5 integrations ahead, half step first | 248.56 uV (0.20) | 249.28 uV (1.07) | 248.82 uV (0.08) |

The spread at fast is gone, but at slow the carry from code 15 to 16 reads 249.28 uV against the
testbench's 248.21 uV.
