# model: a time step too small at the first phase edge behind 100 Ohm

## Symptom
With the block runs' phases taking the clock generator's edges (0.2 to 0.5 ns ramps at slow)
behind 100 Ohm, mismatch sample 28 of 40 at slow stopped 11 ns into its transient with "Timestep
too small" on node xint1.xsc.dn, one of sc1's DAC plates, at the first ph1 edge (signoff sim of
the model testbench). The other 39 samples ran.

## Cause
sc1's DAC plates float between the phases and are kicked below ground by the first edge after the
operating point (int1_step prints the same plates' minimum as dac_plate_min_mv). Behind 100 Ohm
the phase edges reached the gates in a few picoseconds beyond their ramps, and at reltol=5e-4
ngspice could not take the step.

## Fix
The phases sit behind 1 kOhm, about the clock generator's own output resistance, which adds some
50 ps to a 50 fF phase net. Sample 28 then runs to its end (by-hand run of its deck), and all 40
samples at slow run (signoff sim on 1f06954). The trim step moved by at most 0.15 uV at the
corners.
