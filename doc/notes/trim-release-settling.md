# trim: the testbench measured before the reset release had settled

## Symptom
Moving the trim testbench to a start from a DC operating point moved trim_step by about -0.9 uV
and trim_span by about +4 uV at every corner, far more than the new start or the tolerance could
explain (attempt "trim cost, attempt 2").

## Cause
The old testbench reset the integrators for eight cycles after a supply ramp, ran six integrations
at codes 32 and 31, and then measured one step a cycle. The reset release leaves the summing nodes'
common mode off its steady level, and it comes back by only about half in each cycle, as the
top plates share their charge with the summing nodes in ph2. Through it, every cycle's step carries
a part that shrinks from one cycle to the next. Since each weight is the difference of two cycles,
what was left of it moved the figures.

A run that alternates codes 32 and 31 shows it. In the steps of v1 at typical (by-hand decks,
reltol=1e-4, schematic, first integrator extracted), the step at code 32 read 315.5 uV in the
fifth integration after the release, 317.8 and 319.6 uV in the seventh and ninth, around the eighth
where the old testbench measured code 32, and 320.7 uV only from the thirteenth on. From the
operating point it read 331.5 uV in the first integration, 320.3 uV in the fifth and 320.7 uV from
the ninth on. That start settles faster, because only the
operating point's small departure from the periodic state decays. A start in ph1 instead of ph2
settled no faster.

## Fix
The testbench starts from the operating point and alternates codes 32 and 31 for six cycles before
the measured ones. Rerun with eight more cycles of 32 and 31 before its measurements, the old
testbench agrees with the new one to 0.1 uV on trim_step and 0.8 uV on trim_span.

## Runs
trim_step and trim_span, schematic, first integrator extracted. "Old" is the testbench of
76d0890, "old, settled" is that deck with 14 cycles of 32 and 31 after the release instead of 6,
and "new" is the present deck. Device evaluations count 452 MOS for the old deck and 412 for the
new one.

| Corner | Testbench | reltol | trim_step (uV) | trim_span (mV) | settle_uv | Device evaluations |
|---|---|---|---|---|---|---|
| typical | old, signoff sim | 1e-4 | 249.557 | 8.00982 | +1.03 | 3.17e7 |
| typical | old, settled, by hand | 1e-4 | 248.786 | 8.01383 | +0.05 | 4.28e7 |
| typical | new, by hand | 1e-4 | 248.741 | 8.01389 | -0.09 | 2.04e7 |
| typical | new, signoff sim | 5e-4 | 248.624 | 8.01416 | -0.12 | 1.35e7 |
| slow | old, signoff sim | 1e-4 | 248.737 | 8.00401 | -1.89 | 3.08e7 |
| slow | old, settled, by hand | 1e-4 | 248.274 | 8.00665 | +0.09 | 4.14e7 |
| slow | new, by hand | 1e-4 | 248.299 | 8.00675 | -0.02 | 2.00e7 |
| slow | new, signoff sim | 5e-4 | 248.185 | 8.00717 | -0.04 | 1.27e7 |
| fast | old, signoff sim | 1e-4 | 249.900 | 8.02130 | +1.15 | 3.22e7 |
| fast | old, settled, by hand | 1e-4 | 248.884 | 8.02535 | -0.04 | 4.37e7 |
| fast | new, by hand | 1e-4 | 248.786 | 8.02615 | -0.69 | 2.06e7 |
| fast | new, signoff sim | 5e-4 | 248.904 | 8.02606 | -0.68 | 1.32e7 |

Both rows are met with more room than before: trim_step by 1.1 to 1.8 uV, trim_span by 7 to 26 uV.
At fast the new start has not quite settled when the measurements begin (settle_uv -0.68), which
is the 0.8 uV on trim_span there.
