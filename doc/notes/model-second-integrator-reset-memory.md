# model: the second integrator's reset keeps part of v2

## Symptom
In the loop testbench the model's v2 at the six search decisions, at the transistors' own trial
codes and referred to the input, agrees within 14 uV at slow, but not at typical (42.7 uV, third
decision) or fast (195 uV, third decision, and 114, 63 and 33 uV at the three after it). The
code, the calibrated offset at that code (within 0.4 to 2.5 uV) and the +20 mV ones count (within
one) agree at every corner (signoff sim of the loop testbench at each corner on 1f06954).

## Cause
The second integrator's reset does not clear v2. In each step v2 starts from a part of what the
step before left. At fast that part is about 4.5% whatever the size: after 536 mV v2 starts the
next step at 21.5 mV, after 290 mV at 12.7 mV, after 72 mV at 3.7 mV and after 16.5 mV at 1.0 mV,
read 100 ns into the first ph1 (the loop testbench's record at fast). At typical it is about 1%
after 536 mV and 0.25% after 272 mV, and little below that. The model starts every ramp with v2
at zero, and the block runs reset from a v2 of a few mV, where the part left cannot be seen.

At fast the term moves the last search decision by about 30 uV toward the sign of the decision
before it, which is of the order of the calibration budget's random terms. In the nominal runs no
decision lies near enough to flip, so the codes agree.

## Fix
None yet. The model can carry it once the block runs reset from a v2 near 0.1 V with v1 near zero
(a DAC step of each sign before the reset, about one more cycle), and the circuit can remove it by
a longer or stronger reset of the second integrator. Both change the figures of every testbench
that holds the first integrator, so they wait for the next change of the circuit. The row
agreement_decisions stays open.
