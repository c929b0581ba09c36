# trim cost, attempt 3: four settling cycles

## Change
The testbench of attempt 2 with four cycles of codes 32 and 31 before the measured ones instead of
six, at reltol=5e-4, kit buffers on the controls (452 MOS). Fourteen cycles instead of sixteen.

## Runs and figures
By-hand decks, schematic, first integrator extracted, against six cycles at reltol=1e-4:

| Corner | Settling cycles | trim_step (uV) | trim_span (mV) | settle_uv | Device evaluations |
|---|---|---|---|---|---|
| typical | 6, reltol=1e-4 | 248.796 | 8.01388 | -0.06 | 2.27e7 |
| typical | 4 | 248.613 | 8.01445 | -0.69 | 1.32e7 |
| fast | 6, reltol=1e-4 | 248.843 | 8.02608 | -0.62 | 2.29e7 |
| fast | 4 | 249.132 | 8.02827 | -2.91 | 1.32e7 |

Four cycles met the budget at both corners, but the start had not settled: at fast trim_step moved
by +0.29 uV and trim_span by +2.2 uV. Six cycles stay, and the budget was met by the other changes
of the kept testbench (attempt 2).
