# Short testbench cost, attempt 2: startup with a 1 us supply ramp

The startup testbench ramps the supply from zero with the logic held in reset, and reads the
common mode of both integrators at the end of the reset, which the search logic holds for 32
cycles. It costs 5.2e7 to 5.7e7 device evaluations against its budget of 1.5e7.

## Change
The supply ramps in 1 us instead of 10 us, as in the loop testbench, and the figure is read 32
cycles after the ramp, at 17.0 us instead of 26.0 us. That is 34 cycles in all instead of 52.
The static controls come from two kit buffers (one high, one low) instead of five, which takes
the MOS count from 432 to 420. Tolerance and method stay at gear and reltol=1e-4.

## Runs and figures
`signoff sim signoff/turnsense.toml startup --corner CORNER`, first integrator extracted, the
other blocks schematic, and one by-hand run of the deck with the 1 us ramp but the five buffers.

| Corner | Testbench | cm_error_mv | Newton iterations | Accepted, rejected points | MOS | Device evaluations |
|---|---|---|---|---|---|---|
| typical | 10 us ramp | 7.058 | 125000 | 22904, 8905 | 432 | 5.40e7 |
| typical | 1 us ramp | 7.062 | 94193 | 17641, 6818 | 420 | 3.96e7 |
| slow | 10 us ramp | 11.672 | 121480 | 22302, 9285 | 432 | 5.25e7 |
| slow | 1 us ramp | 11.671 | 96676 | 17842, 7457 | 420 | 4.06e7 |
| fast | 10 us ramp | 1.868 | 132550 | 24374, 9575 | 432 | 5.73e7 |
| fast | 1 us ramp | none: time step too small at 8.52 us (node ibias) | 48310 | 8802, 3430 | 420 | |
| fast | 1 us ramp, five buffers (by hand) | 1.870 | 94338 | 17659, 6854 | 432 | 4.08e7 |

Where the testbench runs, the figure moves by at most 0.004 mV. In a by-hand run of the deck at
typical that wrote its waveforms, the common mode had settled to within 0.01 mV of its final
value 24 cycles after the ramp began. From the ninth cycle on every cycle took 516 or 517
accepted points and none before took more than 580, so the cost follows the number of cycles
and no longer the start.

The stop at fast came 24 ns after a rising clock edge, like the stop of the note "startup: time
step too small at slow with the larger OTA2". The same ramp with the five buffers ran, so the
stop moves with details of the deck that do not change the circuit.

## Outcome
Not kept. It would still be 2.6 times over budget, and it stops at fast. The 32 cycles belong to
the row (the logic's wait for the common-mode feedback, "Calibration" in the architecture), so
what is left to cut is the cost of each cycle (attempts 3 and 4).
