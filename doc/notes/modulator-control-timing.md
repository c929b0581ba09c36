# Controls changing at the clock edge moved plates in the tail of ph2

## Symptom
In int1_step at typical, with every block on transistors, v1 read -60 mV in the first ph1 after a reset instead of a few tens of uV. The same reset read -6 uV while it was held.

## Cause
The search logic changes int_reset, dac_enable, search and the trim code at the rising clock edge. The clock generator ends ph2 a few ns after that edge, and ph2e ends 3 ns before ph2, so for a few ns the new control values met switches still in ph2 with the top plates on the summing node. When int_reset fell there, the input-plate short and the DAC's ph2 rail came on at once, and part of a DAC step went into Ci1.

## Fix
The search logic is clocked by ph1 from the clock generator instead of clk. Its outputs change just
after ph1 rises, when ph2 and ph2e are off and the top plates sit on vcmi. The testbenches that
drive int1 or the modulator without the logic change their controls 20 ns after the clock edge,
early in ph1, for the same reason.

A first fix held int_reset, dac_enable, search and the code in nine kit latches (sg13g2_dlhq_1)
open in ph1. It worked, but the latches added 162 transistors to the loop testbench, about a
quarter of its CPU time, and clocking the logic from ph1 gives the same timing without them.
