# int1 layout: Rz is no resistor in LVS

## Symptom

The first LVS of ota1 found no rppd in the layout against two in the schematic, and the two zero resistors' nets merged with their neighbours.

## Cause

Magic writes the kit's rppd without the EXTBlock layer (111/0), and the kit's extraction needs it to see a poly resistor.

## Fix

layout/extblock.py adds EXTBlock to the GDS after Magic has written it. It covers the resistor's poly, heads included, grown by 0.18 um as Magic's own output rule would. `make layout` runs it on both cells.

## Run

signoff run of signoff/int1.toml, checks drc and lvs, on ota1.
