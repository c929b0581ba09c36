Design review
=============

The plan was reviewed before any design work, by readings that each worked concrete cases through
it. Each serious fault below was mended in the plan and is covered by a test or run of the project.
A second review of the plan added the cases Q1 and Q2. The first whole circuit was then reviewed on
its landing (C1 to C6), and the plan revised after it was read once more for faults between its
parts (D1 to D5). The work on corners and mismatch found E1 to E9 in the circuit. The landing with
every transistor row met and the first integrator drawn was reviewed once more, with the plan for
the rest (F1 to F5). A run at the crossings found G1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim caps with their top plates fixed on the virtual ground give back in ph1 the charge they
       gave in ph2, so the ramp does not depend on the code and the search runs to an end code.
     - serious
     - Trim caps are switched like Cs1: top plate to vcmi in ph1, to the summing node in ph2.
     - trim testbench: every bit weight is measured, and step_uv and reach_mv are wrong without it.
   * - R2
     - The search truncates: with 249 uV steps and +100 uV of offset it ends 224.5 uV away, and
       about 20% of parts end outside 200 uV.
     - serious
     - A half-step cell, switched in only while search is high, makes the search round.
     - loop testbench (offset_uv at every corner); the model's tests sweep the offset across several
       steps in both signs, including 100 uV past a level (tests/test_model.py). The logic's
       self-checking testbench is not built yet (listed as pending).
   * - R3
     - Shorting each Ci to reset the integrator pulls the summing node to 0.6 V and cuts off OTA1's
       PMOS pair at 1.08 V, slow, 0 C.
     - serious
     - The reset keeps the summing nodes at vcmi: Ci is charged to vcmi - vref, and Cs1, charged to
       the same, closes the OTA in unity gain as a level shifter.
     - int1_step testbench (summing-node common mode and v1 at a reset release, every corner
       including slow) and the loop testbench.
   * - R4
     - The value v1 holds when the reset opens enters the second integrator every cycle like its
       offset. A plain differential reset leaves about 2.5 times the OTA offset.
     - serious
     - The unity-gain reset stores OTA1's offset, leaving v1(0) near the offset itself. The verify
       ramp is read from one cycle after the reset opens.
     - loop testbench (v1 at each reset release); model testbench (v1_release_sigma over 40
       samples at slow, and the model, which carries v1(0) into every ramp).
   * - R5
     - A 20 um2 PMOS pair gives about 17 uV of flicker noise in band, so SNDR would be near 58 dB.
     - serious
     - OTA1's input devices are about 500 um2 each, with low-gm loads.
     - model testbench (sndr_db at each corner from OTA1's noise by .noise: 69.85, 70.40 and
       68.60 dB at typical, slow and fast, signoff sim on 4d1eb4f), and the planted fault of the
       input pair drawn at 28 um2 (tests/faults/ota1_small_input_pair.patch), which takes sndr_db
       to 58.4 to 59.9 dB.
   * - R6
     - DAC levels from divider taps of 5.6 kOhm in series with Cs1 settle to 0.1% in 235 to 315 ns.
     - serious
     - Separate DAC caps switched between vref and vss, the input plates shorted in ph2, 2 kOhm or
       less in series with Cs1.
     - int1_step testbench, with the DAC fed from the reference's bench model, at every corner.
   * - R7
     - The phase margin was to be checked in ph2 only, while ph1 has the higher feedback factor.
     - serious
     - int2_ac prints the worse of the two phases and int1_ac the worst of ph1, ph2 and the reset's
       ph2, each with its real loads.
     - int1_ac and int2_ac testbenches (pm_deg); the common-mode loop in the startup testbench.
   * - R8
     - Six bits at 250 uV or less cannot span 8 mV in the plain reading.
     - serious
     - The step is the largest adjacent step, the span the nearer extreme plus the 200 uV offset
       limit. The step is set to 248.7 uV by the cap ratio and the divider.
     - trim testbench (step_uv, span_mv, and reach_mv for the plain figure).
   * - R9
     - The CPU time was undercounted, taking CI past its 30 minutes.
     - serious
     - Trim weights from one-cycle charge steps, faults aimed at short testbenches, CPU time logged.
     - CPU times in the README's results table.
   * - Q1
     - The trim testbench's four codes 0, 31, 32 and 63 cannot see swapped or wrong bit weights,
       which leave those codes unchanged but break the search for codes such as 20.
     - serious
     - The trim testbench measures all six bit weights by one-cycle charge steps through the
       modulator's code bus, and takes step_uv from the largest carry step of all 63.
     - trim testbench (step_uv over every carry, and the direct codes 63 and 0 against the sum of
       the weights).
   * - Q2
     - No configuration of kind analog holds the drawn first integrator to DRC and LVS, so a layout
       spacing error would pass.
     - serious
     - The first integrator gets its own analog configuration with layout, DRC, LVS and the
       extracted testbenches once it is drawn, and the planted layout fault goes there.
     - signoff run of signoff/int1.toml (DRC, LVS and the int1_alone testbench on the extracted
       cells); its planted fault, a via left out of the layout script, is caught by LVS.
   * - C1
     - The loop testbench costs about five times its CPU budget: 58 CPU-minutes a corner in CI,
       2830 Newton iterations and 207 rejected time points a cycle over about 570 MOS.
     - serious
     - The budget is set in device evaluations (iterations times MOS), 1.5e8 for the loop
       testbench, and the rejected steps are to be found and mended in the circuit.
     - Every testbench prints its iterations, time points, MOS and device evaluations. The loop
       testbench comes to about 5.6e8, after the MOS count fell from 560 to 430, and three recorded
       attempts (doc/attempts/loop-cost-*) found no robust setting below that; the budget is
       listed as unmet.
   * - C2
     - The loop testbench stops at typical with a time step too small, 42 cycles into the loop, so
       no loop row has a figure there.
     - serious
     - The search logic runs at a 1 ps time precision, so d_cosim no longer cuts ngspice's step
       back to an output time before the last accepted point.
     - loop testbench, which must run to its end at every corner in CI with no co-simulation error
       (any ngspice error voids the run).
   * - C3
     - The second integrator's outputs sit about 0.1 V above vref in the loop, so its headroom
       misses the specification's 150 mV at every corner.
     - serious
     - The common mode of v2 stays on vref. The excursions are the comparator's precharge kicking
       both outputs up by 190 mV for 3 ns at each strobe's fall. Each OTA2 output carries a
       0.94 pF cmim load, and Rz went from 6.3 to 9.5 kOhm to keep the phase margin, which halves
       the kick. The swing away from the kicks is on the plan's 0.35 V.
     - loop testbench (int2_headroom_mv at every corner, and the common mode and swing of v1 and
       v2 over the +40 mV run).
   * - C4
     - int1_step, startup and trim cost 6 to 9 CPU-minutes each, and every crossing and planted
       fault aimed at them costs as much again at three corners.
     - moderate
     - 1.5e7 device evaluations or fewer for each short testbench. The trim testbench went from
       63 to 41 and then 24 cycles (2.9e7 device evaluations), and the trim array from 128 to 54
       MOS. int1_step starts with the clock held and its charges set by holds, then runs one
       reset cycle (1.2e7 to 1.3e7). The trim testbench starts from a DC operating point with
       10 mS holds, settles for six cycles and measures ten (1.3e7 to 1.4e7). For startup the 32
       cycles of the reset and the cost of each leave the budget out of reach for the testbench
       alone ("Short testbench cost", attempts 2 to 4).
     - their printed counts; int1_step and trim held by the rows int1_step_cost and trim_cost,
       startup still 5.3e7 to 5.5e7 a run, listed as unmet.
   * - C5
     - Without mismatch every corner finds code 32, so the search has never met a real offset on
       transistors.
     - moderate
     - A self-checking testbench of the logic over the whole trim range, and a calibration on
       transistors of three mismatch samples against the model's codes.
     - `make calibration-samples` (three samples at slow: the model finds every sample's code on
       transistors, offsets within 1.8 to 3.9 uV, recorded in the README). The logic's
       self-checking testbench is not built yet (listed as pending).
   * - C6
     - The largest trim step has 0.5 to 1.2 uV of margin, and a bit drawn as one instance with m
       shares one mismatch draw, which overstates its spread about sixfold.
     - moderate
     - Trim bits built from separate unit instances (done: 2^k cap_cmim units a bit, no m=); the
       spread of the largest step and of the extreme levels over the mismatch samples goes in the
       datasheet.
     - model testbench (trim_step_uv, trim_low_mv and trim_high_mv of every sample, 40 samples at
       slow in CI).
   * - D1
     - The model's inputs (both integrators' DC gain, OTA1's step response and noise, both DAC
       levels) belonged to neither the mismatch work nor the model work.
     - serious
     - The model testbench's block runs list every input of the model.
     - model testbench: every input of the model is printed by the block runs of each corner and
       sample (a1, a2, both DAC levels, both DC gains, OTA1's step response and noise, the
       sampling capacitance, the trim weights and half step, and the offsets).
   * - D2
     - A seed is not a sample across separate decks, because the kit draws mismatch in netlist
       order, so a model fed from separate block decks would not describe the part calibrated.
     - serious
     - All block runs of one sample share one ngspice session on one netlist. They are one
       transient, started from an operating point that holds each OTA in unity gain and each
       common-mode loop at its settled level, so the loops settle once.
     - model testbench (7e6 device evaluations a sample).
   * - D3
     - The power row had no source for the logic's power.
     - serious
     - The build runs the flow once, and the loop testbench adds the logic's power from its report
       and fails where the report is missing.
     - loop testbench (power_uw), once the flow exists; the power row is listed as pending.
   * - D4
     - The CPU budget left out the calibration comparison, the reruns of the planted faults and
       the CMFB settling of each block-run session.
     - serious
     - The budget is recounted at about 140 CPU-minutes, and each block-run session settles the
       CMFB once from initial conditions.
     - the counts printed by every testbench; the rows that would hold them are not added while
       the budgets are unmet (listed as pending).
   * - D5
     - The crossings left out fast process at 1.08 V and 105 C, the one the specification names
       that is not a corner.
     - serious
     - That crossing is run beside the others and the passives against the transistors.
     - `make crossings` (benches/crossings.toml), run for this release; its figures are in the
       README.
   * - E1
     - The comparator's precharge couples through its 24/2 um input pair and lifts both v2 outputs
       by 190 mV at slow and 370 mV at fast for about 3 ns, once a cycle, which OTA2's common-mode
       loop cannot answer.
     - serious
     - 0.94 pF on each OTA2 output (C3), then a slower precharge at the source: the comparator's
       four precharge devices went from 1/0.13 to 0.3/2 um, so dp reaches 90% of vdd in about
       70 ns. The common-mode kick fell from 86 to 12 mV at slow and from 146 to 33 mV at fast.
       The decision at 1 mV takes 8.1 ns at slow and 10.2 ns at fast, and the offset sigma over 20
       samples at slow is 0.774 mV (0.770 mV before).
     - By-hand decks at slow and fast, schematic (kick on v2 with the model testbench's wiring,
       decision time of the comparator alone); comparator offset sigma from the model testbench
       (20 samples at slow); loop testbench (int2_headroom_mv at every corner).
   * - E2
     - Each reset edge moves Cs1's input plates by about 0.6 V while its top plates sit on vcmi, a
       tap of about 19 kOhm with 3.8 pF. The first ph1 after a release draws some 4 pC and pulls
       vcmi from 0.30 V to 0.03 V. The trim taps follow (trimh - triml 3.7% high at the end of that
       ph1 and 0.9% one cycle later, at typical), and the trim testbench measured its weights
       there (249.4 uV), while the block runs read 244.0 uV settled, for a span of 7.88 mV. The
       entry also left the summing nodes at 0.48 V after the reset at slow.
     - serious
     - The divider runs at 32 uA (4.7 kOhm at vcmi) with no capacitor on vcmi, and its trim taps
       are 32.8 mV apart. The first ph1 after a release now moves the taps by 0.46% at slow and
       the next cycle by nothing, and the reset leaves the summing nodes at 0.36 V at slow. The
       trim testbench measures on settled cycles. Taking Cs1 out of the reset in sc1 would remove
       the charge itself and is not done.
     - trim testbench at every corner (signoff sim, schematic): step 248.7, 247.9 and 249.8 uV,
       span 8.03, 8.01 and 8.07 mV at typical, slow and fast. The model testbench's trim_step_uv
       reads 249.5 uV at typical (nominal); its carry from code 31 to 32 reads up to 1% above the
       trim testbench's at fast, which stays open.
   * - E3
     - v1 at a reset release remembers the output before the reset (about 0.4% at fast), and with
       mismatch its sigma over 40 samples at typical was 0.86 mV against 0.22 mV. int_reset falls
       20 ns into ph1, so the release cycle begins with 20 ns of the reset's ph1, which charges
       Ci1 to vcmi - vref again while vcmi is moving.
     - serious
     - The divider of E2 halved the sigma at slow, from 1.66 to 0.78 mV over 10 samples. The
       integrators' reset now passes through a kit flip-flop clocked by ph2b, so it changes in
       the non-overlap before ph1 and covers whole cycles, and the search logic raises int_reset
       a cycle ahead to make up for it. With the first integrator extracted, v1(0) fell from
       3.99 to 0.21 mV at typical (nominal) and the sigma at slow from 1.16 to 0.49 mV (33 of 40
       samples). What remains is the mismatch of what the reset stores and has no fix yet.
     - model testbench (v1_release_mv, 40 samples at slow in CI); loop testbench
       (v1_release1_uv to v1_release8_uv). Listed as open.
   * - E4
     - The second integrator's offset had a sigma of 0.34 mV over 40 samples at typical, against
       0.3 mV.
     - moderate
     - Gate shifts of single devices put 73% of the variance in the 240 um2 input pair and 25% in
       the two load pairs, with switch charge below 0.1%. The input pair went to 600 um2 and the
       loads to 540 um2. Over 20 samples at slow the sigma fell from 0.324 to 0.180 mV. int2_pm is
       72.9, 64.5 and 69.7 deg at typical, slow and fast (59.4 deg with ss MOS and bcs passives).
     - model testbench (int2_offset_mv, signoff sim with 20 samples at slow, schematic);
       int2_ac and startup at three corners (startup 7.2, 11.7 and 2.0 mV at typical, slow and
       fast). Over 38 of 40 samples at slow with the first integrator extracted the sigma is
       0.216 mV (signoff sim of the model testbench on 7d57c2a); the 40-sample row
       int2_offset_sigma holds it.
   * - E5
     - Between the phases both DAC plates of the second integrator sit at vss while Cs2 and Cd2
       float, and at slow a top plate goes to -0.26 V, which forward-biases the switch junctions.
     - moderate
     - Each DAC plate of sc2 goes to vss only while the other side's select is high and rests on
       vref otherwise, so a plate only rises while its top plate floats. The top plates stay
       within 0.12 to 0.78 V at slow, where they reached -0.26 V.
     - By-hand deck at slow with the model testbench's wiring and the DAC enabled, schematic;
       int2_ac and startup at three corners. sc1 rests its DAC plates on vss in the same way and
       was not changed. In the int1_step testbench its plates reach -190, -172 and -213 mV at
       typical, slow and fast (dac_plate_min_mv), once, in the first ph1 after the reset opens,
       and no lower than -21 mV in every other cycle (by-hand runs of the same deck).
   * - E6
     - With the first integrator extracted, samples 10 and 15 of the 40 at slow stop in the model
       testbench's operating point: dynamic gmin, gmin and source stepping fail and the transient
       operating point does not end. The schematic lost other samples the same way before the
       comparator's latch was freed.
     - serious
     - The operating point holds of the block runs were 1 S, which swamped the devices' own
       conductances. At 10 mS they still fix the summing, CMFB and plate nodes, and sample 15
       converges by dynamic gmin. 1 TOhm from every node to ground had only moved the failures to
       other samples, so it was not kept.
     - model testbench (40 samples at slow in CI). With 10 mS holds all 40 samples ran (signoff
       sim on 76d0890 with the change), and the 39 that ran before moved by at most 2 uV in the
       offsets and 0.8 uV in the trim step.
   * - E7
     - With the first integrator extracted, the input-referred trim weights fall by about 0.6%
       (a unit of 247.3 uV at typical, against 248.7 uV on the schematic), because Cs1's drawn
       input plates carry their wiring while the trim array is still a schematic. The span then
       misses at typical (7.989 mV) and slow (7.963 mV). The largest step is the carry from
       code 1 to 2, since the LSB weight reads 0.3% below half of bit 1.
     - serious
     - The 0.8% spread of the step from slow to fast came from the kit's MIM edge term, which does
       not follow the cap corner and was 4.6% of the 2.2 um trim unit against 0.7% of a Cs1 unit.
       The unit is now 4.4 um (2.4% edge) and the taps 8.41 mV apart at the same divider current.
       The mean step spreads by 0.22%, and both rows are met at every corner by 0.10 uV on the
       step at fast and 4 uV on the span at slow. Each summing node carries 1.9 pF of array in
       ph2 instead of 0.49 pF, so int1_settle rose from 86.3 to 100.5 ns at typical.
     - trim testbench at every corner and crossing. Measured on settled cycles (signoff sim,
       first integrator extracted) the step is 248.76, 248.21 and 248.90 uV and the span 8.014,
       8.007 and 8.026 mV at typical, slow and fast, and both rows are met at the five crossings (step 248.22 to 248.93 uV, span 8.004 to 8.026 mV). The earlier testbench read
       the step up to 1 uV high on cycles that had not settled after the reset (note "trim: the
       testbench measured before the reset release had settled").
   * - E8
     - On the circuit of 2365466 the calibrated offset missed at typical (-333.6 uV, code 30) and
       fast (-281.5 uV, code 30). v1 at every reset release was 5.2 to 6.0 mV at typical, and
       each ramp of the search took it for offset.
     - serious
     - Mended by the retimed reset of E3. The loop testbench at every corner (signoff sim of
       10ded74, with the trim array before E7's mend, first integrator extracted) gave -80.2,
       -85.8 and -27.4 uV at typical, slow and fast, each with code 31, and v1 at the releases
       within -0.9 to +1.5 mV. With E7's mend (signoff sim on 24b6ad7) it gave 138.6, 133.6
       and 168.8 uV, each with code 32.
     - loop testbench at every corner (offset_uv and v1_release1_uv to v1_release8_uv).
   * - E9
     - v1 at a reset release, v1(0), had a sigma of 0.50 mV over 40 samples at slow against the
       0.22 mV of the calibration budget. It went with OTA1's offset at a slope of -1.56, because
       Ci1 sat between the output and the summing node in the reset's ph2 and stored none of it.
     - serious
     - Ci1's output plate rests on vref through the whole reset and joins the output as the reset
       ends, so Ci1 stores the summing node's voltage and the integration starts from the
       offset's own level. The sigma fell to 0.021 mV. A systematic -0.30 to -1.04 mV remains on
       the extracted layout, from unequal wiring capacitance between Cs1's bottom plates and the
       summing nodes (note "Drawn first integrator: bottom-plate coupling into v1(0)").
     - model testbench, v1_release_sigma over 40 samples at slow (signoff sim on 4d1eb4f, first
       integrator extracted: mean -0.297 mV, sigma 0.017 mV); loop testbench at every corner
       (offset_uv).
   * - F1
     - The agreement row cannot see the model's code or its calibrated offset. Without mismatch the
       last search decision lies 12 to 25 uV from the boundary between codes 31 and 32, so a model
       error of 20 uV moves the model to code 31 while the +20 mV ones count changes by a sixth of a
       one. The model carried one v1(0) from a reset with typed edge times.
     - serious
     - After its transistor run the loop testbench runs the block runs and the model at its own
       corner, and prints beside ones20_diff the model's code, the model's calibrated offset at
       the transistors' code and v2 at each of the six decisions at the transistors' trial codes,
       referred to the input. The block runs take the reset through the modulator's retiming flop,
       clocked by phases with the clock generator's edges at the same corner.
     - loop testbench at every corner (signoff sim on 3ba8952): agreement 0, +1 and 0 ones,
       agreement_offset 1.6, 2.7 and 0.04 uV, and model code 32 beside the transistors' 32 at
       typical, slow and fast; agreement_decisions 41.4, 14.0 and 194.6 uV, unmet at typical and fast
       because the second integrator's reset leaves part of v2 (note "model: the second
       integrator's reset keeps part of v2"), listed as pending. Model testbench (v1_release_mv and
       reset_lead_ns of every run).
   * - F2
     - With a 1.5 ns gap after ph2 the retimed reset still switches as ph1's switches start to
       conduct, which brings back E8.
     - serious
     - The clock generator keeps its gaps. The block runs measure the load on each phase in a
       small-signal run, run the clock generator alone with those loads at the same corner and
       take their phases' edges and ramps from its second cycle.
     - model testbench, every corner and sample (gap_after_ph2_ns, gap_after_ph1_ns and
       reset_lead_ns: 7.19, 7.25 and 6.84 ns at typical, 8.69, 8.75 and 8.15 ns at slow, 7.76, 7.78
       and 7.46 ns at fast, signoff sim on 4d1eb4f, first integrator extracted).
   * - F3
     - No landing can pass CI on a 2-core machine, and the gains, step response and .noise would take
       a block-run sample past its 8e6 device evaluations.
     - serious
     - The step response is read from the DAC step that every run already takes, at time points
       forced at its samples, so it costs little and the samples keep it. The gains, .noise and the
       sampling capacitance share one small-signal run of about 2000 iterations. The transient runs
       at reltol=5e-4 as the trim testbench, and the clock generator's run from zero at 1e-3. The
       loop is unchanged, so the 2-core risk stays open.
     - rows model_cost and loop_block_run_cost; the counts of every run (7.20e6 to 7.46e6 at the
       three corners, 7.11e6 to 7.76e6 over 40 samples at slow, signoff sim on 4d1eb4f). The loop's
       budget is listed as unmet (cpu-budget).
   * - F4
     - On the mirrored sc1 the trim testbench read the largest step 4 uV above the mean step, against
       a window of 2.4 uV, and its own repeatability was 1.8 to 3.7 uV.
     - serious
     - The mirrored layout is to be judged with the settled trim testbench, which prints the largest
       step less the mean step and its repeatability, before the tap is retuned. The 2 uV gap
       between block runs and trim testbench at fast is found first: the summing nodes' common mode
       had not settled from the operating point in the block runs (note "model: the block runs read
       the LSB weight high at fast").
     - trim testbench (trim_spread_uv against the block runs, row trim_model_spread: 0.15, 0.01 and
       0.45 uV at typical, slow and fast, signoff sim on 4d1eb4f, unmet at fast, with three
       attempts recorded). The mirrored sc1 and the repeatability rows are later work, listed as
       pending.
   * - F5
     - Mirroring does not bring v1(0) within 0.3 mV at fast, because about -0.19 mV of it is on the
       schematic too.
     - moderate
     - The schematic part is to be found and removed, and a project row holds the systematic v1(0) of
       the model testbench's nominal runs within 0.3 mV at every corner.
     - later work, listed as pending. The model testbench prints v1_release_mv at every corner today
       (-0.55, -0.30 and -1.04 mV at typical, slow and fast, signoff sim on 4d1eb4f, first
       integrator extracted).
   * - G1
     - In the reset's ph2, OTA1 in unity gain through Cs1 had 52.5 deg at ss MOS, bcs passives.
     - moderate
     - Cc 2.41 to 2.78 pF, Rz 3.15 to 3.67 kOhm.
     - int1_ac (pm_deg includes the reset's ph2); crossings run.
