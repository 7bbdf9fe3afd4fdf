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
