# Trim step of the block runs against the trim testbench, attempt 2: the step before the reset

## Change
After attempt 1 the step at code 15 with the known +4 mV input was the last step before the
reset, where the retiming flop's D input rises, and the carry from 15 to 16 was the one off at
slow. The half step, which needs the least accuracy, moved into that place, and the steps at
codes 31 to 15 came one cycle earlier, five integrations after the operating point.

## Runs and figures
signoff sim of the model testbench, nominal, first integrator extracted, against the trim
testbench (248.76, 248.21 and 248.90 uV):

| Corner | Block runs | Spread |
|---|---|---|
| typical | 248.47 uV | 0.29 uV |
| slow | 249.01 uV | 0.80 uV |
| fast | 249.05 uV | 0.15 uV |

Carry by carry at slow, block runs against the testbench (uV): 247.74/247.84, 247.58/247.75,
247.65/247.85, 248.26/248.17, 249.00/248.21, 247.75/247.56. The weights themselves differ by at
most 0.03%, so the spread is in the differences of levels, not in a gain.
