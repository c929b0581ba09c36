# loop: the testbench ran eight times over its CPU time

## Symptom
The loop testbench (211 us, 422 clock cycles) did not finish in 96 CPU minutes at one corner, where
the plan allows about 12 minutes. A 6 us run at typical took 171 s.

## Cause
ngspice's own counters on 6 us runs at typical (rusage) showed about 1000 accepted and 400 rejected
time points a cycle, with 3.3 Newton iterations each, over some 720 transistors. The points crowd
into the 20 ns after each clock edge, where the clock generator, the switches and the comparator
move. Five things added up:

- ngspice in batch mode runs the deck's analysis once more after the .control block that already
  ran it. The second run doubled the CPU time, and with the co-simulation already finished it ran
  with the logic dead; the measures it printed last were those of the dead run.
- Any XSPICE device makes ngspice lower trtol from 7 to 1 for the whole circuit ("Reducing trtol
  to 1 for xspice 'A' devices"), which multiplies the time points. This is also why trtol in the
  options never changed anything.
- reltol=1e-4 doubles the time points against 1e-3, but 1e-3 was not robust (see the note on the
  time step too small), so it stays.
- Nine kit latches that held the controls open in ph1 added 162 transistors (a quarter of the
  device evaluations).
- The 1 ps precision of the search logic made Icarus report a time reversal whenever ngspice
  stepped back by more than 1 ps after a rejected step, which voids a run.

## Fix
Every testbench whose .control block runs the analysis ends it with quit. The loop testbench
sets xtrtol=7, which keeps ngspice's default trtol with the XSPICE devices. The search logic is
clocked by ph1, which makes the latches unnecessary, and its time precision is 1 ns. An 8 us run
at slow (reltol=1e-3, latches gone) took 86 s for its first analysis, and 49 s for both analyses
with xtrtol=7. The CPU time of the whole testbench at each corner is in the README's results
table.
