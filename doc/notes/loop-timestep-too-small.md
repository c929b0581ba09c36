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
d_cosim cannot abandon a time step, so Icarus runs forward into every time point that ngspice
tries, also into one that ngspice then rejects. With the logic at a whole-nanosecond precision,
Icarus answers up to a tick late, and d_cosim then asks ngspice for a break point at an output time
that can lie before its last accepted point. ngspice cuts the step to nothing and stops. The
1 ps precision had been dropped earlier because of time reversals. At reltol=1e-3 runs with 1 ps
still report them (about 20 ps, at slow and fast), while at reltol=1e-4, with fewer rejected
points near the logic's clock edge, the run below reported none.

What was seen on the way, before the cause was found:

- At the stop at 0.46 us of the ramp every bridge input sat far from its threshold (supply
  0.50 V, ph1 0.23 V, comparator buffer 0.28 V), so an input hovering at a bridge threshold does
  not explain that one.
- A run with the co-simulation replaced by fixed levels passed the ramp point where its twin
  stopped, but so did a run with only the clock bridge's thresholds changed, and that run stopped
  earlier again once its saved vectors and print step were changed.
- A 30 ns delay in d_cosim, so that no logic output comes back from the past, did not help, nor
  did a kit buffer between the comparator and its bridge (it stays, as the logic's input cell on
  the comparator's slow output), nor itl4=100.
- The short testbenches, which run the same blocks at reltol=1e-4 without the co-simulation,
  never stopped in this way; the trim testbench runs the whole modulator for 31.5 us.

## Fix
The search logic is compiled at `timescale 1ns/1ps`, and the loop testbench stays at reltol=1e-4
with method=gear. With that, `signoff sim` of the loop testbench at typical ran to its end with no
time reversal and no ngspice error: code 32, offset_uv 120.13, ones20_error +1, ones40_error -1,
int1_headroom_mv 343.3, int2_headroom_mv 144.6, analog_power_uw 378.1, in 70 CPU-minutes
(1.32e6 Newton iterations, 241879 accepted and 94047 rejected time points). In the CI run of
the same commit the testbench ran to its end at slow and fast too, with no ngspice error. A
looser tolerance needs a logic interface whose events cannot fall inside a step that ngspice
later rejects, and fewer rejected steps, before it is tried again.
