# trim: time step too small in the supply ramp at ss MOS and bcs passives

## Symptom
At the crossing with ss MOS, bcs passives, 1.08 V and 0 C, the trim testbench stopped with
"Timestep too small; time = 4.55543e-07, timestep = 3.125e-20: trouble with node "clk"" and gave
no figure (signoff sim of benches/crossings.toml, trim at ss_bcs_passives, on 76d0890, first
integrator extracted). The testbench then ramped the supply from zero in 1 us with the clock
running from time zero, so the stop fell at 0.49 V of supply.

## What was seen
We reran the deck of that run by hand with every node saved.

- Nothing moved fast at the stop. clk sat low, the clock generator and the comparator were still
  settling in the ramp, and the comparator's two latches were balanced (its SR latch nodes 1.4 mV
  apart at 0.43 V), as nothing had decided them yet.
- ngspice spent about 100 Newton iterations at each of 13 tries, down to a step of 3e-20 s, and
  none converged. `itl4=100` gave the same stop with the same iteration count.
- clk is only the first node that ngspice checks. It carried about 1 uV (the clock generator's
  gate leakage through the bench clock's 1 kOhm), so its tolerance was the absolute 1 uV. A 1 aF
  capacitor on clk gave the same stop at the same point.
- The stop belongs to the path that ngspice took, not to the state of the circuit. Stopped at the
  last accepted point (455.54 ns) and resumed there, the same deck ran to its end. A maximum step
  of 20 ns instead of 25 ns, a print step of 1 ns, a 1 Ohm clock resistor, 1 fF on clk or a clock
  held low for the first microsecond each ran through the ramp.
- The loop testbench once stopped in the same way at slow, 0.46 us into its ramp (note "loop: the
  run stops with a time step too small"). The startup testbench, which owns the power-up, meets
  its row at this crossing.

## Cause
A convergence failure of ngspice in the testbench's supply ramp, while every MOS sits near its
threshold (ss, 0 C, 0.49 V) and the latches are balanced. No element was found to be at fault, and
no block misbehaved, so the cause lies in the testbench: it ran the whole modulator through a
power-up that the trim measurement does not need.

## Fix
The trim testbench no longer ramps the supply. It starts from a DC operating point with the supply
at its corner value, in ph2 of an integration (attempt "trim cost, attempt 2" and note "trim:
operating point of the testbench"). The same deck serves every corner.

## Run
signoff sim of benches/crossings.toml, trim at ss_bcs_passives, with the new testbench, first
integrator extracted: trim_step 248.55 uV, trim_span 8.026 mV, 1.29e7 device evaluations, operating
point by source stepping.
