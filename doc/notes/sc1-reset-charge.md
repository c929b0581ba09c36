# First integrator reset left the ramp's charge on Ci1

## Symptom
In the trim testbench (typical, first integrator with behavioural stand-ins for the OTAs and clocks), v1 after a reset was not near zero. It followed the previous measurement, about -4 mV after an integration of -16 mV, and a code-dependent part of 5 to 8 mV remained once the trim array was moved during the reset.

## Cause
The first version reset the integrator by connecting Cs1, charged to vcmi - vref, between each output and its summing node in ph2. Ci1 stayed in parallel with it, so its differential charge was only shared, not cleared: v1(0) = v1(end) * Ci1 / (Ci1 + Cs1). The trim and DAC plates also moved in that ph2, and their charge was shared the same way.

## Fix
In ph1 of a reset, Ci1 leaves the loop through two series switches and is charged to vcmi - vref on both sides, which clears its difference and keeps the summing node's common mode. In ph2 it returns in parallel with the Cs1 level shifter, and the OTA settles in unity gain to its own offset. The trim and DAC plates are held still through a reset (their ph2 switches are gated by int_reset). The same change went into the second integrator. With the stand-ins, v1 after a reset fell to about -6 uV.
