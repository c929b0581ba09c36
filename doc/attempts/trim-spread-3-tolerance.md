# Trim step of the block runs against the trim testbench, attempt 3: reltol=1e-4

## Change
The block runs' transient at reltol=1e-4 instead of 5e-4, at slow only, with the plan of attempt 2.

## Run and figure
signoff sim of the model testbench at slow, nominal, first integrator extracted, on a copy:
trim_step_uv 248.63 uV against the trim testbench's 248.21 uV, 0.42 uV apart, at 1.10e7 device
evaluations against the budget of 8e6. The carry from 15 to 16 moved from 249.00 to 248.62 uV.

## Analysis
Each carry step is a sum of five to seven level differences, each read from v1 steps of a few mV
on nodes that sit at 0.6 V, where ngspice's tolerance is reltol times the node voltage. The three
attempts move single carries by 0.3 to 0.8 uV while the weights agree within 0.03%, so what is
left at slow is of the size of both testbenches' numerical error at reltol=5e-4, and the trim
testbench's own is not known yet (its repeatability is later work). The tighter tolerance halves
the spread but costs 1.4 times the block runs' budget. The row stays open at slow with its best
figure at the budget, 0.80 uV.

With the phases behind 1 kOhm (note "model: a time step too small at the first phase edge behind
100 Ohm"), the plan of attempt 2 at reltol=5e-4 reads 248.60, 249.02 and 248.95 uV at typical,
slow and fast against the trim testbench's 248.76, 248.21 and 248.90 uV: 0.16, 0.81 and 0.05 uV
apart (signoff sim of the trim testbench on 1f06954, which runs the block runs of its corner).
