# trim: the small unit's MIM edge moves the step with the cap corner

## Symptom
With the first integrator extracted, the trim testbench's mean step (the sum of the six weights
over 63) read 246.45, 247.46 and 248.37 uV at slow, typical and fast, a spread of 0.78%. The span
missed at typical and slow while the largest step sat within 1 uV of its limit at fast, so no tap
spacing met both rows.

## Cause
The kit's cap_cmim is an area term that follows the cap corner (0.9 and 1.1 times 1.5 fF/um2 at
bcs and wcs) plus an edge term of 40 aF/um that does not. The 2.2 um trim unit (7.6 fF) is 4.6%
edge, while a 14.85 um unit of Cs1 is 0.7% edge, and the extracted wiring of Cs1's plates adds
a few tenths of a percent more that does not follow the corner either. A trim weight is the ratio
of the two, so it falls by about 0.35% at wcs and rises by as much at bcs.

By-hand copies of the trim testbench deck (first integrator extracted, trim and divider schematic)
changed one thing at a time:

| Run | Mean step | Largest step | Span |
|---|---|---|---|
| typical MOS, resistors and temperature, cap wcs | 246.68 uV | 247.28 uV | 7.971 mV |
| the same, cap bcs | 248.46 uV | 249.49 uV | 8.026 mV |
| slow, edge term set to zero | 237.52 uV | 240.25 uV | 7.682 mV |
| fast, edge term set to zero | 237.56 uV | 238.25 uV | 7.683 mV |

The cap corner alone gives 0.72% of the 0.78%, and without the edge term slow and fast agree
within 0.02%. The taps were not the cause. trimh - triml read 32.654 mV at the end of ph1 and
32.657 mV at the end of ph2 at slow, and 32.635 and 32.639 mV at fast, so they settle within each
phase and differ between the corners by 0.06% in the direction that narrows the spread. 30 ns
after the ph1 edge they were still 0.26% high at slow.

## Fix
The unit is 4.4 um square (29.7 fF, 2.4% edge), and the taps are 8.41 mV apart to keep the step.
R2 and R3 are 64 um wide and still 32 um long, so their contact heads, which do not follow the
sheet corner either, stay under 1% as before. R1 and R4 took the resistance that R2 and R3 gave
up, so vcmi, vcmi2 and the divider's 32 uA are unchanged. The mean step now spreads by 0.22% from
slow to fast (signoff sim of the trim testbench, first integrator extracted, trim and divider
schematic).

The array puts 1.9 pF on each summing node in ph2, against 0.49 pF before. When the array is
drawn, its own wiring between rails and top plates adds edge-like capacitance that does not follow
the corner, so the drawn unit must not shrink.
