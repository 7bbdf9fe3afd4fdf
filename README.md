# Menkap

Menkap is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for a wearable
biopotential chip that shares it across 16 multiplexed electrodes. Its target is 57 dB SNDR within
100 uW. The capacitor DAC is a split array whose every capacitor, the bridge included, is a whole
number of cap_mim_m3_1 units: redundant integer weights free the ratio across the bridge, so the DAC
needs no calibration, no trim and no extra reference. The macro powers down between bursts and wakes
to a defined first valid code.

Every block is on transistors and the whole converter runs at the three corners, with the unit
capacitor sized for the kit's larger MIM mismatch figure. Every analog cell (the CDAC array with its
reset switches, the comparator, the bias cell, the DAC drivers and the sampling switch) is drawn in
Magic and extracted, and every transistor bench and the model simulate the extractions. The top cell
above them is hand-written SPICE whose wire estimates come from the drawn pin positions, and its few
kit standard cells (the buffers between the logic and the analog cells and the comparator's output
inverters) are simulated from the kit's SPICE netlists with no layout of their own. Signoff's table
of signoff/menkap.toml, a configuration of kind models, labels its rows "met on the schematic", and
its notes name those standard cells as simulated with no layout extracted; each drawn cell's own
configuration judges that cell's row on its extraction. What is not met or not built
stands in `signoff/pending`.

## Block diagram

```
             clk  pd                                     code[9:0]  valid
              |    |                                         ^        ^
              v    v                                         |        |
          +---------------------------------------------------------------+
          | sar_logic (SystemVerilog, sky130_fd_sc_hd)                    |
          | PD synchroniser, clock gate, wake counter, 16-cycle search,  |
          | neutral mask, weighted sum of 11 redundant weights            |
          +---------------------------------------------------------------+
            | sample    | reset_top | drive, dac_p/n[10:0]      ^ comp_p/n
            | (kit buffers at transistor level)                  | (kit inverters)
            v           v           v                            |
  vinp --> +-------------+  bp_p/n[11:0] +-------------+   +------------+
  vinn --> | sample_     |-------------->| dac_driver  |   | comparator |
           | switch      |               | (VREF-GND   |   | preamp +   |
           | (bootstrap, |               |  inverters) |   | StrongARM  |
           |  input sw.) |               +-------------+   | + SR latch |
           +-------------+                      |          +------------+
                 |  bp_p/n[11:0]                v               ^   ^
                 +-----------------------> +---------+ top_p/n  |   | ibias
                                           |  cdac   |----------+   |
                     vcm, ibias <------+   | (split, |              |
                                       |   |  bridge,|         +---------+
                                       +---| resets) |<-- vcm -|  bias   |<-- pd
                                           +---------+         +---------+
```

The five analog cells are xschem schematics in `xschem/`, each drawn in Magic by the layout script
beside it (Layout); `spice/menkap.spice` is the hand-written top cell above them; `rtl/sar_logic.sv` is the logic. The CDAC, dac_driver and sample_switch
schematics are typed out by the scripts beside them in `scripts/`, from the weights that
`menkap/weights.py` finds and writes to `menkap/weights.json` and `rtl/menkap_weights.svh`. The
switch's bootstrap core, `xschem/bootstrap.sch`, is drawn by hand; the generated switch schematic
places it twice beside the input switches. The comparator's and the bias cell's sheets are drawn with
wires, as preamplifier, StrongARM latch and SR latch left to right, and as core, start-up, vcm buffer
and power-down groups.

The array: MSB units 17, 10, 6, 4, 2; LSB units 20, 11, 6, 3, 2, 1; dummy 1; bridge 4 units; 87
units a half, weight ratio 12. The unit is a 6 um x 6 um cap_mim_m3_1 (75.6 fF at typical, 65.3 and
87.0 fF at the low and high capacitance corners), about 3.3 pF on each top plate. At rest between
decisions the LSB side is split evenly, 20 and 2 at GND and the rest with the dummy at VREF; on the
MSB side 17 and 2 rest at GND.

## Layout

`xschem/cdac_layout.tcl` draws the array in Magic from `menkap/weights.json` (`make layout`, which
writes `build/layout/cdac.gds`), in the mirrored floorplan of the core: the P half left of the
macro's axis and the N half right of it, each with its MSB units next to the axis. From the axis out
each half has its MSB bus lines, a 4 x 10 common-centroid MSB block, a grounded shield column, the
bridge column (one unit a row), a second shield, a compact 4 x 11 LSB block and its LSB bus lines,
all ringed by dummy units on one grounded metal3 frame that is closed on every side. The MSB block's
spare slot holds a filler unit from the top plate to VSS. The units of each pair of rows share a
metal4 strap in the gap between them, each unit reaching it through one via and a short stub.
Bottom plates reach metal3 pins on the bottom edge through wiring channels between the rows. The top
plates leave in metal5 at pins 6.8 um either side of the axis, under the comparator's inputs, and the bridge nodes leave in metal5 over the outer LSB blocks. The reset switches are in the
cell: a 9 um NMOS at each top-plate exit and a 2 um low-Vt NMOS beside each bridge spine, with the
reset_top and vcm lines along the top edge to pins on the axis. Each half has a VSS pin. A finger of
the bridge strap beside the top-plate riser, 1.45 fF, balances the bridge node's own load to ground
(design notes, CDAC layout). The cell is 413.6 um x 63.4 um, 26,222 um^2 (cdac.area_um2 of `signoff
run signoff/cdac.toml`), with DRC clean in KLayout's deck and Magic's full rules and LVS matched.

![The drawn CDAC, both halves](doc/cdac_layout.png)

`signoff/cdac.toml` signs the array off alone. Its bench, `python3 -m menkap.cdac` around
`benches/cdac.sp`, measures every plate's share of the top plate on the extracted cell with its
reset switches, loaded by the extracted comparator's input and the top cell's wire estimates on the
same nodes, and compares it with the integer weight the logic sums after a best-fit gain. The row
takes the figure on signoff's extraction. Beside it the bench prints the same figure without the
terms that Magic's rules add where metal4 crosses a unit's own capm (which the capm shields in
silicon; the layout script extracts one unit alone to size them, and they come off node by node),
and with the extracted wiring 10 % above and below nominal, since wiring does not move with the
capacitance corner:

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Largest weight error, signoff's extraction (the row) | 0.15 LSB | 0.020 | 0.018 | 0.023 |
| Weight ratio R, signoff's extraction | 12 +- 0.1 | 12.012 | 12.011 | 12.014 |
| Largest weight error, over-capm terms taken off | | 0.0045 | 0.0041 | 0.0053 |
| Weight ratio R, over-capm terms taken off | | 12.003 | 12.003 | 12.003 |
| Largest weight error, wiring 10 % above / below | | 0.021 / 0.019 | 0.019 / 0.017 | 0.024 / 0.021 |
| Top-plate capacitance, with its loads | | 3.44 pF | 3.93 pF | 2.99 pF |
| Bridge-node capacitance, with its loads | | 3.65 pF | 4.19 pF | 3.15 pF |

These are from `signoff run signoff/cdac.toml` in the CI run at commit 7af5cc1 (2026-12-25), with
every cell it lists drawn: the array, the comparator whose input loads the top plates, and the bias
cell that sets vcm and the comparator's current. They equal, to the digits shown, those of the CI run
at commit ce3564b with the bias cell still a schematic (the schematic comparator had given the same
figures to 0.0001 LSB), when the row stood in `signoff/pending`; it has left the list. The planted
layout fault draws every bridge unit's capm 15 nm inside its square, which passes DRC and LVS; in the
same run it is caught at 0.195, 0.190 and 0.200 LSB, and still at 0.180, 0.177 and 0.182 LSB with the
over-capm terms taken off.

`xschem/comparator_layout.tcl` draws the comparator, 22.4 um x 35.4 um, 793 um^2 (comparator.area_um2),
with its axis on the macro's: the input pair in two rows of fingers in common centroid (ABBA over
BAAB) with dummies and a guard ring, the PMOS loads likewise in their n-well, the tail and bias
devices on the axis, and the StrongARM and SR latches mirrored about it. Its inputs enter at the
bottom edge 6.8 um either side of the axis, straight over the array's top-plate pins.
`signoff/comparator.toml` signs it off alone, with the drawn bias cell setting its current and vcm;
DRC is clean in both decks and LVS matches.

![The drawn comparator](doc/comparator_layout.png)

| Figure (extracted comparator) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Offset, 3 sigma bounds of 30 samples | 12 mV | -7.89 / +6.97 | | |
| Offset of the nominal comparator | 3 mV | +0.54 | -0.09 | -0.09 |
| Decision of the nominal comparator, under 0.625 mV | 20 ns | 1.20 | 5.36 | 2.12 |
| Input-referred noise (.noise estimate) | 500 uV | 172 | 159 | 201 |

These are from `signoff run signoff/comparator.toml` in the CI run at commit 7af5cc1 (2026-12-25),
with the drawn bias cell setting the comparator's current and vcm. In the CI run at commit ce3564b,
with the bias cell's schematic, the offset row read -7.30 / +7.88 mV and the decision at fast 2.23 ns;
the other figures were the same.

`xschem/bias_layout.tcl` draws the bias cell, 120.5 um x 34.2 um, 4,121 um^2: the six 100 um
segments of the high-resistance poly resistor side by side along the bottom, the PMOS mirror
interdigitated with dummies in its n-well, the NMOS pair with dummies in a guard ring, the start-up
and power-down devices, and the vcm and vgp decoupling capacitors beside them. `signoff/bias.toml`
signs it off alone with the specification's start-up row; its planted fault leaves the start-up
devices out of the schematic and the layout alike. `xschem/dac_driver_layout.tcl` draws the drivers
as one row under the array, 413.6 um x 14.7 um, 6,080 um^2, each output on its top edge under the
array's pin of the same name and VREF entering at the axis; `signoff/dac_driver.toml` holds its own
row, the largest DAC step settled within 0.1 LSB at the strobe.

![The drawn bias cell](doc/bias_layout.png)

![The drawn drivers](doc/dac_driver_layout.png)

| Figure (drawn block) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Comparator offset, 3 sigma bounds of 30 samples, drawn bias cell | 12 mV | -7.89 / +6.97 | | |
| Bias start-up, worst of PD release and 10 us and 1 ms supply ramps | 5 us | 0.78 | 1.71 | 0.31 |
| Bias running current into a 2 um diode / vcm | | 1.98 uA / 0.758 V | 1.64 uA / 0.775 V | 2.44 uA / 0.730 V |
| Largest DAC step from its final level at the strobe (drivers' own row) | 0.1 LSB | 0.00014 | 0.0023 | 0.00005 |
| Largest weight error, array with drawn loads | 0.15 LSB | 0.020 | 0.018 | 0.023 |

These are from `signoff run` of signoff/comparator.toml, bias.toml, dac_driver.toml and cdac.toml in
the CI run at commit 7af5cc1, with every analog cell drawn. In the CI run at commit 74bb079, before the
switch was drawn, the drivers' row read 0.00009, 0.0021 and 0.00005 LSB and the others the same. DRC
is clean in KLayout's deck and Magic's full rules and LVS matches for every drawn cell.

`xschem/sample_switch_layout.tcl` draws the sampling switch, the last analog block, as one strip of
413.6 um x 13.0 um, 5,387 um^2, under the drivers: the two bootstrap circuits mirrored about the
axis, each input switch under the bottom-plate pin it serves, the thick-oxide devices in their own
wells and the ten boot capacitor units of each side in a row. `signoff/sample_switch.toml` signs it
off alone with its own rows (settling, stress and kick) on its extraction, loaded by the drawn array
and drivers, and its planted thin-oxide fault. Every analog cell is now drawn. Placed as the floorplan
places them (`make doc/core_layout.png`), the cells make a core of 413.6 um x 133.5 um: the array, the
comparator on the axis over its top-plate pins with the bias cell beside it, the drivers under the
array and the switch strip 2 um under the drivers.

![The drawn sampling switch](doc/sample_switch_layout.png)

![The core: the drawn cells placed as the floorplan places them](doc/core_layout.png)

| Cell | Size (um) | Area (um^2) |
|---|---|---|
| cdac (array and resets) | 413.6 x 63.4 | 26,222 |
| comparator | 22.4 x 35.4 | 793 |
| bias | 120.5 x 34.2 | 4,121 |
| dac_driver | 413.6 x 14.7 | 6,080 |
| sample_switch | 413.6 x 13.0 | 5,387 |
| core, as placed (bounding box) | 413.6 x 133.5 | 55,216 |

## Model

`model/menkap_model.sv` is a real-number model of the DAC, its sampling and the comparator, run
around the logic's own RTL in Icarus (`model/menkap_run.sv`). It draws each capacitor with the
kit's larger MIM mismatch figure (sigma over the square root of its units), from a unit normal per
capacitor that `menkap/model.py` draws in numpy, each draw from a generator seeded for it alone, and
writes to a file for the model; solves each half's top plate and bridge node for the share of every bottom plate, settles
the top plates exponentially after every control edge, samples kT/C noise on the top plates and
bridge nodes, and adds the comparator's noise and offset at each strobe. `menkap/model.py` feeds it
from the corner's own runs and computes codes, SNDR and DNL from what it writes:

| Parameter | From |
|---|---|
| Capacitor network | the extracted array at the corner, the kit's unit at the capacitance corner, the top cell's wire estimates |
| Next stage's loads | `benches/dac_loads.sp` (reset switches and comparator input) |
| DAC settling | `benches/dac_settle.sp` (drivers and extracted array, reference through 200 ohm) |
| Comparator noise | `benches/comp_noise.sp` (a .noise estimate) |
| Comparator offset | `benches/comp_offset.sp` (nominal devices) |
| kT/C noise | the node capacitances and the corner's temperature |

The sndr, linearity and agree benches of `signoff/menkap.toml` run these blocks themselves through
signoff's header and netlist, and print each parameter with its run. The tests in
`tests/test_model.py` hold the model to known answers: among them the reference thesis's 12-bit
arrays (section 3.5), a binary one and one split 5/6, which the same weight search and model run
with 1 % on each capacitor or on each unit of one part at a time, and per-part spreads of the drawn
capacitors that no noise blurs. The sndr and linearity benches run the same twenty independent
draws, and each row takes the second worst of them. Every command bench prints the hashes of the
sources it ran from, and the datasheet refuses a run whose sources differ from the working tree.

## Results

All figures are from `signoff run signoff/menkap.toml` on 2026-12-25 at commit 7af5cc1, with every
analog cell drawn and extracted (the array with its reset switches, the comparator, the drivers, the
bias cell and the sampling switch), as `.ci/run` ran it in a clean clone with an empty HOME (its
table is `build/signoff/menkap/spec/table.md` after a run), except where a row names another run. The
CI runs at commits 8d3360d and aff4caf, which changed only the Makefile's layout rules, the
datasheet's pin table and the docs, gave the same figures to every digit shown. The datasheet,
`doc/datasheet.md`, is generated from the run at aff4caf by `make datasheet`, with its plots:
the model's spectrum, DNL and INL, one conversion and the wake on transistors, the comparator's offset
histogram and the drawn cells. The runs between cells keep estimates sized for the placement of the
drawn cells (`spice/menkap.spice`). "Extracted" in the table means transistors with every analog cell
extracted (signoff's own table labels these rows "on the schematic"; see the opening of this
README); "model" means the real-number model in `model/`, fed from the extracted array and the
block runs at the same corner (see Model). The last column gives the figure with the switch still a
schematic (CI run at 74bb079) at the corner where the row has least margin.

| Row | Limit | tt | slow | fast | From | Switch schematic |
|---|---|---|---|---|---|---|
| Eight ramp codes, worst error after the mean offset | 2 LSB | 0.75 | 0.625 | 0 | extracted | 0.75 |
| Codes at 98% of full scale, 0.6 and 0.7 V common mode | 2 LSB | 0 | 0 | 0 | extracted | 0 |
| Lowest top-plate or bridge-node voltage, same runs | at least 0 V | 0.075 | 0.104 | 0.047 | extracted | 0.047 |
| Comparator noise, input-referred (.noise estimate) | 500 uV | 172 | 159 | 201 | extracted | 201 |
| Comparator offset, 3 sigma bounds of 30 samples | 12 mV | -9.3 / +8.3 | | | extracted | -9.3 / +8.3 |
| Comparator decision, strobe to output, 30 samples | 20 ns | | 5.5 | | extracted | 5.5 |
| Wake, PD release to the first in-spec code | 10 us | 7.81 | 7.81 | 7.81 | extracted | 7.81 |
| Bias start-up (running current) | 5 us | 0.78 | 1.71 | 0.31 | extracted | 1.71 |
| Power-down current, analog + logic leakage | 5 uA | | | 2.34 | extracted + Liberty | 2.34 |
| Active power, analog + logic | 100 uW | 51.4 | | | extracted + OpenSTA | 51.4 |
| SNDR at 1 kHz, second lowest of 20 draws | 57 dB | 59.38 | 59.42 | 59.28 | model | 59.28 |
| Model against transistor codes | 1 LSB | 0 | 0.5 | 0.625 | model and extracted | 0.625 |
| DNL (stretch), second worst of the same 20 draws | 0.5 LSB | 0.594 | 0.625 | 0.563 | model (unmet) | 0.625 |
| Ramp codes with settling halved (stretch) | 2 LSB | 0.75 | | | extracted | 0.75 |
| Switch settling at the sampling instant | 0.1 LSB | 0.0014 | 0.0024 | 0.0031 | extracted | 0.0032 |
| Switch stress margin, every device against its own rating | 0 V | 0.220 | 0.172 | 0.280 | extracted | 0.136 |
| Charge a hold edge returns to an input pin | 0.5 pC | 0.097 | 0.082 | 0.136 | extracted | 0.118 |
| Switch gates at the end of every hold | within 0.1 V of ground | 0.000 | 0.000 | 0.000 | extracted | 0.000 |
| Logic bench: failures, unknown outputs after reset | 0 | 0, 0 | | | Icarus | 0, 0 |
| Logic flow: violations, slack slow / fast (5% derate) | 0 | 0; 0.60 ns / 0.17 ns | | | OpenROAD, extracted | same |

The offset row is run at tt and the decision row at slow, where the rows are set. The comparator's
offset row here (30 samples on the extracted comparator and bias cell in the macro's bench) reads
-9.29 / +8.28 mV, and -7.89 / +6.97 mV in the comparator's own configuration: the two draw other
mismatch samples. With the drawn comparator two of the eight ramp codes at tt come out one above the
ideal (see What the runs showed): its nominal offset, about +1 mV in the model's block run at tt,
moves every threshold by half an LSB, and the row removes only the mean. Active power rose from 47.0
to 51.6 uW when the comparator was drawn, with its extracted wiring, which the preamplifier outputs
(26 fF each) and the latch nodes charge at every decision.

The verdict of that run is SIGNOFF PASS, and in the same CI run `signoff run` ends SIGNOFF PASS for
every other configuration too: signoff/cdac.toml, comparator.toml, bias.toml, dac_driver.toml and
sample_switch.toml, each on drawn cells alone. `signoff run --release` of each configuration, on the
same sources, also ends SIGNOFF PASS (run by hand in the clean clone of commit 8d3360d after its CI run,
2026-12-25). The project's own open items (the junctions of the
switch at its edges, one crossing, the model's settling fit and the DNL stretch row) are listed with
their reasons in `signoff/pending`. The model draws each capacitor with 0.47 %
per unit, the larger of the kit's two figures at 6 um; the other, 0.076 %, is printed beside it.
The sndr and linearity benches run the same twenty independent capacitor draws, and each row takes
the second worst. The lowest SNDR of the twenty is 59.31, 59.38 and 59.20 dB at tt, slow and fast,
and the median 60.06, 60.09 and 60.02 dB. The largest DNL runs from 0.22 to 0.69, 0.25 to 0.63 and
0.25 to 0.66 LSB, median 0.39 to 0.41 LSB, and 14, 13 and 13 of the 20 draws are within 0.5 LSB, so
the DNL stretch row is unmet and listed in `signoff/pending`. On the former array, whose R sat 0.07 to
0.09 above 12, the same draws gave 58.88, 58.98 and 58.74 dB and 0.656, 0.656 and 0.688 LSB (CI run
at commit 95fc919). The flow's slack is timed
on its own extraction of the routed design (OpenRCX); the estimates that it used before gave 0.61 and
0.18 ns.
Four planted faults are caught: the bias start-up device left out (bias_startup, 20 us), an
off-by-one weight in the logic (logic_bench, 185 failures), a bridge one unit short in the drawn
array and its schematic (sndr, 38.2 dB at every corner) and, in the run at e54abf9, the switch's
pass device drawn in thin oxide (switch_stress, -1.068 V at slow).

### What the runs showed

- **The eight ramp codes** (convert bench, CI run at aff4caf; the ideal codes are 232, 326, 419,
  513, 607, 700, 794 and 888) were every one the ideal code at fast. At tt they were 232, 326, 420,
  513, 607, 701, 794 and 888, two one above the ideal, 0.75 LSB after the mean; at slow 232, 325,
  419, 513, 606, 700, 794 and 887, three one below, 0.625 LSB after the mean. The first conversion,
  which the bench discards, gave 139 at tt and 138 at slow and fast for an ideal 138. The check of
  this bench's time step at a tenfold finer maximum step is recorded in the design notes, Benches.
- **Near full scale** (inputs of plus and minus 1.176 V at 0.6 and 0.7 V common mode) every code
  was exact (1013 and 10), and the top plates and bridge nodes stayed above ground, lowest at
  fast. Before the drivers were matched they went 0.4 V below ground (design notes, DAC drivers).
- **The wake runs** release PD at 1 us, 62.5 ns after a rising clock edge, and at 940.5 ns, just
  after one, with the input stepping to a new level for every conversion. The first code was valid
  and in specification 7.752 and 7.812 us after release at every corner. With the bias held off,
  the same bench prints the run length (see the design review's recorded runs).
- **The model's weight ratio** on the extracted network with its loads is 12.012, 12.011 and
  12.014 at tt, slow and fast (12.076, 12.067 and 12.088 on the former array); the reset switches
  and the extracted comparator put 68 fF on each top plate (54 fF with the schematic comparator)
  and 1.2 to 1.4 fF on each bridge node. Each top plate carries 3.47, 3.96 and 3.01 pF and samples
  34.8, 31.2 and 41.0 uV rms of kT/C noise. The DAC settles with a time constant of 4.70, 5.48 and
  4.96 ns, under 1e-5 of a step left at the strobe, and the nominal comparator's offset in the
  model's block runs is +1.16, -0.09 and -0.71 mV (CI run at ce3564b, bias cell and drivers schematic).
- **The 12-bit test arrays** (reference thesis, section 3.5), over 40 independent draws: the
  binary array with 1 % on each unit gives 11.64 ENOB against the thesis's 11.46. The 5/6 split
  (binary weights, a one-unit bridge) gives 9.61, 11.51 and 11.94 ENOB for the MSB side, the bridge
  and the LSB side with 1 % on each unit of one part, and 8.47, 11.51 and 11.80 with 1 % on each
  capacitor of one part (thesis 8.91, 10.96 and 11.88). `python3 -m pytest tests/test_model.py -k
  twelve_bit -s` prints them beside the thesis's.
- **The comparator's noise** on its extraction splits between the latch in its integration phase
  (122, 104 and 152 uV at tt, slow and fast) and the preamplifier (121, 120 and 131 uV, with a gain of
  5.9 to 6.5). On the schematic the latch's share was 217 to 236 uV: the extracted preamplifier
  outputs carry 26 fF, five times the schematic's estimate, which narrows the band that reaches the
  latch (design notes, Comparator; CI run at ce3564b).
- **The sampling switch**, extracted, keeps every device within its own rating: the least margin is
  an input switch's gate-drain at the hold edge, 1.581 V against 1.8 V at tt. Each hold edge returns
  0.082 to 0.136 pC to a pin, where the first bootstrap core returned 0.63 pC at tt and pulled the
  pin 0.37 V down (design notes, Sampling switch). The largest forward junction is a thick PMOS's
  body-drain in the boost well, 0.18 to 0.23 V, and the lowest inner node sample_b at -0.10 V, against
  the input's own -0.07 to -0.08 V; they stay open in `signoff/pending` (switch_junctions). At the
  nine crossings of the specification's ranges (`make crossings`, design notes, Crossings, with the
  former array and all cells but the array as schematics) every block worked and every row held
  except the lowest DAC node at sf_high, -1.95 mV; the crossings were not run again on the drawn cells.

## Tools

The project needs these on PATH: `signoff`, the sign-off command; only a last line of SIGNOFF PASS
from it is signed off, and a run that ends SIGNOFF OPEN still has items in `signoff/pending`.
Also ngspice 45 (with d_cosim), xschem, Magic and Netgen (the layout, its extraction and LVS),
KLayout (DRC, and its Python module for the layout picture), Icarus Verilog 13, Yosys, OpenSTA
(`sta`), the OpenROAD flow scripts (for the logic flow row), GNU make, python3 with numpy,
matplotlib (the datasheet's plots) and pytest, and the sky130A kit under `$PDK_ROOT`.

## Commands

One conversion run at typical (eight ramp codes on transistors):

    make convert CORNER=tt

The project's tests and then the sign-off, as CI runs them (`.ci/run` installs what it uses and
calls this):

    make check

Other daily targets: `make wake`, `make noise`, `make model` (the model's linearity), `make sndr
FIN=1000` (the model's SNDR at that input frequency, with the spectrum of the draw that sets the row
in `spectrum.txt` of its run folder), each one bench at one corner (`CORNER=` where it applies), `make
cdac` and `make comparator`, which draw the cells and run `signoff run signoff/cdac.toml` and
`signoff/comparator.toml` (`signoff run signoff/bias.toml` and `signoff/dac_driver.toml` after `make
layout` for the other drawn cells), `make doc/NAME_layout.png`, the picture of a drawn cell, `make convert-fine`, the ramp
at a tenfold finer maximum step that checks the benches' time step, and `make datasheet`, which
writes the datasheet and its plots from the last sign-off run (after `make signoff`).

`make crossings` runs each block's shortest bench (sample_switch, comp_noise, comp_offset on
nominal devices, startup, dac_settle and ends) at the nine crossings of the specification's ranges
in `benches/crossings.toml`, outside CI, and prints a table of their figures; `CROSSING_BENCHES=`
picks some benches.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test or run
  that covers it.
- `doc/design_notes.rst`: each design failure met, its cause and fix.
- `doc/datasheet.md`: the datasheet, generated by `scripts/datasheet.py` (`make datasheet`) from
  the last sign-off run of both configurations.
- `signoff/pending`: every row not met and every part of the specification not built yet.

The reference thesis that the code and notes cite by section is Hyongmin Lee, "Performance
Enhancing Technique for the Successive Approximation Analog-to-Digital Converter", Department of
Electrical Engineering and Computer Science, Seoul National University.
