Design notes
============

Each note records a failure met while building the converter, its cause and the fix. Figures
name the run that gave them. "Sign-off run" means ``signoff run signoff/menkap.toml`` of
2026-12-25 at commit 3bca1c7, on the schematic, unless a note names the drawn array. "cdac run"
means ``signoff sim signoff/cdac.toml cdac`` on the extracted array, loaded by the schematics of
the reset switches and the comparator, and, from the mirrored floorplan on, on the extracted array
with its reset switches, loaded by the comparator's schematic.

Weight search
-------------

- The plan's first-cut array (MSB units 20, 10, 4, 3, 2) tolerates a settling error of only
  0.125 of a step on its weakest step. The search ranks legal arrays by unit count, bridge,
  settling tolerance and MSB-side margin, and chose MSB units 17, 10, 6, 4, 2 with LSB units 20,
  11, 6, 3, 2, 1, dummy 1 and bridge 4 (87 units a half, R = 12, tolerance 0.225). This changes
  the architecture, so the common-mode path of its neutral mask was checked again
  (``test_common_mode_stays_in_the_comparator_range``): the top plates move from -18 to +102 LSB
  (-0.04 V to +0.24 V), inside the comparator's range of -0.1 V to +0.35 V.
- That neutral mask split the whole array in half by weight, but left 28 of the 44 LSB-side units
  at GND. Near full scale this held the bridge node about 0.15 V below where a balanced LSB side
  puts it (a static calculation of the charge on the two nodes gave 0.006 V against 0.156 V at
  0.6 V input common mode, and -0.093 V against 0.057 V at 0.7 V). The mask now splits the LSB side
  exactly (20 and 2 at GND, 11, 6, 3, 1 and the dummy at VREF) and the MSB side as near as its unit
  counts allow (17 and 2 at GND, 19 of 39 units), so the neutral state sits 6 LSB above VREF/2
  and the common mode moves from -12 to +108 LSB (-0.03 V to +0.25 V) during the search
  (``test_chosen_neutral_mask``, ``test_common_mode_stays_in_the_comparator_range``). The dummy
  stays at VREF, so the drivers did not change for it.

Unit capacitor
--------------

- With the larger of the kit's two MIM mismatch figures (2.8 % of the area and perimeter
  capacitance over the square root of the unit's area, 0.70 % for a 4 um unit), the 4 um array
  missed the sndr row: the second lowest of 20 draws was 56.50, 56.63 and 56.19 dB at tt, slow and
  fast. The same model gave 58.46, 58.52 and 58.31 dB with 6 um units (0.47 %). These were model
  runs of ``python3 -m menkap.model sndr`` started by hand with the variables, header and netlists
  that signoff gives it, before the model's cell list held the bias cell; the sndr row's own figures
  are in the README. We take 6 um, the smallest whole-micron unit that keeps 58 dB at every corner.
  The switch widths, boot capacitor, drivers and wire estimates scale with the unit's area or
  side, and the array is about 16,900 um^2 with a ring of dummy units round each half
  (``python3 -m menkap.weights``, an estimate until the array is drawn).
- The model read the unit capacitance as the constant part of the kit's expression, so every
  corner took the typical 34.4 fF. It now evaluates the expression at the corner: 75.6, 87.0 and
  65.3 fF for a 6 um unit at tt, slow and fast, equal to what ngspice gives for one unit in an AC
  run at each corner.

DAC drivers
-----------

- With the balanced mask and 6 um units, conversions at 98 % of full scale and 0.7 V input common
  mode still took the top plates to -0.40 V and the bridge nodes to -0.45 V for 10 to 30 ns after
  drive rose (``signoff sim signoff/menkap.toml ends --corner tt``, schematic), although the
  settled level was about +0.06 V. The plates bound for VREF were dragged down with the top
  plate while their neighbours fell to GND: the NMOS pull-down, with the full supply on its gate,
  was about six times stronger than the PMOS pull-up from VREF, and a 10-unit plate held at VREF
  fell from 1.10 V to 0.22 V within a nanosecond. What was tried, each with the same run:

  - pull-downs enabled one inverter after the pull-ups: -0.42 V;
  - the same, with the slow ramp of a long PMOS on the pull-down enables: -0.25 V, because the
    NMOS still turned on within a few ns once its gate passed threshold;
  - PMOS 2.6 times wider: -0.37 V;
  - NMOS three times weaker again, by a longer gate: -0.16 V (L = 1 um), +0.017 V at tt and
    -0.015 V at fast (L = 3 um), +0.003 V at tt and -0.029 V at fast (L = 4 um). At fast the low
    point had moved to the first decision, where the long gates' channel charge kicked the
    bottom plates as the level inverters switched.

  The drivers now match pull-up and pull-down per um^2 of MIM: 16.3 nm of PMOS per um^2, and the
  NMOS at the same strength with the least gate area (0.42 um wide, 0.35 to 7 um long). The
  pull-downs are enabled one inverter after the pull-ups. The lowest node is then +0.068 V at tt
  and +0.040 V at fast, and every end code is exact (``signoff sim signoff/menkap.toml ends
  --corner fast,tt``, schematic). The ramp codes at tt stayed within 0.875 LSB.
- The drivers are drawn by ``xschem/dac_driver_layout.tcl`` as one row under the array, 413.6 x 14.7
  um (6,080 um^2), the width and axis of the array. The script reads every device size from the
  schematic's netlist and the x of each bottom-plate pin from the drawn array, and puts each output
  pin on its top edge at exactly that x. The MSB-side slices sit next to the two enable inverters at
  the axis and fan outward in pin order; the LSB-side slices sit at the outer ends with the dummy's
  neutral driver last. VREF enters through a 3 um pad at the axis onto a 1.6 um strap in metal1 and
  metal2 that runs under every pull-up's source row. The first draw put the routing channel's top
  vias within 1.34 um of the array's lowest MIM units when the two cells abut (capm.11 in Magic's full
  rules, run on the two placed together); the cell's top edge was raised, which is why it is 14.7 um
  tall. Each slice reaches its pin through a single via from metal1 to metal3; a second cut was not
  tried.
- ``signoff/dac_driver.toml`` judges the drivers' own row, dac_settled: the largest step (step 1,
  204 LSB) of ``benches/dac_settle.sp`` on the extracted drivers, array, comparator and bias cell,
  its distance from the final level at the strobe, 146 ns after the logic edge. It reads 0.00009,
  0.0021 and 0.00005 LSB at tt, slow and fast against 0.1 LSB (CI run at commit 74bb079). The row stays in ``signoff/pending`` until the sampling switch, whose input switches load
  the plates in that bench, is drawn.

Logic and co-simulation
-----------------------

- XSPICE vectors of digital nodes broke on node names with brackets (``dac_p[3]``). The digital
  side of the top cell uses plain names (``d_dac_p3``) and only the analog nets keep the buses.
- Icarus does not take an unpacked array as a parameter. The generated weights are one packed
  vector, ``WEIGHTS``, eight bits a step.
- ``splitnets -ports`` in Yosys split the ports of the gate-level netlist, and the activity
  wrapper's ``.*`` connection no longer matched. The synthesis script keeps the buses.
- In the behavioural model an input that lands exactly on a code edge can resolve either way.
  The logic bench offsets its inputs by 0.005 LSB so that the ideal code is defined.

Benches
-------

- A command bench simulates only the cells that it lists, so the kit's buffer and inverter cells
  must be named in its ``cell`` list beside the five analog cells.
- ngspice's ``meas`` inside ``.control`` can't use ``par()`` expressions. The power and
  power-down decks compute their averages from ``let`` vectors instead.
- The first flow constraint applied the 1 ns clock uncertainty to hold as well, so the fast
  corner failed hold. Setup and hold uncertainty are now set apart (1.0 ns and 0.05 ns).
- The ramp, wake and end-of-scale decks ran ``tran 5n`` with no maximum step, which can leave a
  balanced latch looking metastable. Each now sets its maximum step, and the ramp deck was run
  once at 0.5 ns against 5 ns (``signoff sim signoff/menkap.toml convert -D
  convert_deck=convert_fine --corner tt`` against the sign-off run's convert at tt, schematic,
  2026-12-25): the nine codes were the same, and the 108 decision times, strobe to latch outputs
  VDD/2 apart, agreed within 30 ps (0.45 to 1.17 ns). The fine run took 10.7 minutes of one core
  against about 2.6, so the benches keep 5 ns.
- The same check on the extracted array (the same command at commit 4f51b9d, against the
  sign-off run's convert at tt at d3754d4) gave the same first eight codes and 887 for the last
  one, where the 5 ns run gave 888 for an ideal 888 (input +0.8817 V, ideal code 888.2). Both
  are within the row, 0.875 and 0 LSB after the mean. The 108 decision times agreed within
  76 ps, the largest in the last conversion's final steps (0.45 to 1.30 ns). The fine run took
  8.2 minutes of one core.
- Wake is now run with PD released at two clock phases: 62.5 ns after a rising edge, and 3 ns
  after one, which the synchroniser just misses. The first valid code came 7.752 and 7.812 us
  after release at every corner (sign-off run), so the second is the figure.

Comparator
----------

- The first comparator showed about 3 mV of hysteresis on the offset ramp: -3.8 mV ramping up and
  +2.0 mV ramping down with no mismatch. The SR latch's NAND inputs hung straight on the StrongARM
  outputs, and a NAND gate's input capacitance depends on the state that the latch holds, so each
  decision loaded the two outputs unequally for the next. Each StrongARM output now drives two
  minimum inverters before the SR latch, the same load whatever the latch holds. With ideal
  buffers in their place the hysteresis fell to about 1 mV, which pointed at the next cause.
- With the buffers in, the latch decided against its input: with +17 mV in (110 mV across the
  preamplifier outputs) the wrong side fell. The clocked tail (2 um, L = 0.15 um) emptied both
  x nodes in well under a nanosecond, and the falling x node kicked the opposite output through
  the cross-coupled device's gate-source capacitance before conduction on its own side could
  act. A weak tail (0.5 um, L = 0.5 um) and a wider cross-coupled NMOS pair (2 um) let the input
  pair's current difference set the race: hysteresis 0.09 mV, and 30 mismatch samples gave
  3-sigma bounds of -7.3 and +8.5 mV at tt (``signoff sim signoff/menkap.toml comp_offset
  --corner tt``, schematic).
- At the fast corner the same latch still decided against its input: with no mismatch the offset
  ramp gave -17.6 mV ramping up and +20 mV ramping down, and 30 samples gave a 3-sigma bound of
  -27.8 mV (``signoff sim signoff/menkap.toml comp_offset --corner fast``, schematic). At 1.98 V
  the 0.5 um tail still emptied the x nodes fast enough for the Cgs kick to win. A longer tail
  (0.42 um, L = 1 um) and a smaller cross-coupled NMOS pair (1 um, less Cgs) brought the hysteresis
  without mismatch to about one ramp step (0.625 mV) at every corner: up and down thresholds of
  -0.09/+0.09 mV at tt, -1.3/+1.3 mV at slow and -0.7/+0.7 mV at fast. A pair of 0.5 um gave about
  the same hysteresis but a 3-sigma offset of 11.7 mV at fast against 10.2 mV with 1 um. The
  decision that flips on the ramp, under 0.625 mV of input, takes at most 15.4 ns from the
  buffered strobe over 30 samples at tt, 9.9 ns at slow and 9.9 ns at fast (comparator_decision
  row, same runs).
- The noise bench's second run, with the latch held at its decision point, printed less noise at
  the slow corner than the preamplifier alone (122 against 140 uV): the active latch pair loads the
  preamplifier outputs and narrows their band. The latch's share is then taken as zero, so the
  figure is the larger of the two runs (140 uV). At fast the latch adds 293 uV to the
  preamplifier's 152 uV, 331 uV in all, under the 350 uV of the plan's budget (``signoff run
  signoff/menkap.toml``, 2026-12-24, schematic). Holding la and lb at VDD - 0.5 V is one choice of
  decision point; the latch's gain there ranges from 4.8 at tt to 44 at slow.
- The noise bench's latch share was taken at one held point through the gain of a stage biased
  where it regenerates, and read zero at slow. The bench now holds the x nodes at five points
  along the fall that a 5 ns transient at the corner shows, with the strobe high, refers the
  latch's own density through the preamplifier's gain of the same run, and weights it by the
  integration window (sinc squared of pi f T, where T is the time to the latch outputs' first
  50 mV) up to 10 GHz, because the window still passes noise above 1 GHz. A held node integrating
  over its own RC gave only 46 to 56 uV of latch noise, against a window of 0.3 to 1.1 ns. The
  bias cell now biases the comparator. The latch is the larger share: 217, 211 and 236 uV
  against 139, 142 and 147 uV from the preamplifier, 258, 254 and 278 uV in all at tt, slow and
  fast (sign-off run). The worst point is the last, where the cross-coupled pair takes over, so
  the figure leans high. The offset bench takes its bias and common mode from the bias cell too:
  30 samples give 3-sigma bounds of -9.7 and +8.4 mV at tt.
- The offset deck measured against ``v(vdd)`` without saving it, so every run failed its first
  measure. The deck now saves the supply.
- The comparator is drawn by ``xschem/comparator_layout.tcl``, 22.4 x 35.4 um (793 um^2). The input
  pair is split into 3 um fingers in two rows, ABBA over BAAB, with a shorted dummy finger at each end
  of each row and a p-tap ring round it; inp and inn enter at the bottom edge 6.8 um either side of
  the cell's axis, straight above the array's top-plate pins, with equal metal3 runs. The PMOS loads
  are in two rows of 2.25 um fingers, ABDCAB over BACDBA (the diode loads four fingers each, the
  cross-coupled ones two), with dummies in an n-tap ring. The bias diode sits on the axis between
  the two halves of the tail, and the StrongARM latch, the buffers and the SR latch are mirrored
  about the axis. The extraction is close to symmetric (inp 11.13 and inn 11.01 fF, om 26.4 and op
  26.2 fF, la and lb 3.51 and 3.50 fF); the SR latch's crossover runs at two heights, so qa has
  4.59 fF against 4.27 fF on qb. The tail is drawn as two devices of 7 um, which LVS merges into
  the schematic's seven fingers of 2 um.
- The schematic's estimates of 5 fF on om and op and 2 fF on la and lb left it when the cell was
  drawn: the extraction holds the real wiring, and an ideal capacitor fails LVS. The preamplifier
  outputs carry 26 fF of wiring and junction, five times the estimate, which narrows the
  preamplifier's band. The .noise estimate of the extracted comparator is 172, 159 and 201 uV at tt,
  slow and fast against 258, 254 and 278 uV on the schematic, the latch's share falling most (122
  against 217 uV at tt): the wider window (0.49 against 0.44 ns at tt) and the narrower preamplifier
  band both cut what the latch adds. Its nominal offset, the systematic part that the layout adds,
  is +0.54, -0.09 and -0.09 mV, and 30 samples at tt give 3-sigma bounds of -7.30 and +7.88 mV
  (``signoff run signoff/comparator.toml`` in the CI run at commit ce3564b). In the macro's sign-off
  run of the same commit the preamplifier's share is 121, 120 and 131 uV and the latch's 122, 104 and
  152 uV at tt, slow and fast.
- The former schematic was a grid of labelled devices. The sheet is now drawn with wires,
  preamplifier, latch and SR latch left to right with the pair on the preamplifier's axis; its
  coordinates were placed once by a throwaway script from the former sheet, and the sheet itself
  is the source from then on. A comparison of both netlists, device by device and pin by pin, found
  the same 39 devices on the same nets.

Sampling switch
---------------

Each side's bootstrap core is drawn by hand in ``xschem/bootstrap.sch`` and instantiated twice by
the generated ``xschem/sample_switch.sch``, beside the 24 input switches. The reset switches of the
top plates and bridge nodes, once part of this cell, are drawn in the cdac cell (CDAC layout), so the
stress figure of this bench no longer covers them; they see at most VDD. The pass
device is a thick-oxide PMOS whose gate is sample_b itself, so no node has to follow the input to
keep it on. Every device whose gate or channel can see the boosted gate against a rail, and the
sample inverter whose input takes the kit buffer's edges, is thick oxide; the thin devices are the
input device, which sees at most the boot voltage, and the input switches. At the hold edge the
gate discharge (thick, L = 1 um) pulls the gates down at 12 to 28 uA, the pass device stays on only
while boost is more than a thick-oxide threshold above VDD, and en, a thick inverter on the gate,
lets the base pull-down empty the boot cap's bottom plate only once the gates are below about
0.8 V. The boot cap is recharged from en. The notes below are in the order the failures were met;
those before the rebuild concern the former core (control node, start-up device and cascoded
discharge, all thin oxide).

- The switch bench printed a stress of 2.18 V at tt: at the start of hold the gate pull-down's
  cascode saw the boosted gate (about 2.9 V) on its drain while a strong pull-down had already
  taken its source to ground. A wide cascode (4 um) and a weak pull-down (0.42 um) keep the
  cascode node near VDD - Vt as the gate falls (1.83 V across it). The stress still printed was
  put down to the base node's dip to -0.19 V at the start of tracking and to the input 60 mV
  below VSS (``signoff sim signoff/menkap.toml sample_switch --corner tt``: stress_v = 1.99 V,
  schematic). That reading was wrong, see the note on the stress figure below.
- The switch bench let the top plates float while the drivers moved the plates to the opposite
  level, so each sample only undid that move and the reset switches never saw a real kick; and an
  ideal 0.75 V source behind 300 ohm stood in for vcm. The bench now holds the top plates at vcm
  while the plates move, as a conversion of the opposite full scale leaves them, and takes vcm
  from the bias cell with the comparator on the top plates. Settling stays within the row:
  0.037, 0.024 and 0.064 LSB at tt, slow and fast; the stress margin reads -0.19, -0.27 and
  -0.18 V (``signoff sim signoff/menkap.toml sample_switch --corner C``, schematic).
- The stress row has had three attempts. First, the wide cascode and weak pull-down above
  (2.18 V to 1.99 V of stress at tt). Second, a timed hold: a NAND and a NOR on sample and a
  delayed sample emptied the boot plate before the gates were pulled down, so that a gate fell
  from vin + VDD to VDD through the boot cap first. The cascode's stress fell (1.88 V to 1.53 V
  at slow), but the base pull-down then fought the input device, which the boosted gate held on:
  the base stood at 0.41 V and drew 200 uA from the input for as long as the delay lasted, and
  the margin was still -0.26 V at slow. It was taken out. Third, a boot cap of 16 units in place
  of 10, against the base node's dip at the start of tracking: the margin fell to -0.33 V at
  slow, as the gates rose higher. What is left is the topology: at the start of hold the gate
  discharge cascode holds the boosted gate, vin + VDD, above its own source at VDD - Vt, so it
  sees vin + Vt, 1.9 V with the input at 1.26 V. The input 60 mV below VSS was also blamed, but
  the bench's figure at tt and fast came from another device (next note). The row stayed unmet
  at -0.27 V at slow until the core was rebuilt.
- Resized for the 6 um unit, with only the switches, boot cap and pass device scaled, the slow
  corner printed a settling error of 21.25 LSB (``signoff sim signoff/menkap.toml sample_switch
  --corner slow``, schematic). The side whose input rose boosted about 80 ns after the other, so
  the top plates took their kicks one at a time, vcm fell to about 0.43 V, and top_p was still
  60 mV off when the sample was taken. The control node's pull-down now scales with the pass
  device (0.94 um), both sides boost together, and slow settles to 0.002 LSB.
- Two runs of the same switch deck printed different plate voltages and a vcm 13 mV apart at
  t = 0. A run through signoff loads its start-up file, which sets ngspice's hsa compatibility
  mode that the kit's models need, and a hand run of the same deck does not: with the mode the
  operating point gave vcm = 0.7533 V, without it 0.7668 V. The deck now stops with an error
  outside that mode. Its operating point also left the comparator's SR latch balanced at
  mid-rail; a nodeset starts it set and the bias cell at its running state. Two runs at tt then
  printed the same figures to every digit, and a tenfold finer maximum step (0.1 ns) moved the
  settling figure from 0.0105 to 0.0105 LSB (0.010539 against 0.010453).
- The settling figure was read at reset_top's 0.9 V crossing, in the 0.5 ns dip that both plates
  take as the reset switches open. It is now the mean of each plate's held difference from 10 to
  20 ns after the fall, against the source at the fall.
- At the end of tracking the boot cap's bottom plate is grounded at once, while the switch gate
  still falls through the weak gate discharge for about 3 ns. The input device, held on by the
  gate, pulls vin and every bottom plate down with it: near full scale the plates fell from
  1.288 V to 0.84 V after the top plates had opened (an ends run at tt with the bottom plates
  saved). The held charge does not change, but the side's common mode does. A weak base
  pull-down (0.42/4 um) left the plates 0.18 V low instead. Once the drivers were matched it made
  no difference to the lowest DAC node (0.0680 V at tt and 0.0398 V at fast either way) and cost
  stress margin (-0.305 V against -0.231 V at slow), so the 1 um pull-down stays (``signoff sim
  signoff/menkap.toml ends`` and ``sample_switch``, schematic).

- The stress figure looked at the wrong devices. The bench judged a fixed list of node pairs,
  most only while a mask taken from sample at the cell input said the switch tracked. At every
  hold edge the thin start-up device (gate on sample, source on the boosted gate) had 2.85, 2.71
  and 2.96 V across its oxide at tt, slow and fast for 1 to 4 ns, which no pair covered, and the
  printed -0.139 V at tt and -0.128 V at fast came from the control device's drain-source in the
  first nanosecond of tracking, while it was still off and the control node was lifted to about
  2 V as its pull-up let go. The bench is now a command, ``python3 -m menkap.switch``: it reads
  every MOS device of the cell from the netlist that was simulated, saves its terminals and drain
  current, and judges gate-source and gate-drain at every instant and drain-source while the
  device carries more than 100 nA W/L, each against its own rating (the corner's VDD for thin
  oxide, 5 V for thick). On the former core it printed -1.048 V at tt, the start-up device at
  2.848 V, and a hold-edge kick of 0.63 pC into the pin held at 1.26 V, where the base pull-down
  drew 0.37 mA through the still-conducting input device and pulled the pin to 0.89 V
  (``signoff sim signoff/menkap.toml sample_switch --corner tt``, 2026-12-25, on the core of
  commit 1c07878, schematic with the extracted array).
- The rebuild kept the control node at first, with its path to the base broken by a device on
  sample. At slow an NMOS on sample passes only about VDD - Vt, so the control node stayed near
  0.8 V under a boost of 2.64 V, 1.87 V across the thin pass device's oxide; a transmission gate
  mends that. Every thin device gated by sample or sample_b then read 10 to 60 mV over its rating
  from the edges themselves (the sample inverter's Miller kick lifted sample_b to 1.84 V at tt),
  and the control node, floating for the first 100 ps of tracking, was kicked to 1.84 V over a
  gate at ground. With the pass device thick and gated by sample_b, the control node, its keeper
  and the start-up device are gone. A thick start-up device alone had lifted the gate to only
  0.83 V at tt, and tracking settled 309 LSB off (standalone runs of the switch deck under
  ``/tmp``, not kept).
- As the pass device moves the boot charge into the gates at the start of tracking, the base was
  pulled to -0.30 V at tt against a weak base pull-down. A slower fall of sample_b (inverter
  NMOS L = 1 um) and a 4 um pull-down keep it at the input's own level. With L = 2 um the base
  was fine, but the inverter's channel charge pulled sample_b to -0.21 V at every hold edge.
- Charged from VDD, the boost well sat 0.25 V below the charging device's VDD terminal for the
  whole 625 ns whenever a low input left boost below VDD. The charging device now takes its
  charge from en, which is low while tracking and high in hold.
- The rebuilt switch (``signoff sim signoff/menkap.toml sample_switch --corner C``, 2026-12-25,
  commit 0894cc5, schematic with the extracted array) has a stress margin of +0.175, +0.136 and
  +0.226 V at tt, slow and fast, the worst device an input switch at the hold edge. Each hold edge
  returns 0.073, 0.061 and 0.119 pC to a pin, the gates are within 5 uV of ground at the end of
  every hold with the boot caps at VDD, and settling is 0.0017, 0.0025 and 0.0031 LSB. A run at a
  tenfold finer maximum step (0.1 ns) at tt gave a margin of 0.1754 against 0.1753 V, a kick of
  0.0729 against 0.0734 pC and settling of 0.0019 against 0.0017 LSB (the same command on a copy
  with step_limit = 0.1n).
- Junctions are not all met. At the hold edge sample_b goes 0.10 to 0.12 V below ground for about
  120 ps, from the inverter's own edge, and en stands 0.14 to 0.18 V above the boost well for up to
  5 ns, because the base falls faster than en can refill boost through the charging device, against the
  input's own excursion of 0.07 to 0.08 V; and the 1-unit bottom plates dip to -0.14 to -0.19 V
  when drive falls and the drivers release them, which forward-biases the input switches' drains
  (sign-off run at commit 7ac8352, and the crossings). The bench prints ``junction_forward_v``,
  ``lowest_inner_v`` and ``input_lowest_v``, and the case is listed in ``signoff/pending``.

Switch layout
-------------

The sampling switch is drawn by ``xschem/sample_switch_layout.tcl`` as one strip, 413.6 x 13.0 um
(5,387 um^2), the width and axis of the array and drivers above it. Each input switch sits under the
bottom-plate pin it serves, the five largest of each half beside the axis and the seven smaller at the
outer end, split into fingers of at most 2 um; the script reads the pins' x from the drawn drivers.
The bootstrap core is drawn once as a subcell and placed twice, mirrored about the axis, 14 um out from
it: the thick-oxide inverters in a VDD well, the pass device and the charging device in a well of
their own on boost, the thin input device clear of that well, and the ten boot capacitor units in a
row. Each half's gate line runs in metal3 along its switches.

- The schematics held two ideal wire estimates, 7.5 fF on boost in the bootstrap core and the gate
  route along the switch row, which the extraction now covers and which LVS refuses. Both left the
  schematics (the generator no longer places the second).
- The switch bench found the switches by a bp port on their drain. The extraction names either end of
  a symmetric device its drain, and 13 of the 24 switches came out with the plate as source; the
  bench now takes a device with the port on either end of its channel.
- The planted thin-oxide fault edited only the schematic, which no bench simulates once the cell is
  drawn. It now draws the pass device as a thin-oxide PMOS in the layout script as well, and in a
  patched copy the switch bench read a stress margin of -0.056 V at slow (``signoff sim
  signoff/sample_switch.toml sample_switch --corner slow``, 2026-12-25).
- The drivers' bottom-edge pins (VREF, drive and dac inputs) would land on the switch's bp pins if
  the two cells abutted, so the floorplan leaves 2 um between them for the top level's routing.
- On the extracted switch the settling is 0.0015, 0.0024 and 0.0032 LSB at tt, slow and fast, the
  stress margin 0.220, 0.171 and 0.279 V (0.175, 0.136 and 0.226 V on the schematic), and the kick
  0.097, 0.082 and 0.136 pC (``signoff run signoff/sample_switch.toml`` in the CI run at commit
  9a79991). The largest forward junction grew from 0.165 to 0.201 V at tt (switch_junctions).
- With every analog cell drawn, ``signoff run --release`` of each of the six configurations ended
  SIGNOFF PASS (by hand, working tree at commit 9a79991, 2026-12-25).

CDAC layout
-----------

The array is drawn by ``xschem/cdac_layout.tcl`` in Magic, in the mirrored floorplan: the P half left
of the macro's axis and the N half right of it, each running outward from the axis as its MSB bus
lines, a ring column, a 4 x 10 MSB block in common centroid, a shield column, the bridge column, a
second shield, a 4 x 11 LSB block, a ring column and its LSB bus lines. The cell is 413.6 x 63.4 um
(26,222 um^2). Every unit is a 6 um cap_mim_m3_1 square with 1.5 um between capm edges, and the ring
of dummies is closed on all four sides of each half, above the bridge column too, so each bridge unit
has a unit or a dummy on every side at the same gap as the LSB units it is compared with. The top
plate leaves the bridge column through a via stack in the top channel and runs in metal5 over the
grounded top ring to its pin beside the axis (top_p and top_n 13.6 um apart); the bridge node leaves
its spine in the middle of the LSB block in metal5 at the top edge. The reset switches are in the
cell: a 9 um nfet_01v8 at each top-plate exit and a 2 um low-Vt device 2 um from each bridge spine,
under the vcm and reset_top lines that run along the top edge to their pins on the axis. Each half has
a VSS pin, and the two frames join across the axis in the top ring. Bottom plates leave their rows by
metal3 tabs into the wiring channels, where metal2 wires take them to the metal3 bus lines, so no
bottom-plate wire runs under a unit of another capacitor. The MSB block's spare slot holds a filler
unit from the top plate to VSS. The proc that deals the MSB units keeps a pair of every capacitor of
four units or more in each row.

- The first extraction had a node untied_substrate behind a 1e15 ohm resistor, which the model's
  network reader refused: nothing tied the substrate under the array. Substrate taps under the
  bottom ring, stacked to the frame, put it on VSS.
- The first LVS shorted bridge_p to VSS and to bridge_n. The LSB-side straps ran on to the cell
  edge over the ring dummies' via3 fields; they now stop half a gap past the last LSB column.
- Magic's rules for the kit count metal4 over a unit's own capm as coupling to the unit's metal3
  and to the substrate, which the capm shields in silicon. With a strap through the middle of every
  unit those terms were most of the bridge node's load: one unit extracted alone (the layout script
  extracts it) gains 0.94 fF to its metal3 and 0.35 fF to the substrate from a 0.3 um strap and its
  via (1.14 and 0.39 fF with the former 0.5 um strap and 1 um field), and 48 units put 17 fF on each
  bridge node. The first draw of this floorplan gave 0.119, 0.104 and 0.137 LSB at tt, slow and fast
  on signoff's extraction, but 0.030, 0.026 and 0.034 LSB with those terms taken off, and 0.1496 LSB
  at fast with the wiring 10 % up. The straps now run in the 1.5 um gap between the two rows of each
  pair, and each unit reaches its strap by one via3 0.5 um inside its edge and a 0.3 um stub: 0.15
  and 0.06 fF of such terms a unit. Off the capm, though, the strap couples to the substrate in
  silicon as well, and the figures became 0.095, 0.084 and 0.110 LSB on the extraction and 0.080,
  0.070 and 0.092 LSB without the terms, with R = 12.056 at fast: a real load on the bridge node.
- That load is now balanced. R = 1 + (L + Cpb) / (Cb + Cbp), so a capacitance from the bridge node
  to the top plate of one eleventh of the bridge node's load to ground brings R back to 12, and as
  both are wiring in the same cell, which the extraction holds fixed across the capacitance corners,
  the balance does not move with the corner or with the wiring 10 % off. A finger of the lower
  bridge strap runs 13 um beside the top-plate riser at 0.3 um, 1.45 fF. The cdac run then gives
  0.020, 0.018 and 0.023 LSB at tt, slow and fast on signoff's extraction (R = 12.012, 12.011 and
  12.014), 0.005 LSB without the over-capm terms, and at most 0.024 LSB with the wiring 10 % up or
  down. The former array did not use such a balance, because its bridge load came mostly from the
  over-capm terms, which a real capacitance would only have matched on paper.
- The bridge plates join through 0.5 um metal3 necks rather than a full-width column, which took the
  extracted bridge-to-top coupling besides the finger from 0.33 to 0.2 fF, and the top-plate run was
  raised on the top ring after it coupled 0.045 fF to bp[0] and bp[1] lower down.
- A 1 um bridge reset (0.74 fF) failed switch_settling at slow by 241 LSB in the sign-off run of
  the first drawn array: when tracking starts the bottom plates step by up to 1.32 V and kick the bridge
  node, and at 1.62 V and 0 C a reset whose source sits at vcm has little overdrive to slew it back
  within the 625 ns. The sample_switch bench at slow gave 10 LSB at 3 um, 0.29 at 4 um, 0.010 at
  5 um and 0.0026 at 6 um, but at 6 um the cdac run at fast read 0.156 LSB. A low-Vt device of
  2 um gives 0.0027 LSB at slow and 0.026 at fast, and 0.139 LSB in the cdac run at fast. Its
  channel charge lands alike on both bridge nodes, so the differential sample does not see it.
- The planted layout fault was a bridge spine up the bridge column, over the top plate's metal3.
  It was caught at 0.22 to 0.29 LSB, but with the over-capm terms taken off only 0.11 to 0.13 LSB
  remained, and the former floorplan's strap slip had moved the error the other way. The new one,
  ``tests/faults/bridge_capm_pulled_in.patch``, draws every bridge unit's capm 15 nm inside its
  square: 5.97 um, within the 1 % that LVS allows, so the layout passes DRC and LVS. The bridge is
  1 % short, and the cdac run at tt, slow and fast reads 0.195, 0.190 and 0.200 LSB on the
  extraction and 0.180, 0.177 and 0.182 LSB without the over-capm terms (R = 12.11).
- The plan routes bottom plates in metal3 away from the top-plate wires. Here they leave their
  plates in metal3 but run in metal2 along the channels, under nothing of the top plate, so that
  the tabs of one row can cross the wires of another.

Bias cell
---------

The bias cell is a beta multiplier with a start-up circuit, a vcm buffer and power-down clamps, drawn
by ``xschem/bias_layout.tcl``, 120.5 x 34.2 um (4,121 um^2). The six 100 um segments of the
high-resistance poly resistor (the kit's xhrpoly, 0.69 um wide) run side by side along the bottom,
joined in series at alternate ends; Magic extracts them as sky130_fd_pr__res_high_po_0p69 and LVS
takes them as the schematic's res_high_po. The PMOS mirror is nine fingers of 8 um in an n-well
with its n-tap ring, dummy, XM5, XM4, XM5, XM3, XM5, XM6, XM5, dummy, so that XM3 and XM5 share the
centre; XM4 and XM6, one finger each, sit two fingers either side of it. The NMOS pair is dummy, two
XM2 fingers, XM1, two XM2 fingers, dummy, all 5 um, inside a p-tap guard ring. The vcm decoupling
(two 25 um MIM squares) and the 8 um vgp capacitor sit beside the transistors, and the start-up
devices XM13 to XM17 are one block of the script, which the planted start-up fault leaves out
together with their schematic. The schematic is now drawn with wires, core, start-up, vcm buffer
and power-down groups, the same 35 devices on the same nets as the former grid of labelled devices
(compared device by device and pin by pin).

- The tool notes warn that a poly resistor can lose its noise in ngspice. A .noise run on the
  extracted cell at tt, with a 2 um diode load on ibias, gave 35.7 nV/rtHz from the six segments at
  ibias, against 35.8 nV/rtHz on the schematic, 1.2 % of the output's noise power.
- On the extracted cell ``signoff run signoff/bias.toml`` (CI run at commit 74bb079) gives a start-up of 0.78, 1.71 and 0.31 us
  at tt, slow and fast, worst of PD release and the 10 us and 1 ms supply ramps, against 5 us, with
  a running current of 1.98, 1.64 and 2.44 uA and vcm at 0.758, 0.775 and 0.730 V. The schematic
  gave 0.84, 1.44 and 0.38 us. The planted start-up fault fails the row.
- XM3, XM4 and XM6 are single fingers, so the mirror is interdigitated rather than fully in common
  centroid; splitting every device into 4 um fingers would centre XM4 and XM6 as well.

Wake
----

- The first wake runs gave 12.75 us at the slow corner against 7.75 us at tt: the first code
  after PD release was 667 for an ideal 767 (``signoff sim signoff/menkap.toml wake --corner
  slow``, schematic). In PD every plate is at GND, so the first sample lifted both top plates
  together, P by 0.8 V, and vcm with them. At 1.62 V and 0 C the top-plate reset switches, whose
  source sits at vcm, had almost no overdrive left and slewed at 0.6 V/us: top_p was still
  0.4 V above vcm when sampling ended. In steady state a conversion leaves the plates neutral,
  so a sample moves the two top plates in opposite directions and vcm stays put. The logic now
  sets the neutral mask during the wake cycles, so the first sample starts from the same state
  as every later one; PD still holds every plate at GND. Wake is 7.75 us at every corner (same
  command at each corner). A low-Vt reset switch of 8 um also settled the first sample, but its
  channel charge moved the held sample by 0.11 LSB at the fast corner.

Model
-----

The real-number model (``model/menkap_model.sv``) runs around the RTL of the logic in Icarus. It
draws each capacitor of each half from a unit normal that ``menkap/model.py`` writes for it, with a
relative sigma of the part's unit sigma over the square root of its units, solves the two nodes of each
half for the share of every bottom plate, settles the top plates exponentially after every control
edge, samples kT/C noise on the top plate and bridge node at the fall of reset_top, and adds the
comparator's noise and offset at each strobe. ``menkap/model.py`` reads the extracted network and
runs the block benches at the corner, writes the model's parameter file and computes codes, SNDR
and DNL from what the model writes. The parameters and the run that gave each are printed at the
head of every sndr, linearity and agree log.

- The first form of the model settled every bottom plate on its own and summed them at each
  strobe. A record of 4096 conversions took 12.2 s against 2.4 s for the former plate-share
  model. Every plate settles with the same time constant, so the top plate settles as one
  exponential from where it stands at each edge, and the model now keeps only its start and its
  target. Moving the per-plate function calls out of the edge handler brought it to 2.5 s.
- The settling bench (``benches/dac_settle.sp``, the largest step on the drivers and the
  extracted array, the reference through 200 ohm) shows a step that is not one exponential. The
  driven plate slews up for about 9 ns at tt, passes its final level by 1 to 1.8 % because the
  neighbouring plates are kicked with the top plate, and comes back with a tail of about 13 ns set
  by the weak pull-down of the 2-unit plate. The model takes the time constant through the last
  10 % and 1 % crossings (4.93, 5.83 and 5.17 ns at tt, slow and fast) and starts that exponential
  tau ln 10 before the 10 % point, 3.8 ns ahead of the logic edge at tt. A first pass through the
  1 % level would give 1.03 ns at tt, so the model is pessimistic, and still leaves under
  1e-5 of a step at the strobe. A tenfold finer maximum step (5 ps) gave the same figures at tt
  and slow.
- The comparator offset bench prints the input at which the decision flips. The former model
  added its offset to the input, the opposite sense, which went unseen while the offset was fed
  as zero. The model now subtracts it, and the logic bench checks that a 3 LSB offset reads every
  input 3 LSB high.
- The planned known answer for comparator noise, an SNDR with 1 LSB rms added at the comparator,
  failed: 51.9 dB against 50.3 dB for 1 LSB^2 of added noise. Redundancy corrects the noise of the
  early decisions, so only the last ones count, about 0.68 LSB^2 in all. The test now holds an
  input 0.1 LSB above a code edge with 0.1 LSB rms of comparator noise, where only the final
  decision is near its threshold, and finds the upper code with a probability of 0.841.
- The known DNL of a 1 LSB step that weighs 1.4 LSB is plus and minus 0.4 LSB, but the wide and
  narrow codes do not repeat every four codes as a binary array's would, because the redundant
  steps reach a code by more than one path. The test holds the largest and smallest DNL.
- The 12-bit array for the ordering test comes from the weight search at a full scale of 2048
  with 5 and 6 capacitors: with eleven steps for twelve bits the weights must be binary, so the
  search returns exactly one array, MSB units 16, 8, 4, 2, 1, LSB units 32, 16, 8, 4, 2, 1, a
  bridge of one unit and no dummy (R = 64). The reference thesis (section 3.5) puts a deviation of
  0.01 on each capacitor. Read literally, 1 % on each capacitor whatever its size, the model gives
  8.47, 11.51 and 11.80 ENOB for the MSB side, the bridge and the LSB side over 40 independent
  draws (thesis 8.91, 10.96 and 11.88), and a conventional 12-bit binary array gives 8.46 ENOB
  against the thesis's 11.46 (a hand run of the same model and draws, not kept as a test). With
  1 % on each unit, the product's own law, the binary array gives 11.64 ENOB, within 0.2 of the
  thesis, and the split 9.61, 11.51 and 11.94 (``python3 -m pytest tests/test_model.py -k
  twelve_bit -s``, 2026-12-25). The thesis's binary figure is thus met by the per-unit law; its
  split figures sit 0.1 to 0.7 ENOB from the model's under either law, so the tests bound them
  loosely and put the weight on known answers that no noise
  blurs: with a unit sigma on one part only, each capacitor of that part spreads by the unit
  sigma times the square root of its units over 200 draws, and no capacitor of the other parts
  moves. A model that dropped the LSB side's mismatch passed the former ordering test, because
  that side then sits at the ideal 11.92 ENOB, near the thesis's 11.88.
- The capacitor draws of the sndr bench were not independent. The model drew them in
  SystemVerilog with Icarus's ``$dist_normal``, seeding draw k with 1000 + k. That is the IEEE
  1364 generator: the first uniform of seeds s and s + 1 differs by 69069 / 2^32, so the first
  normal of every seed starts from nearly the same value, -0.97, and keeps its sign whenever the
  polar method accepts that first pair. The P half's 17-unit capacitor, the largest contributor,
  came out negative 27 times in the 40 seeds from 1000 (``tests/cases/consecutive_seeds.sv``), and
  over 400 consecutive seeds the imbalance is 5 standard deviations. The draws are now made in
  numpy: each draw has its own generator, seeded through numpy's SeedSequence from the fixed seed
  and the draw's number, which gives every capacitor a unit normal and the draw's seed for the
  model's noise stream, and ``menkap/model.py`` writes them to a draw file that the model reads. On
  these draws the sndr row at fast is 58.74 dB (lowest 58.55, median 59.33), against 58.92 dB on
  the consecutive seeds (``signoff sim signoff/menkap.toml sndr --corner fast``, 2026-12-25,
  extracted array; sources of the commit that brought the numpy draws).
- The DNL stretch row read 0.688 LSB at every corner with the first model, one numpy draw of
  every unit and a ramp of 16 inputs a code; then one SystemVerilog draw, 0.344, 0.313 and 0.406
  LSB at tt, slow and fast (sign-off run at commit 34ed712), a figure that said little of the
  spread. The linearity bench now runs its ramp of 32 inputs a code on each of the sndr bench's
  twenty draws, and the row takes the second worst, as the sndr row does. At tt that is 0.656 LSB
  (draw 3; best 0.375, median 0.516, worst 0.781, 9 of 20 within 0.5 LSB; ``signoff sim
  signoff/menkap.toml linearity --corner tt``, 2026-12-25, extracted array), so the stretch row is
  unmet and listed in ``signoff/pending``. With the array redrawn and R within 0.014 of 12 the row
  reads 0.594, 0.594 and 0.563 LSB at tt, slow and fast, 14 to 16 of 20 within 0.5 LSB, and the
  sndr row 59.10, 59.08 and 59.09 dB (CI run at commit 1bcfee1). The DNL is set by the MSB-side capacitors: a 12 LSB unit
  at 0.47 % is 0.056 LSB, and a major transition differs by the errors of up to 39 such units,
  about 0.35 LSB rms. Halving it takes four times the unit area.
- OpenSTA without ``-exit`` stayed at its prompt after an error in its script and returned 0, so a
  mistyped constraint could have passed as a power figure. The power benches now run it with
  ``-exit``, read the same constraint file as the flow, and fail on any warning about that file.

Crossings
---------

- The short benches (comp_noise, startup, sample_switch, ends, comp_offset with 30 samples) were
  run once at three crossings of the corner ranges: slow at 85 C, fast at 0 C and fast at 1.62 V
  (``signoff sim signoff/menkap.toml comp_noise startup sample_switch ends comp_offset --corner
  slow --at temp=85``, and likewise, 2026-12-25, schematic). Every row held there except the
  switch stress margin, unmet as at the corners (-0.177, -0.149 and -0.114 V), and the bias
  start-up at fast and 0 C, which printed 10.0 us. The cell itself had settled within 1 us: the
  tail current rang by 6.6 % each way from one time step to the next under trapezoidal
  integration until a breakpoint of the supply source at 11 us, and the 5 % band caught the
  ringing (the same deck rerun by hand in signoff's start-up mode, with the current written out). The start-up bench now integrates with gear, which gives 0.51 us there and 0.84, 1.44
  and 0.38 us at tt, slow and fast (``signoff sim signoff/menkap.toml startup``). The lowest DAC
  node was +0.072, +0.061 and +0.035 V at the three crossings, and the comparator noise 281, 244
  and 270 uV. The process crossings sf and fs, and passives against transistors, were not run:
  signoff holds the three corners of the configuration, and ``--at`` sets only supply,
  temperature and parameters.
- With the extracted array and the 2 um low-Vt bridge reset, sample_switch and ends were run again
  at the three crossings (same commands, 2026-12-25, commit d3754d4): switch settling 0.0045,
  0.0040 and 0.019 LSB, every end code exact, lowest DAC node +0.075, +0.062 and +0.036 V, and the
  stress margin, still unmet, -0.194, -0.148 and -0.220 V. At the corners the stress margin moved
  from -0.231 to -0.249 V at slow with the same change (sign-off run at d3754d4); which of the
  array and the smaller bridge reset moved it was not separated.

- All nine crossings were then run for every block's shortest bench with the rebuilt switch:
  slow at 85 C (slow_hot), fast at 0 C (fast_cold), fast at 1.62 V (fast_low), sf and fs at
  1.62 V and 1.98 V (25 C, typical passives), ss with res and cap low at 0 C (ss_passive_low) and
  ff with res and cap high at 85 C (ff_passive_high). They are the corners of
  ``benches/crossings.toml``, a scratch configuration that CI does not run, and ``make crossings``
  runs each bench at each of them and prints a table (2026-12-25, on the tree of commit bb606e3;
  comp_offset on nominal devices, schematic with the extracted array). Every block worked at every
  crossing and every row held, except one:

  =============== ======= ======= ====== ======= ====== ====== ======= ======== =======
  crossing        noise   offset  start  dac tau settle stress kick    DAC node ends
                  uV      mV      us     ns      LSB    V      pC      min V    LSB
  =============== ======= ======= ====== ======= ====== ====== ======= ======== =======
  slow_hot        281.5   -0.71   1.22   12.47   0.0028 0.134  0.089   +0.075   0
  fast_cold       243.7   -0.09   0.51   0.91    0.0028 0.227  0.079   +0.062   0
  fast_low        269.9   +0.54   0.92   7.25    0.0023 0.183  0.090   +0.036   0
  sf_low          282.1   +1.16   1.20   4.57    0.0020 0.165  0.064   +0.027   0
  sf_high         285.7   -0.09   0.64   1.92    0.0023 0.200  0.081   -0.002   0
  fs_low          228.8   -0.09   1.09   7.70    0.0022 0.151  0.092   +0.096   0
  fs_high         234.7   +0.54   0.37   5.02    0.0019 0.185  0.101   +0.111   0
  ss_passive_low  243.0   +0.54   1.32   4.08    0.0024 0.181  0.058   +0.106   0
  ff_passive_high 292.7   -0.09   0.56   6.99    0.0027 0.169  0.152   +0.003   0
  =============== ======= ======= ====== ======= ====== ====== ======= ======== =======

  The gates were within 7 uV of ground at the end of every hold at every crossing, and the
  comparator decided within 3.2 ns of the strobe on the offset ramp. At sf_high a bridge node
  went 1.95 mV below ground in the end-of-scale conversions, so dac_nodes_above_ground misses
  there; every end code was still exact. The same run with the former switch (commit 1c07878)
  gave -14.1 mV, so the case is older than the rebuild. It is listed in ``signoff/pending`` with
  its figure. At ff_passive_high the same node stayed 3.2 mV above ground.
- The DAC settling time constant that the model takes from ``benches/dac_settle.sp`` runs from
  0.91 to 12.47 ns over the crossings against 4.93 to 5.83 ns at the corners. The bench fits the
  last crossings of 10 % and 1 % of the step, and a plate kicked by its neighbour returns through
  its weak pull-down with a tail of 17 to 23 ns: with more than 1 % of overshoot the 1 % point
  lands on that tail, with less on the edge. What the strobe sees is small either way (at
  slow_hot 9e-5 of the step, about 0.02 LSB, at 146 ns), but the parameter jumps with the
  overshoot, so it is listed in ``signoff/pending``.
