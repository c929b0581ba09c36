# Short testbench cost, attempt 4: startup with trapezoidal integration

Attempt 3 left the startup testbench at 1.7e7 to 1.9e7 device evaluations with gear and
reltol=1e-3. In the loop testbench, method=trap took 20% fewer iterations than gear at
reltol=1e-4 with the same figures, so we tried it here.

## Change
The deck of attempt 2 (1 us ramp, 32 cycles, 420 MOS) with method=trap and reltol=1e-3, and once
more with xmu=0.45, which damps the trapezoidal rule a little.

## Runs and figures
By-hand decks made from the testbench's own run folders, first integrator extracted, one
ngspice each. The reference is the deck of attempt 2 (gear, reltol=1e-4, signoff sim).

| Deck | Corner | cm_error_mv | Newton iterations | Accepted, rejected points | Device evaluations |
|---|---|---|---|---|---|
| gear, reltol=1e-4 | typical | 7.062 | 94193 | 17641, 6818 | 3.96e7 |
| trap, reltol=1e-3 | typical | 7.063 | 30415 | 4078, 1049 | 1.28e7 |
| trap, reltol=1e-3 | slow | none: time step too small at 7.53 us (node ibias) | 12392 | 1601, 409 | |
| trap, reltol=1e-3 | fast | 1.960 | 23189 | 3735, 942 | 9.7e6 |
| trap, reltol=1e-3, xmu=0.45 | typical | 7.171 | 26733 | 3670, 924 | 1.12e7 |
| trap, reltol=1e-3, xmu=0.45 | slow | 48.75 | 23741 | 3536, 960 | 1.00e7 |

The stop at slow came 29 ns after a rising clock edge, in the comparator's decision on a v2 that
the reset holds near zero, as in the note "startup: time step too small at slow with the larger
OTA2". With xmu=0.45 the run at slow ended, but with the second integrator's common mode 48.8 mV
below vref, where every gear run reads 11.6 to 11.7 mV above it. That run is wrong, and nothing in
the run itself shows it.

## Outcome
Not kept. trap at reltol=1e-3 meets the budget at typical and fast, but it stops at slow, and the
damped variant runs to a wrong figure.

## Analysis
The cost is the number of cycles times the cost of a cycle times the MOS count. From the ninth
cycle on every cycle takes the same number of time points to within 1% (516 accepted at gear and
reltol=1e-4), and the cycles before take at most 12% more, because the points follow the
transitions after each clock edge, which change little once the supply is up. The run cannot be shorter than the
ramp and the 32 cycles that the logic waits before it opens the reset, about 33 cycles, and the
testbench holds no more than the modulator and the buffers of its static controls (420 MOS with
two buffers). That leaves about
1080 Newton iterations a cycle. Gear takes 2770 at reltol=1e-4 and 1300 at reltol=1e-3 (attempt
3), and the settings that come below (reltol=2e-3 with gear, trap at reltol=1e-3) stop at some
corner or, damped, give a wrong figure without any sign of it. Even at gear and reltol=1e-4
the deck of attempt 2 stopped at fast. That stop and the one of trap at slow came 24 and 29 ns
after a rising clock edge, where the comparator decides on a v2 that the reset holds near zero.

The budget is therefore out of reach for the testbench alone. It could come from the circuit
(fewer transitions after each edge, or fewer MOS that switch every cycle, for example in the
clock generator's 84) or from a definition of the row that reads the common mode before the
end of the 32-cycle wait. In the run of attempt 2 the figure is within 0.01 mV of its final
value 24 cycles after the ramp began, which at reltol=1e-3 would cost about 1.3e7.
