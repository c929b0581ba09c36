# int1_step: operating point

## Symptom
A DC operating point of the int1_step testbench, taken in ph2 of a reset with the CMFB nodes held
at 1 A per volt, fails at typical and slow and lands on a dead state at fast. At typical and slow,
dynamic gmin, gmin and source stepping all fail and the transient operating point either stops
with a time step too small or does not end. At fast it converges with no current in the OTAs.

## Runs
By-hand .op decks built from the testbench's own run folders, first integrator extracted, one
ngspice each:

| Deck, typical unless named | Result |
|---|---|
| no holds | failed, 39278 iterations |
| holds on the summing nodes, the cm nodes and the flop's slave node | failed |
| the same, plus the trim array's floating plates ra and rb | failed |
| the same holds, every internal node of the retiming flop held | failed |
| holds for ph2 of an integration instead of a reset, as in the block runs | failed |
| holds, comparator removed | failed |
| holds, retiming flop replaced by a buffer | converged by dynamic gmin, 1023 iterations |
| holds, rshunt=1e12 | converged by dynamic gmin, 830 iterations |
| holds, rshunt=1e12, slow | failed, transient operating point did not end |
| holds, rshunt=1e12, fast | converged to cm nodes at 8.95 V, outputs at vdd, OTA1's vbp at 2.08 V |
| the same with nodesets of vdd - 0.45 V on the cm and vbp nodes, fast and slow | unchanged |
| holds, CMFB holds at 1 uA per volt, rshunt=1e12, fast | converged by dynamic gmin, outputs at vref |
| the same, slow | converged by source stepping as .op, but failed in the testbench's transient, which fell back on a transient operating point |

## Cause
Not found. With the flop's nodes held the flop itself cannot be bistable, so the replacement by a
buffer only moved Newton onto another path, as the note "model: samples lost to the operating
point" found for mismatch samples. At fast the cm holds, which push current without bound until
the outputs reach vref, leave a second solution: the OTAs carry no current, nothing can bring the
outputs down, and cm runs to 9 V. vbp above the supply probably comes from the CMFB switches
leaking from that cm, which was not checked.

## Fix
The CMFB holds push only 1 uA per volt, and the deck sets rshunt=1e12. Typical and fast then reach
a sound operating point. Slow still fails every stepping and reaches its operating point through
ngspice's transient fallback, whose figures agree with the old testbench (attempt "int1_step cost,
attempt 1"), so the cause at slow stays open.

## Outcome
After the trim array's change the operating point at slow failed outright, so the change to the
testbench was withdrawn (attempt "int1_step cost, attempt 1").

The testbench now avoids the operating point altogether. It starts with uic, ramps the supply
while the clock is held, and sets the floating charges with strong holds in a transient (note
"int1_step: start-up holds that rang").
