# clkgen: strobe rose ahead of ph1

## Symptom

The strobe crossed mid-rail 0.3 ns before ph1 at typical and 0.44 ns before it at slow.

## Cause

The strobe chain has the same number of stages as the ph1e chain but drives only 30 fF, so it is faster than the 300 fF ph1 driver.

## Fix

The first inverter of the strobe chain has a 0.15/2 um pull-down, which slows only the strobe's rising edge. The strobe now rises 0.19 to 0.40 ns after ph1 in the bench, and 0.13 to 0.30 ns after it when it drives the comparator.

## Run

Clock generator bench at typical and slow, then the joint run of the clock generator driving the comparator at all five corners.
