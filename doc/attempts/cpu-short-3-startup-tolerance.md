# Short testbench cost, attempt 3: startup with looser tolerances

The startup deck of attempt 2 (1 us ramp, 32 cycles, 420 MOS) costs 4.0e7 device evaluations
at typical. Its budget of 1.5e7 allows 35,700 Newton iterations, about 1050 for each
of its 34 cycles, where it takes 2770.

## Change
The same deck with a looser reltol, a larger trtol, rshunt, or a larger maximum step, each with
method=gear.

## Runs and figures
By-hand decks made from the testbench's own run folders, first integrator extracted, one
ngspice each. The rows with five buffers (432 MOS) are the deck just before the static controls
moved onto two buffers, and the first row is the comparison at reltol=1e-4 for the second.

| Deck, typical unless named | cm_error_mv | Newton iterations | Accepted, rejected points | MOS | Device evaluations |
|---|---|---|---|---|---|
| reltol=1e-4, five buffers | 7.060 | 94129 | 17627, 6800 | 432 | 4.07e7 |
| reltol=1e-3, five buffers | 7.081 | 44188 | 6439, 2519 | 432 | 1.91e7 |
| reltol=1e-3, slow | 11.702 | 40635 | 5956, 2077 | 420 | 1.71e7 |
| reltol=1e-3, rshunt=1e12 | 7.749 | 44860 | 6408, 2526 | 420 | 1.88e7 |
| reltol=1e-3, maximum step 100 ns instead of 25 ns | none: time step too small at 17.0 us | 44691 | 6127, 2488 | 420 | |
| reltol=2e-3 | none: time step too small at 0.35 us, in the ramp (node ibias) | 1673 | 56, 19 | 420 | |
| reltol=2e-3, slow | 11.627 | 33005 | 4344, 1628 | 420 | 1.39e7 |
| reltol=1e-4, trtol=30 | 7.209 | 69326 | 10405, 4060 | 420 | 2.91e7 |
| reltol=1e-4, trtol=100 | 7.119 | 42181 | 5286, 2125 | 420 | 1.77e7 |

reltol=1e-3 moves the figure by 0.02 mV at typical and 0.03 mV at slow (against 11.672 mV from
the 10 us testbench), so it is accurate enough, but it still costs 1.7e7 to 1.9e7. Each time
point tried takes 3.9 to 5.7 Newton iterations in these runs. reltol=2e-3 is the
first setting that could meet the budget, and it stopped at typical in the ramp.

## Outcome
Not kept. No gear setting that runs meets the budget, and the one that might does not run at
every corner.
