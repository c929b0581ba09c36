# trim cost, attempt 1: reltol=1e-3

The trim testbench cost 3.1e7 to 3.2e7 device evaluations against its budget of 1.5e7 (signoff sim
of the trim testbench on 76d0890, 452 MOS). About 3100 Newton iterations go into every cycle,
power-up and reset cycles alike, and nine tenths of the time points fall in the 30 ns after each
clock edge. Only the first microsecond, the supply ramp, was cheaper (3900 iterations). The
measured cycles alone are ten, so no cut of the cycles before them could meet the budget at that
rate.

## Change
reltol=1e-3 instead of 1e-4, the deck otherwise unchanged.

## Run and figure
By-hand copy of the typical run's deck, schematic, first integrator extracted:

| reltol | trim_step (uV) | trim_span (mV) | Newton iterations | Device evaluations |
|---|---|---|---|---|
| 1e-4 | 249.557 | 8.00982 | 70216 | 3.17e7 |
| 1e-3 | 249.606 | 8.00998 | 32678 | 1.48e7 |

This met the budget at typical by 1.5% and was not run at slow and fast. Two things ended it. The
same tolerance on the testbench of attempt 2 moved trim_step by +1.42 uV and trim_span by -5.8 uV
at fast against 1e-4 (250.265 uV and 8.0203 mV against 248.843 uV and 8.0261 mV), so 1e-3 is not
accurate enough for a row with about 1 uV of margin. And this testbench measured before the reset
release had settled (note "trim: the testbench measured before the reset release had settled"),
so its figures were the wrong ones to keep.
