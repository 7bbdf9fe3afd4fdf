Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete
cases through the plan by reading and arithmetic, and a second pass of cases followed. Each finding
below names the failing case, its severity, what was done, and the test or run that covers it. A
finding marked open still stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Bridge-node parasitics move the weight ratio R. With 2 um units in a spread array, Cpb is
       about 1.4 units and the model SNDR falls to 53.6 dB.
     - Serious
     - 4 um units. The LSB side and the bridge are one compact block. The weight search takes
       the bridge-node parasitics and reports the R that they leave.
     - ``tests/test_weights.py`` (Cpb = 0.4 unit gives R = 12.1, coupling to the top plate lowers
       R). The extracted check comes with the layout (open).
   * - The first conversion after wake samples while the drivers still hold the plates, so the
       first good code comes at about 12.8 us.
     - Serious
     - The last wake cycle acts as a cycle 15, so drive falls half a cycle before sample rises.
     - ``tests/sar_logic_tb.sv`` releases PD at six clock phases and counts any overlap of sample
       and drive as a failure. The wake row at every corner.
   * - The wake bench compared each code with the last one, so a dead converter passed.
     - Serious
     - The input steps to a new level for every conversion, and codes are judged against their
       ideal codes after removing the offset of the last two.
     - ``tests/test_codes.py`` (a stuck converter gives the run length). The recorded run of the
       wake deck with the bias held off is below.
   * - The start-up bench let a stuck bias pass, and its 10 us ramp case could never pass.
     - Serious
     - The running current comes from an operating point with a nodeset at the running state,
       and ramps are timed from VDD reaching its corner value. A 1 ms ramp was added.
     - The bias_startup row, and the planted fault ``tests/faults/bias_no_startup.patch``.
   * - The comparator offset target was used up by a 4 um^2 input pair.
     - Serious
     - Input pair and loads of at least 9 um^2, latch pair of at least 1 um^2.
     - The comparator_offset row (30 mismatch samples).
   * - The one-unit MSB step had 12 LSB of redundancy against the 16 of the rule.
     - Minor
     - The search enforces 16 LSB on every MSB-side step.
     - ``test_one_unit_msb_step_breaks_the_margin``.
   * - The tracking window was stated as 780 ns.
     - Minor
     - Sampling is at the fall of reset_top, 625 ns after tracking starts.
     - ``benches/sample_switch.sp`` judges settling at that instant.
   * - The switch voltage rule could not hold against a body at VSS.
     - Minor
     - Bodies at VSS, and gate-source, gate-drain and drain-source within VDD while conducting.
     - ``benches/sample_switch.sp`` prints stress_v at 1.98 V with the input 10% beyond full scale.
   * - No circuit fault moved a model figure, and two long runs were missing from the CPU count.
     - Minor
     - A bridge one unit short, caught by the sndr row.
     - Open: the sndr command runs (20 draws), but the bridge-short fault is not written yet
       (``model_fault`` in ``signoff/pending``).
   * - The SNDR budget left out the top-plate attenuation of comparator noise.
     - Minor
     - The budget refers noise through the attenuation and takes mismatch at the second worst
       of 20 draws.
     - The sndr row: the model adds the comparator's noise at the top plates, after the
       attenuation of the capacitor network, and prints the second lowest of 20 seeded draws.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Stray coupling from an LSB-side bottom plate to the MSB top plate bypasses the bridge. Two
       femtofarads on the 20-unit plate add 0.7 LSB to its weight while R stays near 12.
     - Serious
     - The weight calculation takes a full capacitance network per half, so every plate's weight
       follows from its own couplings to both nodes. The extracted netlist feeds it once the array
       is drawn.
     - ``test_stray_coupling_to_the_top_plate_bypasses_the_bridge``. The per-weight limit on the
       extracted array is open until the layout exists.
   * - The comparator noise bench ran with the latch in reset and so left out the latch's noise.
     - Serious
     - A second .noise run with the latch input pair at its decision point, referred to the input
       through the preamplifier gain and added as a root sum of squares.
     - ``benches/comp_noise.sp`` prints both parts and their sum.

Recorded runs
-------------

Dead converter (first review, third finding). In a copy of the project with
``tests/faults/bias_held_off.patch`` applied, which ties the bias cell's PD input to VDD,
``make all`` and then ``signoff sim signoff/menkap.toml wake --corner tt`` (2026-12-24, schematic)
gave the codes 615, 1023, 0, 0 and 1023 for the ideal codes 768, 85, 597, 960 and 298, and printed
``wake_us = 28``: the length of the run after PD release. The wake row fails it.
