# comp: offset sigma above 1.5 mV

## Symptom

An intermediate sizing (input pair 20/2 um, latch NMOS 16/0.5 um, latch PMOS 4/0.5 um, tail 1/0.13 um) gave an offset sigma of 1.59 mV from 20 mismatch seeds at typical.

## Cause

The latch devices are not divided down as much as we expected. A gate shift on one latch NMOS appeared at the input at 0.28 times its value, and a fit over the 20 seeds put the latch PMOS near 0.27. With small latch devices and a strong tail that held the input pair in strong inversion, the latch contributed almost as much as the input pair.

## Fix

The tail became a weak 2/1 um device, which lowered the latch NMOS share to 0.22. The latch NMOS grew to 16/1 um and the latch PMOS to 8/1 um, and the input pair to 24/2 um. The sigma is now 1.09 mV over seeds 1 to 20, with a mean of -0.21 mV.

## Run

Offset staircase bench (50 uV steps, 30 ns strobe period, 1 kOhm sources), typical corner with mos_tt_mismatch, seeds 1 to 20.
