# model: the clock generator's operating point failed in one mismatch sample

## Symptom
In the model testbench's 40 samples at slow, sample 12 stopped: the short run of the clock
generator alone, which gives the block runs their phase edges, reached its operating point only
through ngspice's transient fallback, and the block runs refuse such a run.

## Cause
Not traced. The clock generator's operating point is needed for nothing, because the edges are
read in the second cycle.

## Fix
The clock run starts with uic from zero and reads the second cycle, as before. With reltol=1e-3
in that run no edge of sample 12 moved by more than 0.3 ns against the run at 5e-4 (by-hand run
of the failed sample's clock deck), and the run costs 2900 Newton iterations instead of 7300.
