# ota1: input flicker noise above its share

## Symptom

With 500 um2 input devices the input-referred noise integrated from 30.5 Hz to 2 kHz was 3.5 uV rms at fast, above the 3.0 uV share the noise budget gives to OTA1 flicker.

## Cause

The input pair made 88% of that noise, nearly all of it flicker.

## Fix

The input devices grew to 700 um2 (W 700 um, L 1 um). The band noise fell to 2.9 uV rms at fast. Their gate capacitance rose by 0.8 pF, which lowers the loop crossover in the integrating phase by about 8%.

## Run

Noise analysis of the scratch ota1 with the inputs driven by voltage sources, fast corner.
