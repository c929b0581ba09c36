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

All figures come from the schematics (kit devices with junction areas and cparasitic wire
loads), simulated at the corners of the specification: typical (tt, 1.2 V, 27 C), slow (ss, wcs,
1.08 V, 0 C) and fast (ff, bcs, 1.32 V, 105 C). None comes from the model or a layout yet. Unless
a row says otherwise, the run is `signoff run signoff/turnsense.toml` through `.ci/run` on a clean
clone of commit a547111, with an empty HOME, named by its testbench. That run ended SIGNOFF OPEN:
every row that failed is on the pending list (signoff/pending).

| Row | Limit | Typical | Slow | Fast | Testbench |
|---|---|---|---|---|---|
| Offset after calibration (offset_cal) | +-200 uV | 120.1 uV | 120.7 uV | 119.0 uV | loop |
| Ones at +20 mV less the ideal loop (ones20) | +-3 | +1 | (+1, typical only) | (0, typical only) | loop |
| Ones at +40 mV less the ideal loop (ones40) | +-5 | -1 | -1 | 0 | loop |
| First integrator headroom (int1_headroom) | 150 mV or more | 343.3 mV | 233.4 mV | 341.1 mV | loop |
| Second integrator headroom (int2_headroom) | 150 mV or more | 144.6 mV, unmet | 111.1 mV, unmet | 145.3 mV, unmet | loop |
| Power (power) | 600 uW or less | not met yet: needs the logic's power from the flow (378 uW analog) | (326 uW analog, typical only) | (434 uW analog, typical only) | loop |
| First integrator DC gain (int1_gain) | 60 dB or more | 81.6 dB | 80.9 dB | 78.7 dB | int1_ac |
| First integrator phase margin, worse phase (int1_pm) | 55 deg or more | 77.5 deg | 73.1 deg | 69.9 deg | int1_ac |
| First integrator settling to 0.1% (int1_settle) | 200 ns or less | 87.2 ns | 73.1 ns | 81.8 ns | int1_step |
| Second integrator phase margin, worse phase (int2_pm) | 55 deg or more | 72.2 deg | 62.9 deg | 66.7 deg | int2_ac |
| Common-mode error after a supply ramp (startup) | 50 mV or less | 3.7 mV | 4.4 mV | 3.7 mV | startup |
| Largest trim step (trim_step) | 250 uV or less | 249.2 uV | 248.9 uV | 249.5 uV | trim |
| Trim span (trim_span) | 8 mV or more | 8.04 mV | 8.03 mV | 8.05 mV | trim |
| Trim reach, the extreme level itself (datasheet) | | 7.84 mV | 7.83 mV | 7.85 mV | trim |

The margins against the limits are smallest in the trim step (0.5 to 1.1 uV), the trim span
(34 to 50 uV) and the second integrator's phase margin at slow (7.9 deg). Every corner found code
32, since there is no mismatch in these runs. The modulator's ones counts at +20 mV and +40 mV are
within one of the ideal loop's at every corner.

The second integrator's headroom misses its limit at every corner, by 5 mV at typical and fast and
by 39 mV at slow. In the +40 mV run its positive output reaches 1.055 V at typical, 145 mV from
vdd, while the startup testbench shows only 4 mV of common-mode error at the end of reset, so the
error builds up in operation. Its common-mode loop is not mended yet, and the row stands in
signoff/pending. The power row also needs the logic's power from the flow. The analog supply
power over the +20 mV run, with the logic's output buffers, is given in parentheses.

The plots below come from `make run` (`signoff sim` of the loop testbench at typical) of commit
a547111, whose figures equal the CI run's at typical. They are drawn by doc/plots/make_plots.py
(`make plots`).

![Start-up calibration: v1 and the trim code](doc/plots/calibration.png)

![The loop at +20 mV and +40 mV: v1, v2 and the ones density](doc/plots/loop.png)

The worse phase is ph1 for both integrators at every corner. The trim step is the largest of the
carry steps computed from all six measured bit weights; the codes 31 and 63, measured directly,
agree with the sum of the weights within 2 uV at every corner. The rows of the model, the
agreement, the logic and the flow are not built yet and stand in signoff/pending.

At the crossings of the ranges, the short testbenches gave, on an earlier circuit (before the
logic moved to ph1, which the int1_ac, int2_ac and int1_step testbenches do not contain): slow
process at 1.08 V and 105 C, int1_settle 102.5 ns, startup 4.1 mV, trim_step 249.1 uV, trim_span
8.04 mV, int1_pm 73.3 deg, int1_gain 78.3 dB, int2_pm 66.8 deg; fast process at 1.08 V and 0 C,
int1_settle 74.5 ns, startup 2.4 mV, trim_step 249.8 uV, trim_span 8.05 mV, int1_pm 75.4 deg,
int1_gain 80.6 dB, int2_pm 70.2 deg. The crossings have not been run on this release's circuit,
and fast process at 1.08 V and 105 C has never been run; both are on the pending list.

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
schematics in LVS. ota1 covers 59,869 um2 and sc1 70,415 um2, and their wiring adds 2.27 pF and
1.93 pF, counted over all nets. The same run gives the phase margin of the extracted first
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

ngspice's own counts and analysis time of each run in the CI run above (one thread a run, the
runs in parallel on eight cores):

| Testbench | Typical | Slow | Fast |
|---|---|---|---|
| loop: Newton iterations | 1318359 | 1283970 | 1300236 |
| loop: accepted, rejected time points | 241879, 94047 | 238454, 93895 | 238668, 92634 |
| loop: analysis time | 79.7 min | 77.9 min | 79.7 min |
| int1_step | 7.7 min | 7.4 min | 7.8 min |
| trim | 10.7 min | 9.8 min | 10.6 min |
| startup | 7.3 min | 6.6 min | 6.7 min |
| int1_ac, int2_ac | 2 s or less | 2 s or less | 2 s or less |

The whole CI run took 80 minutes. With its 560 MOS (counted from the netlists, since the
testbench does not print the count yet), the loop testbench comes to about 7.3e8 device
evaluations (iterations times MOS) at each corner, where the plan allows 1.5e8. `make run`
took 70 CPU-minutes at typical when run alone. The design note "loop: the testbench ran eight
times over its CPU time" has what was cut so far. The MOS count of each testbench and the rows
that will hold the device evaluations are not built yet and stand in signoff/pending.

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
integrators. A reset takes Ci out of the loop in ph1 and charges it to vcmi - vref, while Cs1 is
charged to the same; in ph2 both go back between output and summing node, and the OTA settles in
unity gain at its own offset. The summing nodes stay at vcmi (0.3 V), where the PMOS input pair
works at 1.08 V, slow, 0 C. After 32 cycles for the common-mode feedback, each of the six trim bits
is tried, MSB first: one reset cycle, 16 integrations, and the comparator's decision on v2 in the
cycle after. Over N cycles v2 holds a1 a2 Vos N(N-1)/2, so the comparator's own offset is divided by
120. While the search runs, a half-step cell shifts the trim levels by half a step, so the search
rounds. A verify ramp with the final code follows, and the loop is released with one more reset.
The whole sequence takes 159 cycles (80 us).

The trim array has binary-weighted cmim caps of a 7.6 fF unit on each summing node, switched like
Cs1, whose plates move between trimh and triml (32.7 mV apart, from an rppd divider on vref) in
opposite senses on the two sides. The levels are (2 code - 63) step / 2 with a step of about
249 uV, so the search reaches offsets of +-7.84 mV and brings them within 200 uV.

The logic's outputs reach the analog through kit buffers. The logic is clocked by ph1 from the
clock generator, so its outputs change early in ph1 and never while a top plate is on a summing
node.

## Running

A fresh machine needs ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog, Magic and
KLayout (with its Python module), the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`.
signoff is a tool this project needs: it runs every testbench at each corner and holds each figure
to the specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that
everything that failed is on the pending list (signoff/pending).

The main job, the calibrated modulator at typical, printing the offset, the code and the ones
counts:

    make run

The tests, pytest on the product code and then `signoff run` on each configuration in signoff/:

    make test

Each testbench can be run alone while designing, for example
`signoff sim signoff/turnsense.toml trim --corner slow`.

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota1, sc1, ota2, sc2, trim, refdiv, comp, clkgen |
| spice/ | the levels above: int1, int2, modulator, the top cell turnsense, and the co-simulated logic |
| rtl/ | the search logic in SystemVerilog |
| benches/ | ngspice testbenches and the bench models of clock, bias, reference and shunt |
| layout/ | the Magic script of the first integrator's layout and its GDS, netlist and picture steps |
| turnsense/ | Python product code: the ideal loop, the ones counter and the loop testbench's post |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | the configurations (the modulator and the drawn first integrator), the locked limits and the pending list |
| doc/ | the design review table, design notes, and the datasheet plots with the script that draws them (`make plots`) |
