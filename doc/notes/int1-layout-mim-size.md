# int1 layout: Cc drawn at 30 um instead of 40 um

## Symptom

The extracted ota1 held CcA and CcB as cap_cmim of 30 um by 30 um, where the schematic then had 40 um by 40 um.

## Cause

The kit's Magic generator for cap_cmim clips w and l to its default wmax and lmax of 30 um.

## Fix

The script passes wmax and lmax equal to the size of each MIM it draws. Cc is one device of the schematic's size.

## Run

signoff run of signoff/int1.toml, check lvs, on ota1.
