# loop: time step too small at reltol=1e-3

## Symptom
With reltol=1e-3 the loop testbench stopped with "Timestep too small ... cause unrecorded": at
slow at 0.46 us or 0.92 us of the supply ramp, at typical at 41.5, 97.5 or 159.5 us and at fast
at 116.5 us, depending on the run. The place moved with every change of the deck, even with the
set of saved vectors and the print step, while nothing in the circuit was near a decision.

## Cause
Not found to the end. The stops did not follow the logic: a run with the co-simulation replaced by
fixed levels passed the ramp point, but so did a run with only the clock bridge's thresholds
changed, and that same run stopped earlier once its saved vectors were changed. At 0.46 us every
bridge input sat far from its threshold (supply 0.50 V, ph1 0.23 V, comparator buffer 0.28 V). A
loose Newton tolerance that lets the sampled nodes of a switched-capacitor circuit land a little
differently from step to step fits what was seen; the short testbenches, at reltol=1e-4, never
stopped in this way.

Two changes on the way did not help: a 30 ns delay in d_cosim, so that no output comes back
from the past, and a kit buffer between the comparator and its bridge. The buffer stays, as the
logic's input cell on the comparator's slow output.

## Fix
The loop testbench runs at reltol=1e-4 with rshunt=1e12, like the short testbenches, and pays
for it with xtrtol=7 (see the note on its CPU time).
