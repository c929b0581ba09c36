# ota1: tail source at the edge of saturation

## Symptom

At slow, with the input common mode at 0.3 V, the tail PMOS had 0.20 V across it against a saturation voltage of 0.196 V. At 0.42 V of input common mode it would have been in triode.

## Cause

The PMOS mirror devices were sized at W/L 5 per 10 uA, which puts the whole mirror in strong inversion with 0.2 V of saturation voltage at 0 C.

## Fix

All PMOS mirror devices were made four times wider at the same length. Their saturation voltage is now 0.13 V at slow, which also leaves room for the output PMOS at 0.85 V out.

## Run

DC operating point of the scratch ota1 core, slow corner, input common mode 0.3 V.
