# comp: the precharge kicked both v2 outputs

## Symptom
Once a cycle, when the strobe falls with ph1e, both outputs of the second integrator jumped by
about 86 mV at slow and 146 mV at fast for a few nanoseconds, already with the 0.94 pF loads on
OTA2's outputs (see the note on the second integrator's headroom).

## Cause
At the end of a decision the input pair's drains and the tail sit near ground and both input
devices are fully on. The four 1/0.13 um precharge devices pulled dp, dn, lp and ln to vdd within
about 3 ns, the tail followed and the input devices turned off. The charge of their channels,
roughly 80 fC per device of 48 um2, went into their gates, faster than OTA2's common-mode loop can
answer.

## Fix
The precharge devices are now 0.3/2 um. dp reaches 90% of vdd 67 ns after the strobe falls at
slow and 64 ns at fast, well inside the 260 ns before the next strobe, and sits within 0.5 mV of
vdd at slow and 3 mV at fast when the strobe rises again. The same charge now leaves over some
70 ns, which OTA2's loops can follow. An input switch was not used, because the gates would then
keep the charge and give it back to v2 when the switch closes.

| Corner | Common-mode kick on v2, before | After |
|---|---|---|
| slow | 84 to 86 mV | 11 to 12 mV |
| fast | 145 to 147 mV | 32 to 33 mV |

The decision at 1 mV still takes 8.1 ns at slow and 10.2 ns at fast, and the offset sigma over 20
samples at slow is 0.774 mV, against 0.770 mV before.

## Run
By-hand deck with the model testbench's wiring, the comparator on v2, bench clocks, the DAC
enabled and y from the comparator, 5 cycles at slow and fast, schematic. The kick is the largest
rise of the v2 common mode within 120 ns of each strobe fall, against its level 2 ns before.
Decision time: the comparator alone at slow and fast, inputs alternating between +1 and -1 mV
through 1 kOhm with 1 pF, 40 fF on q and qb, from the strobe's 50% point to the first output's.
Offset: signoff sim of the model testbench at slow with 20 samples.
