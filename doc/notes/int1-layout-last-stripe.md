# int1 layout: the last drain of an even-finger transistor is open

## Symptom

LVS of ota1 found 39 nets in the layout against 29 in the schematic. Ten nets held one drain each, all of them on transistors with 4, 6, 24 or 32 fingers.

## Cause

The kit's Magic generator labels one source or drain stripe for each finger (D0, S1, D2 and so on), so the stripe at the right end of a transistor carries no label. With an even finger count that stripe is a drain, and the script, which wired the labels, left it open.

## Fix

The script finds the stripes from the generator's diffusion contacts instead and assigns drain and source alternately from the left. Labels are read only for gates, bulk rings, resistor ends and MIM plates.

## Run

signoff run of signoff/int1.toml, check lvs, on ota1.
