# v1 at a reset release, attempt 3: Ci1 stores the offset

## Change
Ci1's output plate now rests on vref through the whole reset, and joins the output only when the
reset ends. The transmission gates between Ci1 and the output, and between Ci1 and vref, are
driven by int_reset and its complement instead of the gated reset phase (g_rref). Nothing else in
sc1 changed: in the reset's ph1 the summing-node plate still goes to vcmi, and in its ph2 the OTA
still closes its loop through the Cs1 level shifter.

Before, Ci1 sat between the output and the summing node in the reset's ph2, so it stored nothing
of the OTA's offset, and v1(0) followed it as the architecture's "differential reset alone"
predicts. Over the 39 samples of the earlier run, v1(0) went with OTA1's offset at a slope of
-1.56 (correlation -0.62), and the rest (0.40 mV sigma) came from the summing nodes' own charge,
which the reset's ph1 leaves floating. Now Ci1 holds the summing node's voltage against vref at
the end of the reset. When the reset ends, the summing node's charge is that of Ci1 and its
parasitics alone, and the OTA brings the node back to where it was, so the output starts where
the offset puts it in the integration's own loop.

In the layout the eight gates move to the int_reset and resetb nets, which the script's channels
route. signoff run of signoff/int1.toml passes (DRC, LVS, int1_pm_drawn), and sc1 grew from 70,415
to 70,856 um2.

## Runs
`signoff sim signoff/turnsense.toml model --corner slow`, 40 fixed seeds, first integrator
extracted, with the 10 mS operating-point holds of the same day, before and after the change.
By-hand copies of the nominal deck at typical, with the schematic of ota1 and sc1 in place of the
extracted ones, for the systematic part.

| | v1_release_mv over 40 samples at slow: mean, sigma | typical, nominal, extracted | typical, nominal, schematic |
|---|---|---|---|
| before | 0.24, 0.498 | 0.204 | |
| after | -0.313, 0.021 | -0.542 | -0.015 |

OTA1's offset sigma (0.197 mV), the second integrator's (0.225 mV) and the comparator's (0.928 mV)
did not move.

## Figure
The row is met with a sigma of 0.021 mV. What is left is a systematic part of -0.31 to -1.05 mV on
the extracted layout (nominal at slow, typical and fast), which the schematic does not show. It
comes from sc1's wiring: Cs1's bottom plates step by about 0.6 V as the reset ends and couple
unequally into the two summing nodes (note "Drawn first integrator: bottom-plate coupling into v1(0)").
