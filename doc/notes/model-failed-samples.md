# model: samples lost to the operating point

## Symptom
In the model testbench at slow with 20 samples, one or two samples gave no figures, and which ones
moved with every change of the netlist. Sample 10 failed its operating point before the OTA2
change, ran into a transient operating point and did not end within 7 minutes. After the OTA2
change sample 3 stopped with "a1 came out as 6.5e-06", because v1 never moved, and after the
comparator change sample 7 hung like sample 10.

## Cause
The operating point held the comparator's latch decided with a 1 S sink on q. Without that sink
the operating point of each of the three samples converged by dynamic gmin stepping, and sample 3
integrated normally. The other holds (summing nodes, CMFB nodes and input plates) were not the
cause.

## Fix
The latch is left free in the operating point. Its first strobe, 8 ns into the run, decides it,
and the comparator search does not use a decision before 300 ns. The present circuit then gave
figures for all 20 samples at slow. The circuit before the OTA2 change, rerun the same way, still
lost sample 14, which sat in dynamic gmin stepping for 8 minutes and was stopped, so the operating
point stays fragile and a lost sample must be looked at, not dropped.

## Run
The three failed decks by hand at slow, schematic, with and without the sink; then signoff sim
of the model testbench at slow with 20 samples on the present circuit and on the one before.

## With the first integrator extracted
The extracted netlist changes the order and number of the mismatch draws. Over 40 samples at
slow (signoff sim of the model testbench on 7d57c2a), samples 10 and 15 fail in the same way:
dynamic gmin, gmin and source stepping fail, and the transient operating point does not end.
Not mended yet; the four sigma rows stand in signoff/pending until every sample runs.

## Tried since
With 1 TOhm from every node to ground (option rshunt), samples 10 and 15 at slow reached their
operating point by dynamic gmin stepping, but samples 12, 17, 24 and 38 then failed in the same
way (signoff sim of the model testbench at slow, 40 samples, with int_reset retimed). A transient
operating point with its own 1 ns step, or with the supplies ramped over 1 us, ended in "timestep
too small" at node ibias for samples 12 and 17 (by-hand copies of their decks). Which samples fail
moves with any change of the deck, so the operating point itself is ill-conditioned, and rshunt
was not kept.

## Mended
The holds themselves were the trouble. Each was a B source of 1 S, far above the conductances of
the devices around it, which most likely left Newton an ill-conditioned matrix. In sample 15 at slow, an
operating point with any one group of holds removed converged, and so did one with all holds at
100, 10 or 1 mS (by-hand .op decks of that sample on 76d0890). The holds are now 10 mS. All 40
samples at slow then ran (signoff sim of the model testbench at slow, first integrator extracted), and the 39 that had run
before moved by at most 2 uV in the offsets and 0.8 uV in the trim step.
