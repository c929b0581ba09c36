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
testbench at one corner at a time, on the circuit of commit 3ba8952, which later commits did not
change (they changed the block runs' tolerance and documents). ota1 and sc1 are drawn, and every
testbench that contains them simulates their extracted netlist (capacitance only). Every other
block is simulated from its schematic with junction areas and cparasitic wire loads. The model's
figures come from the model testbench, which feeds the model from block runs on the same
transistors at the same corner (see "The model" below). "transistors" in the source column means
ota1 and sc1 extracted and the other blocks from their schematics. The corners are typical (tt, 1.2 V, 27 C),
slow (ss, wcs, 1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 105 C). The margin is the least over the
corners at which the row is held.

| Row | Limit | Typical | Slow | Fast | Margin | Source | Testbench, run |
|---|---|---|---|---|---|---|---|
| Offset after calibration (offset_cal) | +-200 uV | 139.7 uV | 134.3 uV | 169.9 uV | 30.1 uV | transistors | loop, 3ba8952 |
| Ones at +20 mV less the ideal loop (ones20) | +-3 | 0 | (0) | (0) | 3 | transistors | loop, 3ba8952 |
| Ones at +40 mV less the ideal loop (ones40) | +-5 | 0 | 0 | 0 | 5 | transistors | loop, 3ba8952 |
| First integrator headroom (int1_headroom) | 150 mV or more | 348.0 mV | 223.6 mV | 341.1 mV | 73.6 mV | transistors | loop, 3ba8952 |
| Second integrator headroom (int2_headroom) | 150 mV or more | 412.4 mV | 288.1 mV | 388.5 mV | 138.1 mV | transistors | loop, 3ba8952 |
| Power (power) | 600 uW or less | pending: needs the logic's power (376 uW analog) | (323 uW analog) | (434 uW analog) | | transistors | loop, 3ba8952 |
| First integrator DC gain (int1_gain) | 60 dB or more | 81.6 dB | 81.0 dB | 78.7 dB | 18.7 dB | transistors | int1_ac, 3ba8952 |
| First integrator phase margin, worst of ph1, ph2 and the reset's ph2 (int1_pm) | 55 deg or more | 78.4 deg | 71.6 deg | 70.5 deg | 15.5 deg | transistors | int1_ac, 3ba8952 |
| First integrator settling to 0.1% (int1_settle) | 200 ns or less | 131.6 ns | 134.1 ns | 126.4 ns | 65.9 ns | transistors | int1_step, 3ba8952 |
| Second integrator phase margin, worse of ph1 and ph2 (int2_pm) | 55 deg or more | 72.9 deg | 64.0 deg | 69.7 deg | 9.0 deg | transistors | int2_ac, 3ba8952 |
| Common-mode error after a supply ramp (startup) | 50 mV or less | 7.06 mV | 11.66 mV | 1.88 mV | 38.3 mV | transistors | startup, 3ba8952 |
| Largest trim step (trim_step) | 250 uV or less | 248.72 uV | 248.41 uV | 248.72 uV | 1.28 uV | transistors | trim, 4d1eb4f |
| Trim span (trim_span) | 8 mV or more | 8.015 mV | 8.008 mV | 8.027 mV | 7.9 uV | transistors | trim, 4d1eb4f |
| Calibration yield (cal_yield) | 0.975 or more | | 1.000 (40 of 40) | | 0.025 | model | model, 4d1eb4f |
| SNDR (sndr) | 68 dB or more | 69.85 dB | 70.40 dB | 68.60 dB | 0.60 dB | model | model, 4d1eb4f |
| SNDR, stretch (sndr_stretch) | 74 dB or more | 69.85 dB | 70.40 dB | 68.60 dB | unmet, gates nothing | model | model, 4d1eb4f |
| Model against transistors (agreement) | +-3 | 0 | +1 | 0 | 2 | model and transistors | loop, 3ba8952 |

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
| Model's offset at the transistors' code less theirs (agreement_offset) | 30 uV or less | 1.6 uV | 2.7 uV | 0.04 uV | loop, 3ba8952 |
| v2 at the six decisions, model less transistors (agreement_decisions) | 30 uV or less | 41.4 uV, unmet | 14.0 uV | 194.6 uV, unmet | loop, 3ba8952 |
| Block runs' largest trim step less the trim testbench's (trim_model_spread) | 0.3 uV or less | 0.15 uV | 0.01 uV | 0.45 uV, unmet | trim, 4d1eb4f |
| Device evaluations of a model sample (model_cost) | 8e6 or less | 7.46e6 | 7.35e6 | 7.20e6 | model, 4d1eb4f |
| Device evaluations of the loop's own block runs (loop_block_run_cost) | 8e6 or less | 7.49e6 | 7.36e6 | 7.23e6 | loop, 3ba8952 |

The calibrated offset is met at every corner since the integrators' reset was retimed to whole
cycles (design review rows E3 and E8). The residue sits 10 to 46 uV beyond half a step (about
124 uV) at every corner, all of the same sign, so the margin is smallest at fast. Since Ci1 stores
OTA1's offset through the reset (row E9), v1 100 ns after each of the eight releases lies between
-0.80 and +0.15 mV over the three corners. v1 still falls through the rest of that ph1, and the
second integrator samples it at the end (-0.63 mV at 240 ns after the first release at typical),
which is why the block runs read it 200 ns in. The negative part, largest at fast, comes from
unequal wiring capacitance between Cs1's bottom plates and the two summing nodes in the drawn sc1
(note "Drawn first integrator: bottom-plate coupling into v1(0)"). A mirrored layout that removes
it moved the trim step over its limit and was not taken.

The trim rows have the smallest margins, 1.3 uV on the step at typical and fast and 7.9 uV on the
span at slow. The trim testbench measures on cycles that have settled after its start, where the
earlier one read the step up to 1 uV high. The trim unit is 4.4 um, because the kit's MIM edge term,
which does not follow the cap corner, spread the step of the 2.2 um unit by 0.8% between slow and
fast (design review row E7). The trim testbench also runs the block runs of its corner, whose
largest step the model uses. They agree within 0.15 uV at typical and 0.01 uV at slow, but at fast
the block runs read the carry from code 3 to 4 at 249.16 uV against the testbench's largest step of
248.72 uV (the carry from 7 to 8), 0.45 uV apart. Three recorded attempts did not bring the gap
within 0.3 uV at every corner (attempts "Trim step of the block runs against the trim testbench", 1
to 3), and what is left is of the size of both testbenches' numerical error at reltol=5e-4. An
earlier 2.6 uV gap at fast came from the summing nodes' common mode, which had not settled from the
block runs' operating point (note "model: the block runs read the LSB weight high at fast").

The calibration budget's sigmas come from the model testbench's block runs with 40 fixed-seed
mismatch samples at slow (signoff sim of the model testbench on 4d1eb4f). Every sample reaches its
operating point and runs to its end. The sigmas are sample sigmas, as signoff computes them.

| Block run (40 samples at slow) | Budget (sigma) | Mean | Sigma | Range |
|---|---|---|---|---|
| OTA1 input offset (ota1_offset_sigma) | 0.25 mV | 0.044 mV | 0.187 mV | -0.436 to 0.346 mV |
| v1 at a reset release (v1_release_sigma) | 0.22 mV | -0.297 mV | 0.017 mV | -0.343 to -0.263 mV |
| Second integrator offset (int2_offset_sigma) | 0.3 mV | -0.057 mV | 0.225 mV | -0.583 to 0.409 mV |
| Comparator offset (comp_offset_sigma) | 1.5 mV | -0.043 mV | 0.900 mV | -1.62 to 2.09 mV |
| First integrator offset, raw, before trim | | -56.1 uV | 295 uV | -551 to 717 uV |
| Calibrated offset (model, cal_offset_uv) | +-200 uV | 31.6 uV | 71.2 uV | -122 to 138 uV |
| Code found (model) | | 31.9 | 1.2 | 29 to 34 |
| Largest trim step | | 249.9 uV | 1.13 uV | 248.2 to 252.2 uV |
| Trim extremes | | +-7.807 mV | 0.004 mV | 7.799 to 7.817 mV |
| Half step | | -124.0 uV | 0.39 uV | -124.7 to -123.2 uV |
| SNDR (model, each sample's own noise seed) | | 71.7 dB | 0.91 dB | 69.1 to 73.2 dB |

Before Ci1 stored the offset, v1 at a release followed OTA1's offset and its sigma was 0.50 mV,
more than twice the budget (attempts "v1 at a reset release", 1 to 3). Under mismatch the largest
trim step exceeds 250 uV in 16 of the 40 samples, so the step limit holds for the nominal array
only. Every one of the 40 samples still calibrates to within 200 uV in the model, because the
search rounds to the nearest level and the largest step is 2.2 uV over at worst.

The plots below come from `signoff sim` of the loop testbench at typical on 3ba8952, the record
that `make run` leaves, and are drawn by doc/plots/make_plots.py (`make plots`). In each reset's
ph1 OTA1 has no feedback and v1 runs to the rails, and the reset's ph2 brings it back, which makes
the spikes in the first plot.

![Start-up calibration: v1 and the trim code](doc/plots/calibration.png)

![The loop at +20 mV and +40 mV: v1, v2 and the ones density](doc/plots/loop.png)

The reset's ph2 is the worst of the first integrator's three configurations at every corner and
crossing, because Cs1 closes OTA1 in unity gain there (note "ota1: phase margin in the reset's
integrating phase"). int2_pm covers ph1 and ph2 of the second integrator. The trim step is the
largest of the carry steps computed from all six measured bit weights, measured on settled cycles;
codes 63 and 0, measured directly, check the sum of the weights.

sc1 parks its DAC plates (dp and dn) on vss between the phases, as sc2 did before its change (design
review row E5). The int1_step testbench prints their lowest voltage as dac_plate_min_mv: -190.1,
-171.9 and -213.3 mV at typical, slow and fast (signoff sim of the int1_step testbench on 3ba8952,
first integrator extracted), and -234.8 mV at the worst crossing (ff MOS, wcs passives, signoff sim
of benches/crossings.toml on 3ba8952). Both plates reach it once, early in the first ph1 after the
reset opens, and in every later cycle of the run they stay within 19 mV of vss (by-hand runs of the
same deck at fast and at that crossing, on 3ba8952), so no junction on them comes near conducting
(about -0.3 V).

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

| Block-run figure (nominal, model testbench on 4d1eb4f) | Typical | Slow | Fast |
|---|---|---|---|
| OTA1 DC gain, OTA2 DC gain | 81.6, 84.5 dB | 81.0, 84.2 dB | 78.6, 80.8 dB |
| Cs1 and the capacitance switched onto a summing node, a side | 4.03, 5.61 pF | 4.43, 6.13 pF | 3.64, 5.10 pF |
| OTA1 noise, white and at 1 Hz | 7.12, 1287 nV/sqrt(Hz) | 6.57, 1262 nV/sqrt(Hz) | 8.85, 1416 nV/sqrt(Hz) |
| Time constant and slew rate of v1 in ph2 | 19.6 ns, 16.8 V/us | 21.3 ns, 25.1 V/us | 18.2 ns, 13.1 V/us |
| v1 after a reset (200 ns into ph1) | -0.548 mV | -0.300 mV | -1.044 mV |
| Gap after ph2 and the reset's lead on ph1 | 7.19, 6.84 ns | 8.69, 8.15 ns | 7.76, 7.46 ns |
| Code and calibrated offset (model) | 32, 128.9 uV | 32, 125.8 uV | 32, 155.0 uV |
| SNDR (model) | 69.85 dB | 70.40 dB | 68.60 dB |

From these parameters the noise in the 2 kHz band adds up to 5.2, 4.9 and 6.1 uV at typical, slow
and fast (kT/C 3.4, 3.1 and 4.0 uV, OTA1 thermal 1.6, 1.4 and 2.1 uV, OTA1 flicker from 30.5 Hz
3.7, 3.6 and 4.1 uV), which would give 70.6, 71.1 and 69.3 dB. The simulated record comes out
0.7 dB lower. The SNDR figure is one record of 65,536 decisions after 4096 cycles of the
tone, a -6 dBFS tone at bin 33 (1007 Hz), and a Blackman-Harris window. The noise and distortion
are summed over the band from bin 5 (152 Hz) up, outside the tone's main lobe, and scaled by the
band's bins over those counted, so white noise comes out right. Over the 40 samples at slow, each
with its own noise seed, the SNDR spreads by 0.9 dB (sigma), which is the scatter of a single
record. At fast the figure therefore has about 0.6 dB of margin with one seed, and a different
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
shift and size alike). Run on 4d1eb4f, first integrator extracted:

| Run | Code, transistors | Offset, transistors | Code, model | Offset, model |
|---|---|---|---|---|
| nominal | 32 | 134.3 uV | 32 | 137.0 uV |
| sample 1 | 33 | 8.7 uV | 33 | 12.1 uV |
| sample 2 | 32 | 18.1 uV | 32 | 22.0 uV |
| sample 3 | 33 | 146.9 uV | 32, unlike the transistors | -96.6 uV (150.3 uV at code 33) |

The model found the code of the nominal run and of samples 1 and 2, and every trial code of their
searches. In sample 3 it missed the last decision: on transistors v2 lay 8.3 uV (referred to the
input) on the side that keeps code 33, and in the model 14.6 uV on the other side. Referred to the
input, the model's v2 at each decision differs from the transistors' by at most 23 uV over the four
runs, within the 30 uV of the row agreement_decisions, so a decision that close to its threshold can
go either way. At the transistors' code the model's offset lies within 3.9 uV of theirs in every
run. Each deck run costs 2.2e8 to 2.3e8 device evaluations (464 MOS).

`make dead-zones` sweeps the model's DC input in 2 uV steps over +-300 uV about zero and about a
quarter and a third of the DAC level in both signs, 300,000 cycles an input, at each corner (run
on 4d1eb4f). No input range holds the ones density flat (within a count while the ideal loop moves
by two) at any corner: with OTA1 and OTA2 at 78.6 to 84.5 dB, over OSR^(5/4) (about 67 dB), any
dead zone is narrower than the 2 uV step. At zero input the density sits 710, 687 and 853 ppm
above a half at typical, slow and fast, which is the calibrated offset (142, 137 and 171 uV), not a
dead zone.

### Crossings

Each block's short testbenches were run once at the crossings of the specification's ranges
(signoff sim of benches/crossings.toml on 3ba8952, first integrator extracted, outside CI): int1_ac,
int2_ac, int1_step, startup and trim. Every row of the specification is met at every crossing. The
worst of them for int1_pm is ss MOS with bcs passives, where the reset's ph2 gives 61.4 deg (ph1
71.1 deg, ph2 84.0 deg). The project's row trim_model_spread, open at the corners, misses at three
crossings.

| Row | ff, 1.08 V, 105 C | ss, 1.08 V, 105 C | ff, 1.08 V, 0 C | ss MOS, bcs passives | ff MOS, wcs passives |
|---|---|---|---|---|---|
| int1_gain | 76.7 dB | 78.3 dB | 80.6 dB | 81.0 dB | 78.7 dB |
| int1_pm | 69.5 deg | 74.6 deg | 74.9 deg | 61.4 deg | 79.9 deg |
| int2_pm | 68.4 deg | 67.9 deg | 72.3 deg | 58.9 deg | 75.3 deg |
| int1_settle | 127.0 ns | 161.7 ns | 112.0 ns | 97.9 ns | 161.7 ns |
| startup | 2.3 mV | 9.5 mV | 4.6 mV | 11.8 mV | 2.0 mV |
| trim_step | 248.71 uV | 248.53 uV | 248.97 uV | 248.77 uV | 248.39 uV |
| trim_span | 8.027 mV | 8.004 mV | 8.026 mV | 8.026 mV | 8.008 mV |
| trim_model_spread (project row) | 0.37 uV, unmet | 0.48 uV, unmet | 0.01 uV | 0.60 uV, unmet | 0.298 uV |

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
schematics in LVS. ota1 covers 60,886 um2 and sc1 70,856 um2, and their wiring adds 2.27 pF and
1.94 pF, counted over all nets (signoff run of signoff/int1.toml on 3ba8952). The same run gives
the phase margin of the extracted first integrator alone, with kit MIMs for the trim array and the
second integrator's sampling caps:

| Row | Limit | Typical | Slow | Fast | Testbench |
|---|---|---|---|---|---|
| Drawn first integrator phase margin, worse of ph1 and ph2 (int1_pm_drawn) | 55 deg or more | 81.1 deg | 71.8 deg | 76.4 deg | int1_alone |

In the whole modulator's int1_ac testbench at typical (signoff sim on 3ba8952), the worst of the
three configurations is 78.4 deg with ota1 and sc1 extracted and 82.2 deg with their schematics,
which no longer hold wire loads. The wiring puts 0.19 pF on each first-stage output (o1n, o1p) and
0.21 to 0.22 pF on each OTA input, where the schematics had estimated 10 fF and 30 fF. The first
layout, with every spine right of the rows, had 0.32 pF and 0.23 pF there and gave 68.6 deg in the
worse of ph1 and ph2, with the smaller Miller capacitor.

## CPU time

Every testbench prints ngspice's own counts (`rusage all`) and the MOS count of its netlist, and
their product as device_evaluations. From the signoff sim runs of the results above (loop,
int1_step, startup, int1_ac and int2_ac on 3ba8952, trim and the model on 4d1eb4f):

| Testbench | Newton iterations | Accepted, rejected points | MOS | Device evaluations | Budget |
|---|---|---|---|---|---|
| loop, typical | 1383243 | 263223, 103214 | 464 | 6.42e8 | 1.5e8, unmet |
| loop, slow | 1385594 | 262109, 108461 | 464 | 6.43e8 | 1.5e8, unmet |
| loop, fast | 1389246 | 259597, 103267 | 464 | 6.45e8 | 1.5e8, unmet |
| int1_step | 28163 to 30134 | 6798, 1933 at typical | 428 | 1.21e7 to 1.29e7 | 1.5e7 |
| trim (its deck) | 31987 to 33513 | 4925, 1783 at typical | 412 | 1.32e7 to 1.38e7 | 1.5e7 |
| startup | 122241 to 127428 | 23030, 8998 at typical | 432 | 5.28e7 to 5.50e7 | 1.5e7, unmet |
| int1_ac, int2_ac | 1988 to 4628 | | 296 | 5.9e5 to 1.37e6 | 1.5e7 |
| block runs of a sample: transient | 19177 to 20635 (40 samples at slow) | 5464, 634 at typical | 328 | | |
| block runs of a sample: small-signal runs | 1832 to 1988 at the corners | | 328 | | |
| block runs of a sample: clock generator | 2684 to 2814 at the corners | 511, 158 at typical | 84 | | |
| block runs of a sample, all three (model) | | | | 7.20e6 to 7.46e6 at the corners, 7.11e6 to 7.76e6 over 40 samples at slow | 8e6 |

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
weights by at most 0.2 uV and v1 at the release by 6 uV against 1e-4 at two thirds of the cost,
and at vntol=1e-5, so that Newton converges on sc1's floating DAC plates near vss (note "model: a
time step too small on a floating DAC plate, Newton's tolerance"). The step response is read at
forced time points, every 2 ns over the first 200 ns of ph2, in the DAC step that every sample
takes anyway, so the mismatch samples keep it at little cost.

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
