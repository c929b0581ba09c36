# refdiv: vcmi pulled by the reset edges

## Symptom
The trim testbench read a largest step of 249.4 uV and a span of 8.04 mV at typical, while the
model testbench's block runs read 244.0 uV from the same circuit, for a span of 7.88 mV, under the
specification's 8 mV.

## Cause
The unity-gain reset charges Cs1 to vcmi - vref: in ph1 of a reset its input plates sit on vref
while its top plates sit on vcmi. In operation the input plates sit on the input, near 0 V. Each
reset edge therefore moves both input plates by about 0.6 V while the top plates are on vcmi. At
the entry the top plates push about 4.5 pC into vcmi, and in the first ph1 after the release they
draw it back. Steady operation moves almost nothing: the input plates are shorted together and
float in ph2, so their common mode does not change from one ph1 to the next, and a settled cycle
took under 0.03 pC from vcmi.

The old divider ran at 8 uA, with a vcmi tap of about 19 kOhm and 3.8 pF on it. The release
pulled vcmi to 0.03 V, and it was still 0.1 V low when ph1e opened. The trim taps followed
through the ladder, so trimh - triml was 3.7% high at the end of that ph1 and 0.9% high one cycle
later. The trim testbench reset the integrator before every measurement, so it measured every
weight in that first cycle. The entry was worse in a way that no figure showed: vcmi had not come
back when the reset's ph1 ended, so the reset left the summing nodes' common mode at 0.44 V at
typical and 0.48 V at slow, above the 0.45 V that OTA1's PMOS pair allows at 1.08 V and 0 C.

A reservoir cannot hold vcmi against 4.5 pC (1 mV would take some 5 nF), and the charge must come
back through the ladder anyway, so a capacitor on vcmi only slows the recovery. The tap impedance
is the lever.

## Fix
The divider runs at 32 uA, with every resistor four times wider (4.7 kOhm at vcmi), and vcmi has
no reservoir. R2 and R3 went from 30.35 to 31.32 um for 32.8 mV between the trim taps from 0.6 V
(32.65 mV in operation at typical, where the 32 uA drop 3.2 mV across the reference model's
100 Ohm). The divider costs 19 uW from the reference where it cost 5 uW.

The trim testbench now resets only at power-up. After six integrations at codes 32 and 31 it
measures one step a cycle, at codes near the middle of the array, and takes codes 63 and 0 last
as a check on superposition. It also costs half as much (2.9e7 device evaluations at typical
against 5.3e7).

| By-hand deck of the block runs, two resets, nominal, schematic | old, typical | old, slow | new, typical | new, slow |
|---|---|---|---|---|
| vcmi at the end of the reset's ph1 | 0.429 V | 0.449 V | 0.315 V | 0.339 V |
| summing nodes' common mode at the end of the reset's ph2 | 0.440 V | 0.479 V | 0.325 V | 0.355 V |
| vcmi at its lowest after the release | 0.033 V | 0.050 V | -0.148 V | -0.128 V |
| vcmi at the end of the first ph1 after the release | 0.199 V | 0.191 V | 0.294 V | 0.289 V |
| trimh - triml there, against settled | +3.7% | +3.9% | +0.20% | +0.46% |
| trimh - triml one cycle later, against settled | +0.9% | +1.2% | 0.00% | 0.00% |

The cause itself lies in sc1 and is not mended here. If Cs1 stayed out of the reset (top plates on
vcmi and input plates on the input in both phases) and Ci1 alone formed the unity-gain level
shifter, no charge would move at the reset edges, and the divider could go back to a few uA. Until
then vcmi dips below ground for a few ns after each release, which forward-biases the junctions of
the switches on vcmi by up to 0.15 V.
