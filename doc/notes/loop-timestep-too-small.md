# loop: the run stops with a time step too small

## Symptom
The loop testbench stops with "Timestep too small ... cause unrecorded" at points that move with
every change of the deck. At reltol=1e-3: at slow at 0.46 us or 0.92 us of the supply ramp, at
typical at 41.5, 97.5 or 159.5 us, at fast at 116.5 us, and some runs at slow and fast went to the
end. At reltol=1e-4, in the CI run of commit 7d5c457, typical stopped at 104.0 us, 42 cycles into
the loop. In the loop the stops fall at three places of the clock cycle: about 8 ns after the
rising clock edge (ph2 ends), about 22 ns after it (the comparator decides and y moves the DAC
switches) and about 19 ns after the falling edge (ph2 begins, and the logic's bitstream changes).

## Cause
Not found yet. What was seen:

- At the stop at 0.46 us of the ramp every bridge input sat far from its threshold (supply
  0.50 V, ph1 0.23 V, comparator buffer 0.28 V), so an input hovering at a bridge threshold does
  not explain that one.
- A run with the co-simulation replaced by fixed levels passed the ramp point where its twin
  stopped, but so did a run with only the clock bridge's thresholds changed, and that run stopped
  earlier again once its saved vectors and print step were changed.
- A 30 ns delay in d_cosim, so that no logic output comes back from the past, did not help, nor
  did a kit buffer between the comparator and its bridge (it stays, as the logic's input cell on
  the comparator's slow output).
- The short testbenches, which run the same blocks at reltol=1e-4 without the co-simulation,
  never stopped in this way; the trim testbench runs the whole modulator for 31.5 us.

## Status
Open, with a likely cause. A by-hand copy of the CI deck at typical with itl4=100 stopped at the
same 104.022 us, so more Newton iterations do not help. The same copy with the logic compiled at
`timescale 1ns/1ps` instead of 1ns/1ns ran to its end in 64 minutes with no time reversal
reported: code 32, offset_uv 120.1, ones20_error +1, ones40_error -1, int1_headroom_mv 343,
int2_headroom_mv 144.6, analog_power_uw 378. With whole-nanosecond ticks Icarus answers up to a
tick late, d_cosim then cuts ngspice's step back to an output time that may lie before the last
accepted point, and that is the likely cause. The whole-nanosecond precision was chosen this
release to silence the time reversals seen at 1 ps; whether those come back at slow and fast at
reltol=1e-4 is the next run. Until the loop testbench runs to its end at every corner in CI,
every row of it stays in signoff/pending.
