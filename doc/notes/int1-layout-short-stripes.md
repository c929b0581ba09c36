# int1 layout: no room for a via on the 0.3 um NMOS of the sc1 gate logic

## Symptom

DRC of sc1 failed in the row of gate logic only: Metal1 area under 0.09 um2, Via1 enclosure and space, Metal1 and Metal2 space, several hundred violations in all.

## Cause

A guarded NMOS of 0.3 um width has a drain stripe of 0.16 um by 0.26 um between gate contacts at 0.185 um above and below. A Via1 with its Metal1 endcaps and the 0.09 um2 of Metal1 cannot fit there, and the gate via below it comes closer than the Metal2 space to the stripe's own via.

## Fix

The NMOS under 1 um of finger width are drawn without a guard ring and with the gate contact below only. Their stripes run up in Metal1 past the diffusion to their vias, their gate contact runs down to its via, and each gets its own substrate tap at its left. Transistors from 1 um up keep the ring. Their top gate contacts stay too, since without them the ring comes within 0.3 um of the gate and breaks pSD.i and pSD.j.

## Run

signoff run of signoff/int1.toml, check drc, on sc1.
