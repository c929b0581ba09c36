# clkgen: non-overlap and early lead too short

## Symptom

The first clock generator gave 2.1 ns of non-overlap and 0.9 ns of early lead at the fast corner, and 2.2 ns and 0.9 ns at typical.

## Cause

The delay stages were inverters of 1 um length, about 0.45 ns each. The fast corner sits at 105 C, so it is no faster than typical for these long devices, but two stages per tap were still far too few.

## Fix

The two stages before the early tap now have 2.5 um length and the two between the early and late taps 2 um. The non-overlap is at least 7.5 ns and the early lead at least 2.9 ns at every corner and both crossings, while the supply current at typical rose only from 5.6 to 5.9 uA.

## Run

Clock generator bench with 300 fF, 200 fF and 30 fF loads and a 1 kOhm clock source, at typical, slow and fast.
