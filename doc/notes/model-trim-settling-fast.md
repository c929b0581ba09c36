# model: the block runs read the LSB weight high at fast

## Symptom
At fast the block runs read the largest trim step 2 uV above the trim testbench (250.97 against
248.90 uV, signoff sim on c237fa2), all of it in the LSB weight, while at typical and slow the
two agreed within 0.2 uV.

## Cause
The block runs start from an operating point whose holds put each summing node's common mode on
vcmi. In the periodic state it sits a little off vcmi, and it comes back by about half in each
cycle, so every step carries a part that shrinks from cycle to cycle. Two integrations ahead of the
trim steps were enough at typical and slow but not at fast, where the first trim step, code 31,
still carried about 2.6 uV of it. Code 31 is the reference of five of the six weights, and the
LSB weight (code 31 less code 30, two cycles later) took the most of it.

## Runs
signoff sim of the model testbench at fast, nominal, first integrator extracted, with the clock
generator's edge times and reltol=5e-4 (the change of this note), integrations at codes 32 and 31
in turn ahead of the trim steps:

| Integrations ahead | trim_weight0_uv | trim_step_uv | Device evaluations |
|---|---|---|---|
| 2 | 251.48 | 251.48 | 6.30e6 |
| 4 | 249.31 | 249.31 | 6.92e6 |
| 6 | 248.81 | 248.81 | 7.54e6 |

The trim testbench reads 248.90 uV at fast (signoff sim, same circuit).

## Fix
Five integrations come ahead of the trim steps, and the half step, which needs the least
accuracy, is the last step before the reset. At fast the largest step now reads 249.05 uV. See
the attempt records "Trim step of the block runs against the trim testbench" for what is left at
slow.
