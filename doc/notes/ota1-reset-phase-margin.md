# ota1: phase margin in the reset's integrating phase

## Symptom

In the reset's ph2 (int_reset high) the loop gain of the first integrator gave 52.5 deg at
18.3 MHz at ss MOS with bcs passives, 1.08 V, 0 C, against 61.8 deg in ph1 and 76.9 deg in ph2.
The int1_ac testbench had held int_reset low, so its pm_deg never saw this configuration.

## Cause

In the reset's ph2, Cs1 runs from the OTA output to the summing node and Ci1 from there to vref,
so OTA1 works in unity gain through Cs1 with a feedback factor near 0.5, about twice that of the
integrating phase, and its output carries Cs1 in series with Ci1. The loop crosses close to the
second pole. The bcs corner makes the Miller MIMs smaller and the nulling rppd lower, and ss MOS
lowers gm of M5, so the zero moves up and stops cancelling that pole.

## Fix

Cc went from 40 to 43 um (2.41 to 2.78 pF) and Rz from 12 to 14 um (3.15 to 3.67 kOhm, both at
typical). A longer Rz alone lifts the reset's margin but pushes ph1's crossover up, and at 18 um
the drawn integrator alone fell to 58.0 deg at slow (attempt "First integrator, reset's phase
margin", 1). The larger Cc slows settling to 0.1% from about 100 ns to 126 to 134 ns at the three
corners, so the block runs now sample the DAC step over 200 ns of ph2 instead of 120 ns, where
they had stopped with "v1 has not settled".

## Run

int1_ac with int_reset high in phase 3, at the corners and crossings (signoff sim of
signoff/turnsense.toml and benches/crossings.toml, first integrator extracted): the reset's ph2
is the worst configuration at every corner and crossing, with 61.4 deg at ss MOS with bcs
passives.
