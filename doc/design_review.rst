Design review
=============

The plan was reviewed before any design work, by readings that each worked concrete cases through
it. Each serious fault below was mended in the plan and is covered by a test or run of the project.
A second review of the plan added the cases Q1 and Q2.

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
