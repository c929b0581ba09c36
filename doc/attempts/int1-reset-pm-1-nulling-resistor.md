# First integrator, reset's phase margin, attempt 1: a longer nulling resistor

The int1_pm row holds the first integrator's loop to 55 deg in ph1, ph2 and the reset's ph2. In
the reset's ph2 it gave 52.5 deg at ss MOS with bcs passives, 1.08 V, 0 C (int1_ac with
int_reset high, first integrator extracted), with Rz of 12 um (3.15 kOhm) and Cc of 40 um
(2.41 pF).

## Change
RzA and RzB from 12 to 18 um of rppd (4.69 kOhm at typical), Cc unchanged, in the schematic and
the layout.

## Runs
signoff sim of int1_ac at the corners and at ss MOS with bcs passives (benches/crossings.toml),
signoff run of signoff/int1.toml (int1_alone), and signoff sim of int1_step at the three corners,
all with the first integrator extracted.

| Figure | Typical | Slow | Fast | ss MOS, bcs passives |
|---|---|---|---|---|
| int1_ac, worst of the three configurations | 72.3 deg | 67.7 deg | 71.3 deg | 62.9 deg |
| int1_alone (int1_pm_drawn), before 73.3, 65.6 and 67.0 deg | 66.9 deg | 58.0 deg | 76.1 deg | |
| int1_settle, before 100.2, 97.1 and 91.5 ns | 127.7 ns | 134.5 ns | 119.0 ns | |
| int1_step device evaluations (budget 1.5e7) | 1.27e7 | 2.76e7 | 1.29e7 | |

## Figure
The reset's ph2 met 55 deg with 7.9 deg to spare, but the zero now sits below ph1's crossover and
pushes it up: the drawn integrator alone, whose ph1 carries only the second integrator's sampling
caps, fell from 65.6 to 58.0 deg at slow at 36 MHz. At slow the int1_step testbench cost twice its
iterations and missed its budget. Its 10 mS common-mode hold, with the OTA's output stage behind
it, rang through the start-up hold (output common mode between 0.45 and 0.77 V in a by-hand copy
of the run with Rz of 16 um and Cc of 43 um), so the summing nodes left the reset at 154 mV
instead of 303 mV. The circuit's own common-mode loop holds 63 to 65 deg near 2 MHz with Rz of 12
to 16 um (by-hand loop gain broken at the CMFB node's gates, slow, reset's ph2). The change was
not taken.
