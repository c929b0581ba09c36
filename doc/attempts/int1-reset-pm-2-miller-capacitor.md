# First integrator, reset's phase margin, attempt 2: a larger Miller capacitor

After attempt 1 the nulling resistor alone could not hold both the reset's ph2, which wants the
zero low, and the lightly loaded ph1 of the drawn integrator alone, which loses margin when the
zero lifts its crossover.

## Change
CcA and CcB from 40 to 43 um (2.41 to 2.78 pF at typical) and RzA and RzB from 12 to 14 um
(3.15 to 3.67 kOhm), in the schematic and the layout.

## Runs
The sizes were chosen from by-hand copies of the int1_ac and int1_alone decks, on the extracted
netlists with only Rz and Cc edited (wiring unchanged), at typical, slow, fast and the five
crossings. Least phase margin over those eight corners, any configuration:

| Rz, Cc | int1_ac | int1_alone |
|---|---|---|
| 12 um, 40 um (before) | 52.4 deg | 59.2 deg |
| 14 um, 40 um | 56.5 deg | 62.7 deg |
| 12 um, 43 um | 57.1 deg | 64.9 deg |
| 14 um, 43 um | 61.4 deg | 68.7 deg |
| 16 um, 43 um | 65.1 deg | 68.1 deg |
| 14 um, 46 um | 66.0 deg | 74.1 deg |
| 18 um, 40 um (attempt 1) | 62.9 deg | 58.0 deg |

signoff sim of int1_step at typical and slow on a clone of each candidate, first integrator
extracted:

| Rz, Cc | int1_settle, typical and slow | int1_step device evaluations at slow |
|---|---|---|
| 12 um, 40 um (before) | 100.2, 97.1 ns | 1.21e7 |
| 14 um, 40 um | 110.6, 110.1 ns | 1.22e7 |
| 12 um, 43 um | 121.6, 120.5 ns | 1.21e7 |
| 14 um, 43 um | 131.6, 134.1 ns | 1.21e7 |
| 15 um, 43 um | 135.6, 138.7 ns | 1.21e7 |
| 16 um, 43 um | 141.6, 146.5 ns | 2.63e7, the hold rings as in attempt 1 |
| 14 um, 46 um | 153.6, 156.5 ns | 1.20e7 |

Of the pairs that leave 5 deg over the limit everywhere, 14 and 43 um has the smallest Cc and the
shortest Rz at that Cc, and Cc sets most of the settling time (12 against 14 um at 43 um moves it by 10 to 14 ns, 43 against
46 um by 22 ns).

## Figure
With the change drawn and extracted: int1_ac 78.4, 71.6 and 70.5 deg at typical, slow and fast
and 61.4 deg at ss MOS with bcs passives, the reset's ph2 the worst configuration at every corner
and crossing (signoff sim of signoff/turnsense.toml and benches/crossings.toml on 3ba8952). The
drawn integrator alone gives 81.1, 71.8 and 76.4 deg (signoff run of signoff/int1.toml, DRC and
LVS clean). int1_settle is 126.4 to 134.1 ns at the corners and 161.7 ns at the worst crossing.
The change was taken.
