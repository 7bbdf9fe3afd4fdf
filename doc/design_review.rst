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
       R). On the drawn array, the row cdac_weights of ``signoff/cdac.toml`` and the planted fault
       ``bridge_spine_on_top_plate``. R is 12.073, 12.064 and 12.084 at tt, slow and fast on the
       extraction with its loads (``signoff run signoff/cdac.toml``, commit d3754d4); the row is
       listed in ``signoff/pending`` while its loads are schematics.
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
     - The fault ``bridge_unit_short`` in ``signoff/menkap.toml``, caught by the sndr row at 38.15
       to 38.19 dB (``signoff run signoff/menkap.toml``, commit 34ed712).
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
     - ``test_stray_coupling_to_the_top_plate_bypasses_the_bridge``, and on the drawn array the
       row cdac_weights of ``signoff/cdac.toml``, which measures every plate's weight on the
       extracted netlist loaded by its reset switches and the comparator input.
   * - The comparator noise bench ran with the latch in reset and so left out the latch's noise.
     - Serious
     - A second .noise run with the latch input pair at its decision point, referred to the input
       through the preamplifier gain and added as a root sum of squares.
     - ``benches/comp_noise.sp`` prints both parts and their sum.

Review of the first landing
---------------------------

The converter as it first landed was read as netlists and run at three corners. Figures in this
table name the run that made them; "sign-off run" is ``signoff run signoff/menkap.toml`` of
2026-12-25 at commit 3bca1c7, on the schematic (its figures are in the README).

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The comparator noise bench took the latch's share from one held point and divided it by
       the 50 Hz gain of a stage biased where it regenerates: at slow the whole comparator read
       less than the preamplifier alone, and at fast the latch added 293 uV.
     - Serious
     - The latch is estimated in its integration phase (strobe high, precharge off), with the x
       nodes held at five points along the fall that a 5 ns transient at the corner shows. Its
       own density, above the preamplifier's, is referred through the preamplifier's gain of the
       same run and weighted by the integration window; the worst point is kept. The bias cell
       biases the comparator and sets its input common mode. The latch is the larger share
       (about 210 to 240 uV), but the total stays under the 350 uV of the noise budget, so it
       was not resized.
     - The comparator_noise row at every corner: 257.6, 254.4 and 277.8 uV at tt, slow and fast
       (sign-off run), printed as a .noise estimate.
   * - The model drew each unit with the combined model set's 0.47 %.um, 0.11 % for a 4 um unit,
       where the kit's standard library gives 0.70 %. At 0.70 % the 4 um array gives 56.2 to
       56.6 dB.
     - Serious
     - The model evaluates both of the kit's expressions for each unit, draws with the larger
       and prints the other. The unit grew to 6 um (0.47 %), the smallest whole-micron square
       that keeps 58 dB at every corner.
     - ``test_kit_mismatch_is_the_larger_figure`` (4, 6 and 7 um, both figures read from the
       kit's files) and ``test_larger_sigma_either_order``; the sndr row: 58.46, 58.49 and
       58.39 dB (sign-off run).
   * - The model kept only the constant part of the kit's capacitance expression, so every corner
       took the typical unit.
     - Minor
     - A small evaluator works out the kit's expressions at the corner and fails on anything it
       can't read.
     - ``test_unit_capacitance_at_the_corner`` (typical, high and low at 4 and 6 um, against
       ngspice's own figure for one unit), ``test_width_bias_follows_the_corner``,
       ``test_garbled_expression_fails``.
   * - The neutral mask left 28 of the 44 LSB-side units at GND. Near full scale the bridge node
       dipped to -0.33 V and the top plate to -0.22 V as the drivers switched, and at 0.7 V input
       common mode the bridge node sat below ground for 1.9 us.
     - Serious
     - The LSB side rests half at VREF (20 and 2 at GND), the MSB side as near half as its units
       allow. Conversions near full scale then still took both nodes 0.45 V below ground for tens
       of ns: the NMOS pull-downs were six times stronger than the PMOS pull-ups from VREF, so
       the top plate dragged the plates held at VREF down. The drivers now match the two per
       um^2 of MIM, and the pull-downs are enabled one inverter after the pull-ups (design notes,
       DAC drivers).
     - ``test_neutral_mask_balances_the_lsb_side``, ``test_chosen_neutral_mask``,
       ``test_common_mode_stays_in_the_comparator_range``; the rows end_codes and
       dac_nodes_above_ground at every corner, at 0.6 V and 0.7 V input common mode: every code
       exact, lowest node +0.068, +0.093 and +0.040 V at tt, slow and fast (sign-off run).
   * - ``tran 5n`` with no maximum step could hide or make metastability: a balanced latch looked
       undecided for 130 to 155 ns.
     - Minor
     - Every transistor deck sets its maximum step. The ramp deck was run once at a tenfold finer
       step.
     - Recorded run (design notes, Benches): the same codes, and decision times that agree
       within tens of ps. The convert and settle_half benches print their slowest decision.
   * - The switch-settling figure was read mid-transient at reset_top's crossing, and two runs of
       the same deck gave a vcm 13 mV apart.
     - Minor
     - The figure is the mean of each plate's held difference 10 to 20 ns after the fall. The
       runs differed because only a run through signoff sets ngspice's hsa compatibility mode,
       which the kit's models need; the deck now stops outside it, and a nodeset starts the
       comparator's SR latch and the bias cell in a defined state.
     - The switch_settling row; two runs at tt that printed the same figures to every digit
       (design notes, Sampling switch).
   * - Wake was run with PD released at one clock phase, 62.5 ns after a rising edge.
     - Minor
     - The wake bench releases PD also 3 ns after a rising edge, which the synchroniser just
       misses, and takes the worse of the two.
     - The wake_time row: 7.812 us at every corner, from the release after an edge (7.752 us
       from the other), sign-off run.
   * - The comparator's gain comment read 3 gm3/gm5; the README showed the offset and decision
       rows at one corner.
     - Minor
     - The comment reads gm3/(gm5 - gm7) = 2 gm3/gm5. The README gives the figures of every
       corner that each row runs at.
     - Reading the schematic and the README.

Review of the drawn array
-------------------------

Two findings of the plan's later review bear on the layout. Figures are from ``signoff run
signoff/cdac.toml`` and ``signoff run signoff/menkap.toml`` of 2026-12-25 at commit d3754d4.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A weight limit of 0.25 LSB on the drawn array lets R reach about 12.17, and a strap slip of
       about 1 fF would not cross it.
     - Serious
     - cdac_weights holds every weight within 0.15 LSB, R within 0.1 of 12. The planted slip was
       checked by extraction: a bridge strap merely beside the top plate pulls R down towards 12
       from the drawn 12.08 and passes, so the planted fault runs the bridge spine over the top
       plate's metal3 column (design notes, CDAC layout).
     - The row cdac_weights (0.121, 0.106 and 0.139 LSB) and the fault
       ``bridge_spine_on_top_plate`` (0.22 to 0.29 LSB), in ``signoff/cdac.toml``.
   * - Back-annotation would drop the wire estimates between the array and the cells that stay
       undrawn.
     - Minor
     - Only the array's own wiring left the top cell. The runs from its pins to the comparator and
       top-plate resets, the bridge resets, and the drivers and input switches keep estimates
       sized from the drawn pin positions (12 fF, 1 fF and 1.5 fF per node at 0.1 fF/um).
     - Reading ``spice/menkap.spice``; every transistor bench and the model take the extraction
       with those estimates.

Review of the model
-------------------

The model as it stood after the drawn array landed was read against the specification's model.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Settling and offset were zero in every model run and kT/C noise was missing. The model
       wrote a settling error and an offset of zero, took no sampled noise, and read the
       comparator's noise as its only block figure, so no model row could show what settling or
       sampling costs.
     - Serious
     - The model takes the DAC's settling time constant from ``benches/dac_settle.sp`` (the
       drivers and the extracted array through the reference's 200 ohm), the comparator's noise
       from ``benches/comp_noise.sp`` and its offset from ``benches/comp_offset.sp``, each run at
       the corner by the sndr, linearity and agree commands, and draws kT/C noise on each top
       plate and bridge node from their capacitance. Each parameter is printed with the run that
       made it.
     - ``tests/test_model.py``: settling within the redundancy costs nothing and 59 % left at the
       strobe costs over 10 dB; one node of 1 pF samples 64.36 uV and 1 LSB rms per top plate
       gives the SNDR of 2 LSB^2 of noise; a 3 LSB offset moves every code by 3; 0.1 LSB of
       comparator noise at a code edge. The rows sndr, model_agreement and dnl of
       ``signoff/menkap.toml`` run with those parameters: 59.01, 59.09 and 58.92 dB, 0.625, 0.75
       and 0.75 LSB, and 0.344, 0.313 and 0.406 LSB at tt, slow and fast (commit 34ed712).
   * - The model's physics lived in Python, and no planted circuit fault moved a model figure.
     - Minor
     - The SystemVerilog model holds the mismatch draws, the network, settling and noise. The
       fault ``bridge_unit_short`` draws and netlists the bridge with three units.
     - The fault, caught by the sndr row at 38.15 to 38.19 dB with R = 15.70 (``signoff run
       signoff/menkap.toml``, commit 34ed712). In a patched copy the array passes DRC and LVS
       (``signoff run signoff/cdac.toml --only drc,lvs``).

Review of the sampling switch
-----------------------------

The switch as it landed with the drawn array was read and run again in every phase, and a trial
on a copy of its deck tried the landed devices in other orders. Figures are from ``signoff sim
signoff/menkap.toml sample_switch --corner C`` of 2026-12-25: the former core at commit 1c07878,
the rebuilt one at commit 0894cc5 (schematic with the extracted array); the crossings are from
``make crossings`` at commit bb606e3.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The stress figure judged a fixed list of node pairs, mostly while tracking. It never saw
       the start-up device take 2.85, 2.71 and 2.96 V across its thin oxide at every hold edge
       at tt, slow and fast, and its -0.139 V at tt came from a control device that was still
       off.
     - Serious
     - The bench reads every MOS device of the cell from the simulated netlist and judges
       gate-source and gate-drain at every instant and drain-source while the device conducts
       (over 100 nA W/L), each against its own rating, and names the worst device and instant.
       The core was rebuilt: every device that sees the boosted gate against a rail is thick
       oxide, and the pass device is gated by sample_b, so no control node floats or follows the
       input.
     - ``tests/test_switch.py`` (exact margins, drain-source only while conducting, thick oxide at
       5 V, the worst of two devices in both orders, missing or garbled data). The row
       switch_stress: -1.048 V on the former core at tt, +0.175, +0.136 and +0.226 V on the new
       one at tt, slow and fast, +0.134 V or more at the nine crossings. The planted fault
       ``pass_device_thin_oxide`` (the pass device in thin oxide) fails it at -1.068 V.
   * - The hold edge pulled the input down: the base fell while the boosted gate still held the
       input device on, and at slow the pin fell from 1.26 to 0.97 V for 3 to 5 ns; the base
       went to -0.15 V.
     - Serious
     - Break before make. The gate discharge is limited to 12 to 28 uA, the pass device lets go of
       the gates once boost is within a thick-oxide threshold of VDD, and a thick inverter on the
       gate enables the base pull-down only once the gates are below about 0.8 V.
     - The rows switch_kick and switch_gates_off: 0.073, 0.061 and 0.119 pC returned to a pin at
       tt, slow and fast against 0.5 pC (0.63 pC on the former core at tt), and the gates within
       5 uV of ground at the end of every hold. The bench prints the gate and boot voltages at
       every hold end and the lowest nets against the input's own excursion; the junctions that
       still go beyond it at the edges are listed in ``signoff/pending`` (switch_junctions).
   * - No order of the landed devices kept the pins within 50 mV, and a voltage at the pins
       mostly measures the bench's source.
     - Serious
     - The figure is the charge that each hold edge returns to each pin, the pin current
       integrated from 2 ns before sample falls to 150 ns after, at both input extremes, with a
       limit of 0.5 pC.
     - ``tests/test_switch.py`` (a known pulse gives its charge and sign, a window past the run
       fails). The row switch_kick at every corner.
   * - Three sizing comments gave the wrong reason (the discharge cascode, its pull-down and the
       input device), and the design notes blamed the input's excursion below VSS for the
       stress figure.
     - Minor
     - The former devices are gone. Every device of the new core carries its reason beside it in
       ``xschem/bootstrap.sch``, and the design notes say which device the old figure came from.
     - Reading the schematic and the design notes (Sampling switch).
   * - The crossings that the specification asks for before the corners close had been run
       only in part (slow at 85 C, fast at 0 C and fast at 1.62 V).
     - Minor
     - ``benches/crossings.toml`` holds all nine crossings and ``make crossings`` runs every
       block's shortest bench at each of them, outside CI.
     - The recorded runs (design notes, Crossings). One case misses a row: a bridge node at
       -1.95 mV at sf_high in the end-of-scale conversions, listed in ``signoff/pending``
       (crossings_open).

Review of the model's statistics
--------------------------------

The model, its statistics, the datasheet and the logic flow were read again after the switch was
rebuilt, and the model was run on independent sets of draws. Figures name their runs; "hand run"
is ``signoff sim signoff/menkap.toml BENCH --corner C`` of 2026-12-25 on the sources of the commit
that brought these fixes, with the extracted array.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The twenty draws of the sndr row were not independent: draw k seeded Icarus's
       ``$dist_normal`` with 1000 + k, and for consecutive seeds that generator's first uniforms
       differ by 69069 / 2^32, so the first normal (the P half's 17-unit capacitor, the largest
       contributor) is negative 27 times in the 40 seeds from 1000. Independent sets of 20 draws
       at fast gave a second lowest of 58.15 to 58.79 dB against the bench's 58.92 dB.
     - Serious
     - Every capacitor of every draw is a unit normal of its own, drawn in numpy from a generator
       seeded for that draw alone through numpy's SeedSequence, which also gives the draw's noise
       seed; the draws are written to a file that the model reads, line by line with its name.
     - ``tests/test_model.py``: over the bench's twenty draws each capacitor's spread, the
       correlation of a capacitor with itself in the next draw, the correlation between draws and
       each capacitor's sign balance are within a factor of two of what independent normal draws
       give; the former generator's first capacitor is 5 standard deviations off balance over 400
       consecutive seeds (``tests/cases/consecutive_seeds.sv``) while none of the new draws is 4
       off; a normal of +1 on one capacitor moves that capacitor and R by their known amounts and
       nothing else; a draw file out of order, short, garbled or long fails. The sndr row on the
       new draws at fast: 58.74 dB, lowest 58.55, median 59.33 (hand run).
   * - The 12-bit ordering test could not tell a model that ignores one side: with 1 % on each
       capacitor whatever its size the LSB side sits near ideal, and dropping its mismatch gives
       11.92 ENOB, nearer the reference thesis's 11.88 than the model's own figure.
     - Serious
     - The test keeps the literal case for the order and bounds each of its figures loosely
       (0.7 ENOB) about the thesis's; it adds the per-unit law, the product's, with the binary
       12-bit array as a known answer, and per-part known answers that no noise blurs. The model
       takes a unit sigma for each part and prints the MIM capacitance that its network holds for
       every capacitor.
     - ``tests/test_model.py``: binary, 1 % a unit, 11.64 ENOB against the thesis's 11.46 (bound
       0.3); split, 1 % a unit on one part, 9.61, 11.51 and 11.94 ENOB, each within 0.3 of the
       figures of independent draws that this review quoted (9.55, 11.59, 11.93); literal, 8.47,
       11.51 and 11.80 (thesis 8.91, 10.96, 11.88); with a unit sigma on one part, each capacitor
       of that part spreads by the unit sigma times the square root of its units within 15 % over
       200 draws, and every other capacitor stays at its units exactly. The test prints every
       figure beside the thesis's.
   * - The DNL row came from one draw (0.406 LSB at fast), while over the twenty draws at tt the
       largest DNL ran from 0.25 to 0.88 LSB; the datasheet's spectrum was the median draw, not
       the one that sets the row.
     - Minor
     - The linearity bench runs its ramp on each of the sndr bench's twenty draws, takes the
       second worst for the row and prints the best, median and worst; each bench names the draw
       that sets its row, and the datasheet plots that draw and checks the name against the
       figures.
     - ``tests/test_datasheet.py`` (the second worst of a log, ties to the lower draw, a log that
       names another draw fails). The dnl stretch row at tt: 0.656 LSB, best 0.375, median 0.516,
       worst 0.781 (hand run), unmet and listed in ``signoff/pending``.
   * - The datasheet checked the hashes of the benches, netlists, layout and compiled logic, but
       not the model's sources, the Python benches or the configurations, so a run made before a
       model change could be documented as current.
     - Minor
     - Every command bench prints the hash of each source it runs from (``menkap/``, ``model/``,
       ``rtl/``, the benches, the top cell, the flow's settings and ``signoff/*.toml``), and the
       datasheet refuses a run whose printed sources differ from the working tree, or lack one
       or have one more.
     - ``tests/test_datasheet.py`` (a changed model source, a source added or removed, a bench
       that prints none or has no run).
   * - The flow's slack came from ``estimate_parasitics -global_routing`` on the final database,
       not from the routed design's extraction.
     - Minor
     - ``scripts/flow.sh`` times the routed design with the flow's own OpenRCX extraction
       (``6_final.spef``), prints which parasitics it used, and stops if a net is only partly
       annotated. Eleven drivers have no extracted parasitics: six unused adder sums with no
       load, the clock tree's four load cells and a tie cell, with no net.
     - The flow bench (hand run): 0.596 and 0.173 ns of slack at slow and fast on the
       extraction, against 0.61 and 0.18 ns on the estimates (sign-off run at commit 7ac8352),
       with the annotation report in ``slack_slow.log`` and ``slack_fast.log``.

Review of the drawn array's extraction
--------------------------------------

The drawn array was read again with its extraction, one unit extracted alone, and the macro's
floorplan. Figures are from ``signoff run signoff/cdac.toml`` (the cdac run) in the CI run at
commit 1bcfee1, which redrew the array, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 28 8 34 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Magic's rules count metal4 over a unit's own capm as coupling to its metal3 and to the
       substrate, which the capm shields in silicon: 48 strapped units put about 18 fF on each
       bridge node, and without those terms R was 12.004 (0.007 LSB) against 12.073 (0.121 LSB) as
       signed off.
     - Serious
     - The row stays judged on signoff's extraction. The cdac bench (now ``python3 -m
       menkap.cdac``) also prints R, the weight error and the bridge-to-top bypass with the terms
       taken off, node by node, as one unit extracted alone by the layout script gives them. The
       straps moved into the gap between the rows of each pair, each unit reaching its strap by one
       via and a stub: the terms fell from 0.94 and 0.35 fF to 0.15 and 0.06 fF a unit.
     - ``tests/test_cdac.py`` (the terms come off the capacitor between the same nets, for every
       unit, bridge units included; a missing capacitor or terms larger than it fail). The cdac
       run: 0.020, 0.018 and 0.023 LSB at tt, slow and fast on the extraction, 0.0045, 0.0041 and
       0.0053 LSB without the terms; bypass 3.31 fF, 2.73 fF without them.
   * - The planted layout fault was caught through those terms: 0.22 to 0.29 LSB, of which its
       physical part alone gave 0.11 to 0.13 LSB.
     - Serious
     - A new slip, ``bridge_capm_pulled_in``: every bridge unit's capm 15 nm inside its square
       (5.97 um, within LVS's 1 %), so the layout passes DRC and LVS with a bridge 1 % short. The
       spine fault no longer fits the floorplan and is dropped.
     - The fault in ``signoff/cdac.toml``; in a patched copy the cdac bench read 0.195, 0.190 and
       0.200 LSB on the extraction and 0.180, 0.177 and 0.182 LSB without the terms, R = 12.11
       (``signoff sim signoff/cdac.toml cdac`` at each corner, 2026-12-25).
   * - The cdac deck left out the top cell's estimates on the array's nodes, and extracted wiring
       does not move with the capacitance corner: with both, fast read 0.145 to 0.152 LSB.
     - Serious
     - The bench adds the top cell's estimates on the same nodes (read from ``spice/menkap.spice``)
       and prints the weight error with the extracted wiring 10 % above and below nominal. The
       array is centred: the bridge node's load to ground is balanced by a bridge-to-top finger of
       one eleventh of it, both wiring, so the balance holds at every corner and with the wiring off.
     - The cdac run: with the wiring 10 % up 0.021, 0.019 and 0.024 LSB, down 0.019, 0.017 and
       0.021 LSB at tt, slow and fast.
   * - The bridge units saw other neighbours than the units they are compared with: 2.0 um on one
       side, a split shield on the other, and no dummy above, where the top plate left the ring.
     - Minor
     - The bridge column has 1.5 um to a dummy on both sides and the closed ring above and below;
       the top plate leaves through a via stack in the top channel and runs in metal5 over the top
       ring. The split shield is gone, as no strap crosses a shield's face. The MSB units are dealt
       so that every capacitor of four units or more has a pair in each row.
     - DRC and LVS of the cdac run; the layout picture (``doc/cdac_layout.png``).
   * - The floorplan ran each top plate about 120 um past its own bridge pin to a central
       comparator, and one VSS pin served both halves.
     - Serious
     - Mirrored halves with the MSB blocks at the axis: top_p and top_n leave 6.8 um either side of
       the axis, the bridge pins and their resets sit over the outer LSB blocks, each half has a
       VSS pin, and the bottom-plate pins are on the lower edge. The top cell's top-plate estimate
       falls from 12 to 2 fF, and its bridge-node estimate goes.
     - ``spice/menkap.spice``; in the CI run at 1bcfee1 the ramp rows gave 0, 0.875 and 0 LSB, the
       end codes 0 LSB with the DAC nodes at least 0.041 V, switch_settling 0.0020, 0.0025 and 0.0042
       LSB, and sndr 59.10, 59.08 and 59.09 dB at tt, slow and fast.
   * - cdac_weights could not be judged on drawn loads: the run from the bridge pin to its reset
       switch in another cell was never extracted, at 0.0057 LSB a fF at fast.
     - Serious
     - The top-plate and bridge resets (9 um nfet_01v8 and 2 um nfet_01v8_lvt) moved from
       sample_switch into cdac, which gains reset_top and vcm. signoff/cdac.toml lists the
       comparator and the bias cell only; benches/dac_loads.sp measures each node with the array,
       and the model takes the loads as that less its own network (53.8 fF on each top plate and
       1.2 fF on each bridge node at fast, as before).
     - ``tests/test_model.py`` (kit transistors in the cell are left to the load bench, other
       elements fail; a half's own node capacitance); LVS of the cell with its four switches. The
       row stays pending until the comparator and the bias cell are drawn.

Recorded runs
-------------

Dead converter (first review, third finding). In a copy of the project with
``tests/faults/bias_held_off.patch`` applied, which ties the bias cell's PD input to VDD,
``make all`` and then ``signoff sim signoff/menkap.toml wake --corner tt`` (2026-12-24, schematic)
gave the codes 615, 1023, 0, 0 and 1023 for the ideal codes 768, 85, 597, 960 and 298, and printed
``wake_us = 28``: the length of the run after PD release. The wake row fails it. The same case
with the wake bench that releases PD at two clock phases (2026-12-25, commit 3bca1c7, schematic)
printed ``wake_mid_us = 28`` and ``wake_edge_us = 28.06``, the run length after each release, and
``wake_us = 28.06``.
