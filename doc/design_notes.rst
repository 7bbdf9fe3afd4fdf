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
