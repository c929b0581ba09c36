# v1 at a reset release, attempt 1: the stiffer divider

## Change
The divider of the note "refdiv: vcmi pulled by the reset edges" (32 uA, no capacitor on vcmi),
which leaves vcmi 0.04 V high at the end of a reset's ph1 at slow, where it was 0.15 V high.

## Runs
`signoff sim signoff/turnsense.toml model --corner slow --samples 10`, fixed seeds 1 to 10,
schematic, before and after the change. The divider's resistors and capacitor carry mismatch and
come first in the netlist, so a seed does not draw the same parts before and after, and only the
spread compares.

| | Samples | v1_release_mv: mean, sigma |
|---|---|---|
| old divider | 9 (sample 10 stopped with a time step too small) | -0.02 mV, 1.66 mV |
| new divider | 10 | +0.02 mV, 0.78 mV |
| new divider, int_reset moved into the non-overlap before the release's ph1 (by-hand decks of the same 10 samples) | 10 | +0.26 mV, 0.41 mV |

## Figure
The sigma halved, but stays well above the 0.22 mV of the calibration budget. Most of what is left
comes from the reset's end 20 ns into ph1 (note "sc1: the first 20 ns after a reset are a reset
ph1 again"), which lies in sc1. Even with that moved by the bench, 0.41 mV remains.
