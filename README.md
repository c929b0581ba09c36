# turnsense

turnsense is a current-sense front end for the core rails of a server processor. It digitizes the
voltage across a 25 mOhm low-side shunt, at +-50 mV differential full scale, into a 2 MHz
single-bit bitstream that firmware decimates to a 2 kHz band. The modulator is a fully
differential, second-order, switched-capacitor delta-sigma loop on IHP SG13G2 (sg13_lv MOS, rppd,
cap_cmim, 1.08 to 1.32 V, 0 to 105 C). At start-up it trims the input-referred offset of its first
integrator with a 6-bit capacitor array, searched by successive approximation over 16-cycle
ramps of the integrators with the input shorted. The trimmed offset is the headline figure.

```
 shunt - sense -+- vinp -+   sc1 + ota1          sc2 + ota2
                +- vinn -+-> first ------ v1 --> second ------ v2 --> comp -- y --+--> search --> bitstream, ready
                             integrator <-+      integrator <-+      (StrongARM,  |    logic      trim[5:0]
               trim -- sum1 --^           |                   |       SR latch)   |      |
                ^             |  Cd1 <----+-- vref, vss ------+--> Cd2 <--- y ----+      |
  refdiv -- vcmi, vcmi2, trimh, triml                                                     |
  clkgen -- ph1 ph1e ph2 ph2e strobe --> every block     short, int_reset, dac_enable, search, trim <-+
```

## Results

The transistor figures below come from `signoff sim` of each testbench at each corner, one
testbench at one corner at a time, on the circuit of commit 78cb4fc, which later commits did not
change (they changed testbenches, the model and documents). ota1 and sc1 are drawn, and every
testbench that contains them simulates their extracted netlist (capacitance only). Every other
block is simulated from its schematic with junction areas and cparasitic wire loads. The model's
figures come from the model testbench, which feeds the model from block runs on the same
transistors at the same corner (see "The model" below). "transistors" in the source column means
ota1 and sc1 extracted and the other blocks from their schematics. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 105 C). The margin is the least over the
corners at which the row is held.

| Row | Limit | Typical | Slow | Fast | Margin | Source | Testbench, run |
|---|---|---|---|---|---|---|---|
| Offset after calibration (offset_cal) | +-200 uV | 138.8 uV | 133.5 uV | 169.4 uV | 30.6 uV | transistors | loop, 78cb4fc |
| Ones at +20 mV less the ideal loop (ones20) | +-3 | 0 | (0) | (0) | 3 | transistors | loop, 78cb4fc |
| Ones at +40 mV less the ideal loop (ones40) | +-5 | 0 | 0 | 0 | 5 | transistors | loop, 78cb4fc |
| First integrator headroom (int1_headroom) | 150 mV or more | 340.0 mV | 222.8 mV | 350.6 mV | 72.8 mV | transistors | loop, 78cb4fc |
| Second integrator headroom (int2_headroom) | 150 mV or more | 402.2 mV | 290.8 mV | 394.3 mV | 140.8 mV | transistors | loop, 78cb4fc |
| Power (power) | 600 uW or less | pending: needs the logic's power (376 uW analog) | (323 uW analog) | (434 uW analog) | | transistors | loop, 78cb4fc |
| First integrator DC gain (int1_gain) | 60 dB or more | 81.6 dB | 81.0 dB | 78.7 dB | 18.7 dB | transistors | int1_ac, 1b68c50 |
| First integrator phase margin, worse phase (int1_pm) | 55 deg or more | 74.7 deg | 69.8 deg | 67.2 deg | 12.2 deg | transistors | int1_ac, 1b68c50 |
| First integrator settling to 0.1% (int1_settle) | 200 ns or less | 100.2 ns | 97.1 ns | 91.5 ns | 99.8 ns | transistors | int1_step, 1f06954 |
| Second integrator phase margin, worse phase (int2_pm) | 55 deg or more | 72.9 deg | 64.0 deg | 69.7 deg | 9.0 deg | transistors | int2_ac, 1b68c50 |
| Common-mode error after a supply ramp (startup) | 50 mV or less | 7.06 mV | 11.67 mV | 1.89 mV | 38.3 mV | transistors | startup, 1b68c50 |
| Largest trim step (trim_step) | 250 uV or less | 248.76 uV | 248.21 uV | 248.90 uV | 1.10 uV | transistors | trim, 1f06954 |
| Trim span (trim_span) | 8 mV or more | 8.014 mV | 8.007 mV | 8.026 mV | 7 uV | transistors | trim, 1f06954 |
| Calibration yield (cal_yield) | 0.975 or more | | 1.000 (40 of 40) | | 0.025 | model | model, 1f06954 |
| SNDR (sndr) | 68 dB or more | 69.75 dB | 70.28 dB | 68.43 dB | 0.43 dB | model | model, 1f06954 |
| SNDR, stretch (sndr_stretch) | 74 dB or more | 69.75 dB | 70.28 dB | 68.43 dB | unmet, gates nothing | model | model, 1f06954 |
| Model against transistors (agreement) | +-3 | 0 | +1 | 0 | 2 | model and transistors | loop, 1f06954 |

Figures in parentheses belong to corners at which the specification does not hold the row. The
loop testbench found code 32 at every corner. The SNDR's noise part, flicker included, is an
estimate from .noise, and so is the noise in the calibration yield.

The loop testbench runs the block runs and the model at its own corner after the transistors, and
the model, from the same reset and on the same input sequence, finds code 32 at every corner, as
the transistors do. One code moves the +20 mV count by only a sixth of a one, so the project's own
rows also hold the model's calibrated offset at the transistors' code and v2 at each search
decision. The decisions miss at typical and fast, because the second integrator's reset leaves
part of v2 (about 4.5% at fast), which the model does not carry yet (note "model: the second
integrator's reset keeps part of v2"). It moves the last decision at fast by about 30 uV.

The project's own rows hold what the specification's rows rest on:

| Row | Limit | Typical | Slow | Fast | Testbench, run |
|---|---|---|---|---|---|
| Model's offset at the transistors' code less theirs (agreement_offset) | 30 uV or less | 1.6 uV | 2.5 uV | 0.4 uV | loop, 1f06954 |
| v2 at the six decisions, model less transistors (agreement_decisions) | 30 uV or less | 42.7 uV, unmet | 13.6 uV | 195 uV, unmet | loop, 1f06954 |
| Block runs' largest trim step less the trim testbench's (trim_model_spread) | 0.3 uV or less | 0.16 uV | 0.81 uV, unmet | 0.05 uV | trim, 1f06954 |
| Device evaluations of a model sample (model_cost) | 8e6 or less | 7.38e6 | 7.30e6 | 7.13e6 | model, 1f06954 |
| Device evaluations of the loop's own block runs (loop_block_run_cost) | 8e6 or less | 7.38e6 | 7.30e6 | 7.13e6 | loop, 1f06954 |

The calibrated offset is met at every corner since the integrators' reset was retimed to whole
cycles (design review rows E3 and E8). The residue sits 9 to 44 uV beyond half a step (about
125 uV) at every corner, all of the same sign, so the margin is smallest at fast. Since Ci1 stores
OTA1's offset through the reset (row E9), v1 100 ns after each of the eight releases lies between
-0.82 and +0.14 mV over the three corners. v1 still falls through the rest of that ph1, and the
second integrator samples it at the end (-0.63 mV at 240 ns after the first release at typical),
which is why the block runs read it 200 ns in. The negative part, largest at fast, comes from
unequal wiring capacitance between Cs1's bottom plates and the two summing nodes in the drawn sc1
(note "Drawn first integrator: bottom-plate coupling into v1(0)"). A mirrored layout that removes
it moved the trim step over its limit and was not taken.

The trim rows have the smallest margins, 1.1 uV on the step at fast and 7 uV on the span at slow.
The trim testbench measures on cycles that have settled after its start, where the earlier one
read the step up to 1 uV high. The trim unit is 4.4 um, because the kit's MIM edge term, which does
not follow the cap corner, spread the step of the 2.2 um unit by 0.8% between slow and fast
(design review row E7). The trim testbench also runs the block runs of its corner, whose largest
step the model uses. They agree within 0.16 uV at typical and 0.05 uV at fast, but at slow the
carry from code 15 to 16 reads 0.81 uV higher in the block runs, which three recorded attempts did
not bring within 0.3 uV (attempts "Trim step of the block runs against the trim testbench", 1 to
3). The 2.6 uV gap at fast before this change came from the summing nodes' common mode, which had
not settled from the block runs' operating point (note "model: the block runs read the LSB weight
high at fast").

The calibration budget's sigmas come from the model testbench's block runs with 40 fixed-seed
mismatch samples at slow (signoff sim of the model testbench on 1f06954). Every sample reaches its
operating point and runs to its end. The sigmas are sample sigmas, as signoff computes them.

| Block run (40 samples at slow) | Budget (sigma) | Mean | Sigma | Range |
|---|---|---|---|---|
| OTA1 input offset (ota1_offset_sigma) | 0.25 mV | 0.026 mV | 0.192 mV | -0.349 to 0.386 mV |
| v1 at a reset release (v1_release_sigma) | 0.22 mV | -0.298 mV | 0.021 mV | -0.348 to -0.259 mV |
| Second integrator offset (int2_offset_sigma) | 0.3 mV | -0.054 mV | 0.226 mV | -0.581 to 0.424 mV |
| Comparator offset (comp_offset_sigma) | 1.5 mV | -0.032 mV | 0.923 mV | -1.62 to 2.09 mV |
| First integrator offset, raw, before trim | | -30.9 uV | 319 uV | -644 to 602 uV |
| Calibrated offset (model, cal_offset_uv) | +-200 uV | 13.7 uV | 86.0 uV | -136 to 184 uV |
| Code found (model) | | 31.7 | 1.4 | 29 to 34 |
| Largest trim step | | 250.1 uV | 1.19 uV | 248.4 to 252.5 uV |
| Trim extremes | | +-7.804 mV | 0.004 mV | 7.796 to 7.814 mV |
| Half step | | -123.8 uV | 0.63 uV | -125.0 to -122.4 uV |
| SNDR (model, each sample's own noise seed) | | 71.6 dB | 0.91 dB | 69.0 to 73.1 dB |

Before Ci1 stored the offset, v1 at a release followed OTA1's offset and its sigma was 0.50 mV,
more than twice the budget (attempts "v1 at a reset release", 1 to 3). Under mismatch the largest
trim step exceeds 250 uV in 18 of the 40 samples, so the step limit holds for the nominal array
only. Every one of the 40 samples still calibrates to within 200 uV in the model, because the
search rounds to the nearest level and the largest step is 2.5 uV over at worst.

The plots below come from `make run` (`signoff sim` of the loop testbench at typical) of commit
a547111, on an earlier circuit, and are drawn by doc/plots/make_plots.py (`make plots`).

![Start-up calibration: v1 and the trim code](doc/plots/calibration.png)

![The loop at +20 mV and +40 mV: v1, v2 and the ones density](doc/plots/loop.png)

The worse phase is ph1 for both integrators at every corner. The trim step is the largest of the
carry steps computed from all six measured bit weights, measured on settled cycles; codes 63 and
0, measured directly, check the sum of the weights.

sc1 parks its DAC plates (dp and dn) on vss between the phases, as sc2 did before its change (design
review row E5). The int1_step testbench prints their lowest voltage as dac_plate_min_mv: -189.5,
-171.8 and -212.2 mV at typical, slow and fast (signoff sim of the int1_step testbench on 1f06954,
first integrator extracted), and -235.1 mV at the worst crossing (ff MOS, wcs passives, signoff sim
of benches/crossings.toml on the circuit of 78cb4fc). Both plates reach it once, early in the first
ph1 after the reset opens, and in every other cycle they stay within 21 mV of vss (by-hand runs of
the same deck), so no junction on them comes near conducting (about -0.3 V).

### The model

The model (turnsense/model.py) is the double-integration loop of "How it works", run one clock
cycle at a time in differential volts, with every parameter taken from the block runs of the same
corner and sample in the same CI run. Each integrator leaks by its gain times its switched
capacitance over its DC gain, so p1 = 1 - a1 (switched1/cs1) / A1. The first integrator's step
settles with the closed loop's time constant and slews at the rate read from the DAC step. The
trim levels come from the six measured weights and the half-step cell, and the offsets of both
integrators and the comparator, v1 after a reset and both DAC levels enter as measured. The noise
added to the first integrator's input each cycle is kT/C of all the capacitors switched onto its
summing node (4 k T switched1 / cs1^2), OTA1's thermal floor sampled in the noise bandwidth
1/(4 tau), and OTA1's flicker as a slowly varying offset with the density that .noise gives, both
referred by switched1/cs1. The start-up is the logic's own: 33 cycles of settle, six 18-cycle
search steps, the verify ramp and the release reset.

| Block-run figure (nominal) | Typical | Slow | Fast |
|---|---|---|---|
| OTA1 DC gain, OTA2 DC gain | 81.6, 84.5 dB | 81.0, 84.2 dB | 78.6, 80.8 dB |
| Cs1 and the capacitance switched onto a summing node, a side | 4.03, 5.61 pF | 4.43, 6.13 pF | 3.64, 5.10 pF |
| OTA1 noise, white and at 1 Hz | 7.12, 1287 nV/sqrt(Hz) | 6.57, 1262 nV/sqrt(Hz) | 8.85, 1416 nV/sqrt(Hz) |
| Time constant and slew rate of v1 in ph2 | 14.3 ns, 15.7 V/us | 15.4 ns, 22.2 V/us | 12.6 ns, 12.2 V/us |
| v1 after a reset (200 ns into ph1) | -0.544 mV | -0.296 mV | -1.038 mV |
| Gap after ph2 and the reset's lead on ph1 | 7.19, 6.84 ns | 8.69, 8.15 ns | 7.76, 7.46 ns |
| Code and calibrated offset (model) | 32, 127.6 uV | 32, 124.5 uV | 32, 153.6 uV |
| SNDR (model) | 69.75 dB | 70.28 dB | 68.43 dB |

From these parameters the noise in the 2 kHz band adds up to 5.3, 5.0 and 6.2 uV at typical, slow
and fast (kT/C 3.4, 3.1 and 4.0 uV, OTA1 thermal 1.9, 1.6 and 2.5 uV, OTA1 flicker from 30.5 Hz
3.7, 3.6 and 4.1 uV), which would give 70.4, 71.0 and 69.1 dB. The simulated record comes out
0.6 to 0.7 dB lower. The SNDR figure is one record of 65,536 decisions after 4096 cycles of the
tone, a -6 dBFS tone at bin 33 (1007 Hz), and a Blackman-Harris window. The noise and distortion
are summed over the band from bin 5 (152 Hz) up, outside the tone's main lobe, and scaled by the
band's bins over those counted, so white noise comes out right. Over the 40 samples at slow, each
with its own noise seed, the SNDR spreads by 0.9 dB (sigma), which is the scatter of a single
record. At fast the figure therefore has about 0.4 dB of margin with one seed, and a different
seed could miss the row. Flicker below the record's first bin is not in the figure. The
stretch row needs a chopped first integrator or Cs1 near 10 pF.

The model's SNDR estimator also runs on a recorded bitstream, one decision a line at 2 MHz:

    python3 -m turnsense.sndr FILE

### Longer runs

Two runs too long for CI are make targets, and their results are recorded here, failures too.

`make calibration-samples` calibrates three fixed-seed mismatch samples at slow on transistors
(power-up, search and verify ramp, logic co-simulated), and each sample's own block runs feed the
model's search without noise. The calibration deck puts the mismatch-bearing blocks first and in
the block runs' order, so both hold the same draws (checked at seed 1: every device's threshold
shift and size alike). Run on 2ff0fbe's testbenches, first integrator extracted:

| Run | Code, transistors | Offset, transistors | Code, model | Offset, model |
|---|---|---|---|---|
| nominal | 32 | 133.5 uV | 32 | 136.0 uV |
| sample 1 | 33 | -10.9 uV | 33 | -7.6 uV |
| sample 2 | 33 | -69.3 uV | 33 | -64.5 uV |
| sample 3 | 33 | 134.0 uV | 33 | 137.2 uV |

The model's offsets are the rerun of its block runs on the current block runs (1 kOhm behind the
phases), on the four recorded waveforms. The model found every sample's code and every trial code
of its search. Referred to the input, v2 at each decision differs by at most 22 uV. Some decisions
were close: sample 3's last lay 25 uV from flipping on transistors and 3 uV in the model. Each
deck run costs 2.2e8 device evaluations (464 MOS), about 21 CPU-minutes.

`make dead-zones` sweeps the model's DC input in 2 uV steps over +-300 uV about zero and about a
quarter and a third of the DAC level in both signs, 300,000 cycles an input, at each corner. No
input range holds the ones density flat (within a count while the ideal loop moves by two) at any
corner: with OTA1 and OTA2 at 78.6 to 84.5 dB, over OSR^(5/4) (about 67 dB), any dead zone is
narrower than the 2 uV step. At zero input the density sits 703, 683 and 847 ppm above a half at typical,
slow and fast, which is the calibrated offset (140, 136 and 169 uV), not a dead zone.

### Crossings

Each block's short testbenches were run once at the crossings of the specification's ranges
(signoff sim of benches/crossings.toml, first integrator extracted, outside CI): int1_ac, int2_ac,
int1_step and startup on commit 5015f2e, and trim on 1b68c50, before its controls gained their
1 kOhm source resistance, all with the circuit of 78cb4fc. Every row is met at every crossing.

| Row | ff, 1.08 V, 105 C | ss, 1.08 V, 105 C | ff, 1.08 V, 0 C | ss MOS, bcs passives | ff MOS, wcs passives |
|---|---|---|---|---|---|
| int1_gain | 76.7 dB | 78.3 dB | 80.6 dB | 81.0 dB | 78.7 dB |
| int1_pm | 66.1 deg | 70.5 deg | 72.5 deg | 61.8 deg | 75.2 deg |
| int2_pm | 68.4 deg | 67.9 deg | 72.3 deg | 58.9 deg | 75.3 deg |
| int1_settle | 93.8 ns | 124.9 ns | 86.1 ns | 64.8 ns | 125.1 ns |
| startup | 2.3 mV | 9.5 mV | 4.6 mV | 11.8 mV | 2.0 mV |
| trim_step | 248.93 uV | 248.22 uV | 248.92 uV | 248.84 uV | 248.40 uV |
| trim_span | 8.026 mV | 8.004 mV | 8.026 mV | 8.026 mV | 8.007 mV |

With the earlier trim testbench the step missed at both ff crossings at 1.08 V (250.08 and
250.47 uV), because it read cycles that had not settled, and with ss MOS and bcs passives it
stopped with a time step too small in its supply ramp (note "trim: time step too small in the
supply ramp at ss MOS and bcs passives"). The testbench now starts from an operating point and
measures settled cycles.

## Layout

The first integrator is drawn. ota1 and sc1 come from layout/int1.tcl, a Magic script that places
the kit's generated devices in rows and wires them by hand-set rules: every source and drain
leaves upward on Metal2 and every gate, bulk ring and MIM bottom plate downward, each to its net's
own Metal3 track in the channel between rows, and the tracks of a net meet at its Metal4 spine,
which stands amid the net's stubs. The input pair is 20 units of 7 fingers in ABBA order between dummies, and the loads M3
and M4 are two units each in a common-centroid row with dummies. The CMFB capacitors sit on
either side of the compensation capacitors, one set at each output. Cs1, Ci1 and Cd1 of both sides
share one array of 38 unit MIMs (14.85 um) in common centroid, with 32 dummies around and inside
it. `make layout` writes build/layout/ota1.gds and sc1.gds, and the netlists that the testbenches
simulate, which are Magic's extraction (capacitance only) with each transistor's fingers merged
again. `make layout-png` draws the picture below.

![ota1 (left) and sc1 (right)](doc/layout_int1.png)

`signoff run signoff/int1.toml` passes: both cells are clean in the kit's DRC deck and match their
schematics in LVS. ota1 covers 59,869 um2 and sc1 70,856 um2, and their wiring adds 2.27 pF and
1.94 pF, counted over all nets (signoff run of signoff/int1.toml on 78cb4fc). The same run gives the phase margin of the extracted first
integrator alone, with kit MIMs for the trim array and the second integrator's sampling caps:

| Row | Limit | Typical | Slow | Fast | Testbench |
|---|---|---|---|---|---|
| Drawn first integrator phase margin, worse phase (int1_pm_drawn) | 55 deg or more | 73.3 deg | 65.6 deg | 67.0 deg | int1_alone |

In the whole modulator's int1_ac testbench at typical (signoff sim), the worse phase margin is 74.6
deg with ota1 and sc1 extracted and 78.3 deg with their schematics, which no longer hold wire
loads. The wiring puts 0.19 pF on each first-stage output (o1n, o1p) and 0.21 pF on each OTA
input, where the schematics had estimated 10 fF and 30 fF. The first layout, with every spine right
of the rows, had 0.32 pF and 0.23 pF there and gave 68.6 deg.

## CPU time

Every testbench prints ngspice's own counts (`rusage all`) and the MOS count of its netlist, and
their product as device_evaluations. From the signoff sim runs of the results above:

| Testbench | Newton iterations | Accepted, rejected points | MOS | Device evaluations | Budget |
|---|---|---|---|---|---|
| loop, typical | 1377928 | 262380, 102796 | 464 | 6.39e8 | 1.5e8, unmet |
| loop, slow | 1385958 | 262004, 108403 | 464 | 6.43e8 | 1.5e8, unmet |
| loop, fast | 1389356 | 259506, 103204 | 464 | 6.45e8 | 1.5e8, unmet |
| int1_step | 28155 to 29796 | 6804, 1942 at typical | 428 | 1.21e7 to 1.28e7 | 1.5e7 |
| trim (its deck) | 32115 to 33218 | 4915, 1769 at typical | 412 | 1.32e7 to 1.37e7 | 1.5e7 |
| startup | 121521 to 127329 | 22845, 8919 at typical | 432 | 5.25e7 to 5.50e7 | 1.5e7, unmet |
| int1_ac, int2_ac | 1998 to 2902 | | 296 | 5.9e5 to 8.6e5 | 1.5e7 |
| block runs of a sample: transient | 18875 to 20643 (40 samples at slow) | 5293, 629 at typical | 328 | | |
| block runs of a sample: small-signal runs | 1835 to 1989 at the corners | | 328 | | |
| block runs of a sample: clock generator | 2684 to 2814 at the corners | 511, 158 at typical | 84 | | |
| block runs of a sample, all three (model) | | | | 7.13e6 to 7.38e6 at the corners, 7.01e6 to 7.77e6 over 40 samples at slow | 8e6 |

The loop testbench takes about 65 minutes a corner, one thread each. Where its time points fall,
and the three attempts to cut them, are recorded in doc/attempts/ (loop-cost-1 to loop-cost-3):
the clock generator's transitions set most points, and every looser tolerance stopped the
co-simulation at some corner. int1_step now starts with the clock held and its charges set by
holds, and the trim testbench from a DC operating point with 10 mS holds, which ngspice reaches by
source stepping at every corner and crossing. A post check fails a trim run whose log shows
ngspice's transient fallback. The startup testbench must ramp the supply and wait the 32 cycles of
the common-mode loops, which costs about 2770 Newton iterations a cycle against the 1080 that its
budget allows, and every cheaper tolerance or method stopped or misread at some corner
(cpu-short-2 to cpu-short-4). The loop and startup budgets stay unmet and listed in
signoff/pending. Rows of the configuration hold the budgets that are met: int1_ac, int2_ac,
int1_step and trim at 1.5e7, and a model testbench sample and the loop testbench's own block runs
at 8e6. The loop and trim testbenches each run the block runs of their corner once more after
their deck, which adds about a minute a corner.

The block runs of a sample are three ngspice sessions. The small-signal session finds the DC
gains, OTA1's noise, the sampling capacitance and the load on each phase at the operating point.
The clock generator alone, loaded with those capacitances, gives the phases' edges at the corner.
The transient then runs 16 cycles at reltol=5e-4, as the trim testbench does, which moved the trim
weights by at most 0.2 uV and v1 at the release by 6 uV against 1e-4 at two thirds of the cost.
The step response is read at forced time points of the DAC step that every sample takes anyway,
so the mismatch samples keep it at no cost.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V core supply and ground |
| vinp, vinn | input | shunt voltage, +-50 mV differential, common mode -25 to +25 mV |
| vref | input | 0.6 V reference; DAC levels, output common mode and the divider |
| ibias | input | 10 uA bias current into the pin |
| clk | input | 2 MHz clock, high half samples |
| rst_n | input | asynchronous reset, active low; calibration starts when it rises |
| cal_start | input | a rising edge repeats the calibration |
| bitstream | output | one decision per clock cycle, a one meaning a positive residue |
| ready | output | high once the loop is released after calibration |
| trim[5:0] | output | the trim code found, for firmware to read |

## How it works

The loop is the double-integration modulator with delaying integrators, u1[n+1] = u1[n] + x[n] - y[n]
and u2[n+1] = u2[n] + u1[n] - 2 y[n], with y = sign(u2). Both integrators sample in ph1 and
integrate in ph2. The first integrator has Cs1 = 4 pF, Ci1 = 2 pF (a1 = 2) and a DAC cap
Cd1 = Cs1/12 that moves between vref and vss, so the DAC level is 100 mV and the full scale is half
of it. The second has a2 = 1/2 and Cd2 = Cs2/3. The comparator decides early in ph1 on v2, and the
DAC caps sit on one rail in ph1 and on the other in ph2 as y selects.

At reset the search logic shorts the input plates, holds the DAC still and resets both
integrators. In the first integrator a reset takes Ci1 out of the loop in ph1 and charges it to
vcmi - vref, while Cs1 is charged to the same. In ph2 Cs1 goes between output and summing node as
a level shifter, so the OTA settles in unity gain at its own offset, and Ci1 joins the summing node
but keeps its output plate on vref. Ci1 thus stores the offset, and when the reset ends and its
output plate joins the output, the first integration starts from zero rather than from the
offset. The second integrator's reset is the simpler one, with both caps between output and
summing node in ph2. The summing nodes stay at vcmi (0.3 V), where the PMOS input pair works at
1.08 V, slow, 0 C. After 32 cycles for the common-mode feedback, each of the six trim bits
is tried, MSB first: one reset cycle, 16 integrations, and the comparator's decision on v2 in the
cycle after. Over N cycles v2 holds a1 a2 Vos N(N-1)/2, so the comparator's own offset is divided by
120. While the search runs, a half-step cell shifts the trim levels by half a step, so the search
rounds. A verify ramp with the final code follows, and the loop is released with one more reset.
The whole sequence takes 159 cycles (80 us).

The trim array has binary-weighted cmim caps of a 29.7 fF unit (4.4 um square) on each summing
node, switched like Cs1, whose plates move between trimh and triml (8.41 mV apart, from an rppd
divider on vref) in opposite senses on the two sides. The unit is that large because the kit's MIM
edge term does not follow the cap corner, and on a small unit it moved the step by 0.8% between
the corners. The levels are (2 code - 63) step / 2 with a step of about
249 uV, so the search reaches offsets of +-7.84 mV and brings them within 200 uV.

The logic's outputs reach the analog through kit buffers. The logic is clocked by ph1 from the
clock generator, so its outputs change early in ph1 and never while a top plate is on a summing
node. int_reset is the exception. A kit flip-flop in the modulator, clocked by ph2b, retimes it to
the non-overlap before ph1, so every reset covers a whole ph1 and ph2, and the logic raises it a
cycle ahead to make up for the flop. Taken straight from the logic, the reset ended 20 ns into
ph1, and that short reset ph1 left v1 about 4 mV from zero at each release, which the search took
for offset.

## Running

A fresh machine needs ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, Magic and
KLayout (with its Python module), the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`.
signoff is a tool this project needs: it runs every testbench at each corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending).

The main job, the calibrated modulator on transistors at typical, printing the offset, the code
and the ones counts, and the model run on the same inputs beside them:

    make run

The tests, pytest on the product code and then `signoff run` on each configuration in signoff/:

    make test

Each testbench can be run alone while designing, for example
`signoff sim signoff/turnsense.toml trim --corner slow`.

The longer runs outside CI, recorded under "Longer runs" above:

    make calibration-samples
    make dead-zones

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota1, sc1, ota2, sc2, trim, refdiv, comp, clkgen |
| spice/ | the levels above: int1, int2, modulator, the top cell turnsense, and the co-simulated logic |
| rtl/ | the search logic in SystemVerilog |
| benches/ | ngspice testbenches and the bench models of clock, bias, reference and shunt |
| layout/ | the Magic script of the first integrator's layout and its GDS, netlist and picture steps |
| turnsense/ | Python product code: the model, the ideal loop, the ones counter, the SNDR estimator, the block runs and the commands of the loop, trim and model testbenches |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configurations (the modulator and the drawn first integrator), the locked limits and the pending list |
| doc/ | the design review table, design notes, and the datasheet plots with the script that draws them (`make plots`) |
