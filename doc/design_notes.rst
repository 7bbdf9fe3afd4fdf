Design notes
============

Each note records a failure met while building the converter, its cause and the fix. Figures
name the run that gave them.

Weight search
-------------

- The plan's first-cut array (MSB units 20, 10, 4, 3, 2) tolerates a settling error of only
  0.125 of a step on its weakest step. The search ranks legal arrays by unit count, bridge,
  settling tolerance and MSB-side margin, and chose MSB units 17, 10, 6, 4, 2 with LSB units 20,
  11, 6, 3, 2, 1, dummy 1 and bridge 4 (87 units a half, R = 12, tolerance 0.225). This changes
  the architecture, so the common-mode path of its neutral mask was checked again
  (``test_common_mode_stays_in_the_comparator_range``): the top plates move from -18 to +102 LSB
  (-0.04 V to +0.24 V), inside the comparator's range of -0.1 V to +0.35 V.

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
- The offset deck measured against ``v(vdd)`` without saving it, so every run failed its first
  measure. The deck now saves the supply.

Sampling switch
---------------

- The switch bench printed a stress of 2.18 V at tt: at the start of hold the gate pull-down's
  cascode saw the boosted gate (about 2.9 V) on its drain while a strong pull-down had already
  taken its source to ground. A wide cascode (4 um) and a weak pull-down (0.42 um) keep the
  cascode node near VDD - Vt as the gate falls (1.83 V across it). The stress still printed is
  at the edges: the bootstrap's base node dips to -0.19 V as the boost capacitor shares its charge
  with the switch gates at the start of tracking, and the input 10% beyond full scale lies 60 mV
  below VSS (``signoff sim signoff/menkap.toml sample_switch --corner tt``: stress_v = 1.99 V,
  schematic). It is listed as unmet.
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
  sees vin + Vt, 1.9 V with the input at 1.26 V; and with the input 60 mV below VSS, each device
  from VDD to an input-side node sees VDD + 60 mV at the edges. The row stays unmet with its
  best figure, -0.27 V at slow.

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
