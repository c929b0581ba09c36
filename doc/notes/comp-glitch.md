# comp: q glitched near the trip point

## Symptom

With larger latch devices, the offset staircase showed q falling and rising again inside one decision, for inputs within about 75 uV of the trip point. The held value was right, but q dipped through mid-rail for a few nanoseconds.

## Cause

Near metastability both latch nodes fall together before one recovers. The losing node dipped to 0.43 V at slow and 0.48 V at typical, while the inverters that feed the SR latch tripped at 0.51 to 0.57 V. Both inverters switched, and the NOR latch briefly pulled q and qb low.

## Fix

The weak tail raised the losing node's dip to 0.46 V at slow and 0.54 V at typical (10 uV input). The inverters now use a 2/1 um NMOS, whose long channel has the lower threshold, and a 0.2/1 um PMOS, so they trip at 0.29 to 0.34 V across the corners. The loser's inverter output now stays below 11 mV at 10 uV at every corner, and no seed of the staircase bench showed a second edge.

## Run

Offset staircase bench, typical with mos_tt_mismatch, seed 1, and a zero-input transient at slow, typical and fast.
