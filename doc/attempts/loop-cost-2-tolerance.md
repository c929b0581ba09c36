# Loop testbench cost, attempt 2: looser tolerances

## Change
The error control of the transient was loosened in four ways, each on the same by-hand deck as
attempt 1 (31 cycles at typical) and then on the whole loop testbench:

- chgtol from 1e-14 to 1e-13, 3e-13, 1e-12 and 3e-12, with reltol=1e-4;
- method=trap with chgtol=1e-13;
- trtol up to 50 (clock generator alone);
- reltol=1e-3 from the start, and reltol=1e-3 after the supply ramp with the bridges into the
  logic delayed by 60 ns.

## Runs and figures

| Setting | Newton iterations (31 cycles) | Result |
|---|---|---|
| gear, reltol=1e-4 (reference) | 95972 | v1 at 15.4 us -153.869 mV |
| gear, chgtol=1e-13 | 67369 | -153.931 mV |
| gear, chgtol=3e-13 | 60411 | -153.967 mV |
| gear, chgtol=1e-12 | stopped at 1.77 us | time step too small at the clock pin |
| trap, chgtol=1e-13 | 57177 | -153.879 mV |
| trap, chgtol=3e-13 | stopped at 10.5 us | time step too small at ibias |

On the whole loop testbench, trap with chgtol=1e-13 reported 11 to 22 time reversals in the
co-simulation at each corner on the circuit before attempt 1 (at every change of the logic's
outputs). On the circuit after attempt 1, with the logic's outputs 2 ns after its clock, it
reported none but stopped with a time step too small at typical (10.09 us) and at slow (0.59 us,
in the supply ramp). The bridges delayed by 60 ns gave time reversals in the supply ramp even at
reltol=1e-4, and with the clock held off during the ramp the run stopped there at reltol=1e-3.

The looser settings keep the figures (v1 within 0.1 mV after 20 cycles of operation), but none of
them ran the whole testbench at every corner, so none is used.
