# trim cost, attempt 2: start from an operating point

## Change
The testbench starts from a DC operating point with the supply at its corner value, in ph2 of an
integration at code 31, with no reset and no supply ramp. Six cycles alternate codes 32 and 31
before the ten measured cycles, so the run is 16 cycles (8 us) where it was 24 (12 us). The holds
and options that make the operating point converge are in the note "trim: operating point of the
testbench". The kit buffers on the controls stayed, 452 MOS.

## Runs and figures
By-hand decks, schematic, first integrator extracted. "Iterations" include the operating point,
which here took about 600 iterations by gmin stepping or about 3000 by source stepping.

| Corner | Tolerance | trim_step (uV) | trim_span (mV) | Iterations | Device evaluations |
|---|---|---|---|---|---|
| typical | gear, 1e-4 | 248.796 | 8.01388 | 50115 | 2.27e7 |
| typical | gear, 3e-4 | 248.712 | 8.01410 | 38419 | 1.74e7 |
| typical | trap, 1e-4 | 248.739 | 8.01388 | 39789 | 1.80e7 |
| typical | gear, 1e-3 | 248.675 | 8.01420 | 22896 | 1.03e7 |
| fast | gear, 1e-4 | 248.843 | 8.02608 | 50719 | 2.29e7 |
| fast | gear, 3e-4 | 248.856 | 8.02609 | 39119 | 1.77e7 |
| fast | trap, 1e-4 | 248.736 | 8.02612 | 41425 | 1.87e7 |
| fast | trap, 3e-4 | 248.757 | 8.02632 | 30871 | 1.40e7 |
| fast | gear, 5e-4 | 248.944 | 8.02619 | 32988 | 1.49e7 |
| fast | gear, 1e-3 | 250.265 | 8.02032 | 24416 | 1.10e7 |

At reltol=1e-4 the start from the operating point halved the cost but stayed at 2.3e7. 3e-4 and
trap were accurate to 0.11 uV and 0.24 uV but cost 1.7e7 to 1.9e7. 1e-3 met the budget but was
1.4 uV off at fast. 5e-4 was accurate and just under the budget at fast, with no margin for the
operating point.

What the start did to the figures is in the note "trim: the testbench measured before the reset
release had settled": they moved by about -0.9 uV and +4 uV from the old testbench, and the old
testbench, given eight more cycles to settle, agrees with the new one.

## Kept
The start from the operating point, with the changes of the testbench that met the budget:
ideal sources on the controls in place of the ten kit buffers (412 MOS), the operating point sent
straight to source stepping, and reltol=5e-4.
