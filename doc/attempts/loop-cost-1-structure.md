# Loop testbench cost, attempt 1: fewer MOS

## Change
The second integrator's switches take their gated phases and DAC selects from the first
integrator's network instead of gating them again (sc2 from 96 to 36 MOS, sc1 from 104 to 108).
The trim array drives its bottom plates from two rails that toggle every cycle, while the code
switches stay static (128 to 54 MOS).

## Run
A by-hand deck of the modulator with its controls held by kit buffers in normal operation, +20 mV
input, 31 clock cycles at typical, gear, reltol=1e-4, ngspice 45, one thread, schematic.

| Circuit | MOS in the modulator | Newton iterations | Accepted, rejected points |
|---|---|---|---|
| before | 508 | 95972 | 17655, 6827 |
| after | 378 | 93519 | 17520, 6686 |

## Figure
The device evaluations of the modulator fell by 28%, almost all of it from the MOS count. The time
points hardly moved, because they are set by the clock generator (attempt 3). With the 52 MOS of
the logic's kit buffers, the loop testbench holds 430 MOS, so at the 1.3e6 iterations of the last
CI run it comes to about 5.6e8 device evaluations against the budget of 1.5e8.
