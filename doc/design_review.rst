Design review
=============

The plan was reviewed before any design work, by readings that each worked concrete cases through
it. Each serious fault below was mended in the plan and is covered by a test or run of the project.
A second review of the plan added the cases Q1 and Q2. The first whole circuit was then reviewed on
its landing (C1 to C6), and the plan revised after it was read once more for faults between its
parts (D1 to D5).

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
     - loop testbench (offset_uv at every corner). The offset sweep across one step belongs to the
       logic's self-checking testbench and the model, which are not built yet (listed as pending).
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
     - loop testbench (v1 at each reset release). The mismatch part needs the model's 40 samples,
       which are not built yet (listed as pending).
   * - R5
     - A 20 um2 PMOS pair gives about 17 uV of flicker noise in band, so SNDR would be near 58 dB.
     - serious
     - OTA1's input devices are about 500 um2 each, with low-gm loads.
     - model testbench (sndr_db from .noise at each corner), not built yet (listed as pending).
   * - R6
     - DAC levels from divider taps of 5.6 kOhm in series with Cs1 settle to 0.1% in 235 to 315 ns.
     - serious
     - Separate DAC caps switched between vref and vss, the input plates shorted in ph2, 2 kOhm or
       less in series with Cs1.
     - int1_step testbench, with the DAC fed from the reference's bench model, at every corner.
   * - R7
     - The phase margin was to be checked in ph2 only, while ph1 has the higher feedback factor.
     - serious
     - int1_ac and int2_ac print the worse of the two phases, each with its real loads.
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
     - trim testbench (step_uv over every carry, and the direct codes 31 and 63 against the sum of
       the weights).
   * - Q2
     - No configuration of kind analog holds the drawn first integrator to DRC and LVS, so a layout
       spacing error would pass.
     - serious
     - The first integrator gets its own analog configuration with layout, DRC, LVS and the
       extracted testbenches once it is drawn, and the planted layout fault goes there.
     - not built yet: the layout and that configuration are listed as pending.
   * - C1
     - The loop testbench costs about five times its CPU budget: 58 CPU-minutes a corner in CI,
       2830 Newton iterations and 207 rejected time points a cycle over about 570 MOS.
     - serious
     - The budget is set in device evaluations (iterations times MOS), 1.5e8 for the loop
       testbench, and the rejected steps are to be found and mended in the circuit.
     - not built yet: the loop testbench prints ngspice's counts (rusage), but the MOS count, the
       device evaluations and the rows that hold them are listed as pending.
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
     - Not mended yet: the second integrator's common-mode loop, and its swing against the plan's
       0.35 V.
     - loop testbench (int2_headroom_mv at every corner), listed as unmet in the pending list.
   * - C4
     - int1_step, startup and trim cost 6 to 9 CPU-minutes each, and every crossing and planted
       fault aimed at them costs as much again at three corners.
     - moderate
     - 1.5e7 device evaluations or fewer for each short testbench.
     - not built yet (listed as pending).
   * - C5
     - Without mismatch every corner finds code 32, so the search has never met a real offset on
       transistors.
     - moderate
     - A self-checking testbench of the logic over the whole trim range, and a calibration on
       transistors of three mismatch samples against the model's codes.
     - not built yet: the logic testbench and the model are listed as pending.
   * - C6
     - The largest trim step has 0.5 to 1.2 uV of margin, and a bit drawn as one instance with m
       shares one mismatch draw, which overstates its spread about sixfold.
     - moderate
     - Trim bits built from separate unit instances; the spread of the largest step and of the
       extreme levels over the mismatch samples goes in the datasheet.
     - not built yet: the model testbench's 40 samples at slow are listed as pending.
   * - D1
     - The model's inputs (both integrators' DC gain, OTA1's step response and noise, both DAC
       levels) belonged to neither the mismatch work nor the model work.
     - serious
     - The model testbench's block runs list every input of the model.
     - model testbench, not built yet (listed as pending).
   * - D2
     - A seed is not a sample across separate decks, because the kit draws mismatch in netlist
       order, so a model fed from separate block decks would not describe the part calibrated.
     - serious
     - All block runs of one sample share one ngspice session on one netlist, switched by
       alterparam and reset.
     - model testbench, not built yet (listed as pending).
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
     - not built yet: the counts of every testbench, with the rows that hold them, are listed as
       pending.
   * - D5
     - The crossings left out fast process at 1.08 V and 105 C, the one the specification names
       that is not a corner.
     - serious
     - That crossing is run beside the others and the passives against the transistors.
     - a run of each block's shortest testbench at the crossings, not made yet for this release
       (listed as pending).
