# int1 layout: four times the device evaluations when extracted

## Symptom

The first int1_ac run with ota1 and sc1 extracted counted 612 MOS and 1.95e6 device evaluations at typical, against 294 MOS and 5.1e5 with the schematic.

## Cause

Magic extracts every gate finger as its own transistor, so the 70 fingers of each input device become 70 instances. The loop testbench would have grown by about 320 MOS and gone past its 116 minutes.

## Fix

layout/merge_fingers.py merges the fingers with equal model, length and terminals back into one instance with the summed w, ad, as, pd and ps and ng set to the finger count, as the schematic writes them. Capacitors and every other device pass unchanged. The merged netlist is the one that signoff simulates (the extracted key of ota1 and sc1), and signoff's LVS matches it against the schematic. int1_ac at typical then counted 296 MOS and 4.7e5 device evaluations, and its worse phase margin was 68.6 deg against 67.8 deg finger by finger (both on the first wiring, with every spine right of the rows).

## Run

signoff sim of the int1_ac testbench at typical, with ota1 and sc1 extracted, before and after the merge.
