# trim: operating point of the testbench

## Symptom
The first start of the trim testbench from a DC operating point used the holds of the model
testbench's block runs at 10 mS: summing nodes about their tap, Cs1's input plates on their input,
and each CMFB node pushed by the error of its outputs' common mode from vref. At typical the
operating point came from source stepping, and at slow every stepping failed and ngspice fell back
on a transient operating point. At slow v1 then stayed near zero for eight cycles and the run read
a largest step of 3351 uV (by-hand decks at reltol=1e-3, schematic, first integrator extracted).

## Cause
The CMFB hold has a second solution. Both operating points sat there: the CMFB nodes of both OTAs
at 2.0 to 2.2 V, above the supply, vbp of OTA1 at 1.94 V at slow, both first stages without
current and the outputs at 0.65 to 0.69 V. Once the OTA carries no current, the hold pushes the CMFB
node up without bound, and the forward-biased junctions of the CMFB switches on that node pull vbp
up with it, which keeps the OTA off. The note "int1_step: operating point" met the same state at
fast and guessed this leak.

Two more things kept Newton from converging at slow. The comparator's SR latch sat at its balance
point (y and yb both at 0.61 V at typical), and without the comparator dynamic gmin stepping
converged. The nodes behind open switches have no DC path.

## Fix
- The CMFB hold now sets the node as far from the OTA's vbp as the outputs' common mode lies from
  vref. The switched-capacitor CMFB leaves the node there in steady state, and the hold keeps it
  near vbp, so it can't climb above the supply. The operating point now lands with the outputs
  within 4 mV of vref at typical, slow and fast.
- A hold pulls y low, and one holds the retiming flop's slave at no reset.
- `rshunt=1e12` gives every node a path to ground for the operating point.
- Direct Newton and gmin stepping still fail at every corner, and each failure cost about 2800
  iterations, so `noopiter gminsteps=0` sends the operating point straight to source stepping
  (170 to 400 iterations). At slow with reltol=1e-4, source stepping needed `itl2=200`.
- The bench's post step (turnsense.operating_point) voids a run whose log shows ngspice's
  transient fallback, so a failed operating point can't pass unnoticed.

## Runs
By-hand operating-point decks taken from the testbench's run folders, and `signoff sim
signoff/turnsense.toml trim` at typical, slow and fast and of benches/crossings.toml at
ss_bcs_passives, schematic, first integrator extracted. Every one of these reached its operating
point by source stepping.
