# Menkap

Menkap is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for a wearable
biopotential chip that shares it across 16 multiplexed electrodes. Its target is 57 dB SNDR within
100 uW. The capacitor DAC is a split array whose every capacitor, the bridge included, is a whole
number of cap_mim_m3_1 units: redundant integer weights free the ratio across the bridge, so the DAC
needs no calibration, no trim and no extra reference. The macro powers down between bursts and wakes
to a defined first valid code.

Every block is on transistors and the whole converter runs at the three corners, with the unit
capacitor sized for the kit's larger MIM mismatch figure. The CDAC unit array is drawn in Magic and
extracted, and every transistor bench and the model simulate its extraction; the other cells are
schematics with estimated wire loads. What is not met or not built stands in `signoff/pending`.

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
           |  top reset) |               +-------------+   | + SR latch |
           +-------------+                      |          +------------+
                 |  bp_p/n[11:0]                v               ^   ^
                 +-----------------------> +---------+ top_p/n  |   | ibias
                                           |  cdac   |----------+   |
                     vcm, ibias <------+   | (split, |              |
                                       |   |  bridge)|         +---------+
                                       +---| reset   |<-- vcm -|  bias   |<-- pd
                                           +---------+         +---------+
```

The five analog cells are xschem schematics in `xschem/`; `spice/menkap.spice` is the hand-written
top cell above them; `rtl/sar_logic.sv` is the logic. The CDAC, dac_driver and sample_switch
schematics are typed out by the scripts beside them in `scripts/`, from the weights that
`menkap/weights.py` finds and writes to `menkap/weights.json` and `rtl/menkap_weights.svh`.

The array: MSB units 17, 10, 6, 4, 2; LSB units 20, 11, 6, 3, 2, 1; dummy 1; bridge 4 units; 87
units a half, weight ratio 12. The unit is a 6 um x 6 um cap_mim_m3_1 (75.6 fF at typical, 65.3 and
87.0 fF at the low and high capacitance corners), about 3.3 pF on each top plate. At rest between
decisions the LSB side is split evenly, 20 and 2 at GND and the rest with the dummy at VREF; on the
MSB side 17 and 2 rest at GND.

## Layout

`xschem/cdac_layout.tcl` draws the array in Magic from `menkap/weights.json` (`make layout`, which
writes `build/layout/cdac.gds`). Each half has four rows with one bridge unit in each: the MSB
units in a 4 x 10 common-centroid block, then a grounded shield column, the bridge column, a second
shield and the LSB units in a compact 4 x 11 block, all ringed by dummy units on one grounded
metal3 frame. The MSB block's spare slot holds a filler unit from the top plate to VSS. Each row's
units share a metal4 strap; bottom plates reach metal3 pins on the bottom edge through wiring
channels between the rows, and the top plate (metal3) and bridge node (metal5) leave at the top
edge. The drawn array is 414.6 um x 60.6 um, 25,125 um^2 (cdac.area_um2 of `signoff run
signoff/cdac.toml`), with DRC clean in KLayout's deck and Magic's full rules and LVS matched.

![The drawn CDAC, both halves](doc/cdac_layout.png)

`signoff/cdac.toml` signs the array off alone. Its bench, `benches/cdac.sp`, measures every plate's
share of the top plate on the extracted array, loaded by the reset switches and the comparator
input (schematics), and compares it with the integer weight the logic sums after a best-fit gain:

| Figure (extracted array) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Largest weight error | 0.15 LSB | 0.121 | 0.106 | 0.139 |
| Weight ratio R | 12 +- 0.1 | 12.073 | 12.064 | 12.084 |
| Top-plate capacitance, with its loads | | 3.43 pF | 3.93 pF | 2.98 pF |
| Bridge-node capacitance, with its loads | | 3.68 pF | 4.22 pF | 3.19 pF |

These are from `signoff run signoff/cdac.toml` on 2026-12-25 at commit d3754d4 (its verdict is
SIGNOFF OPEN). The row stands in `signoff/pending` because its loads have no layout yet, so
signoff holds it on their schematics. The planted layout fault, the bridge spine drawn up the
bridge column over the top plate's metal3, is caught at 0.22 to 0.29 LSB.

## Results

All figures are from `signoff run signoff/menkap.toml` on 2026-12-25 at commit d3754d4 (its table
is `build/signoff/menkap/spec/table.md` after a run), except where a row names another run. The
CDAC is the extracted layout; the other analog cells are schematics with estimated wire loads, and
the runs from the array's pins to them keep estimates sized from the drawn pin positions
(`spice/menkap.spice`). "Extracted" means transistors from the schematics around the extracted
array; "model" means the real-number model in `model/`, fed with the extracted array's capacitor
network at the corner, the next stage's loads from `benches/dac_loads.sp` and the comparator noise
bench at the same corner.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Eight ramp codes, worst error after the mean offset | 2 LSB | 0 | 0.875 | 0 | extracted |
| Codes at 98% of full scale, 0.6 and 0.7 V common mode | 2 LSB | 0 | 0 | 0 | extracted |
| Lowest top-plate or bridge-node voltage, same runs | at least 0 V | 0.069 | 0.097 | 0.041 | extracted |
| Comparator noise, input-referred (.noise estimate) | 500 uV | 258 | 254 | 278 | schematic |
| Comparator offset, 3 sigma bounds of 30 samples | 12 mV | -9.7 / +8.4 | -10.2 / +8.4 | -9.9 / +7.8 | schematic (1) |
| Comparator decision, strobe to output, 30 samples | 20 ns | 11.4 | 9.7 | 11.9 | schematic (1) |
| Wake, PD release to the first in-spec code | 10 us | 7.81 | 7.81 | 7.81 | extracted |
| Bias start-up (running current) | 5 us | 0.84 | 1.44 | 0.38 | schematic |
| Power-down current, analog + logic leakage | 5 uA | | | 2.64 | extracted + Liberty |
| Active power, analog + logic | 100 uW | 46.9 | | | extracted + OpenSTA |
| SNDR at 1 kHz, second lowest of 20 draws | 57 dB | 58.95 | 59.02 | 58.82 | model |
| Model against transistor codes | 1 LSB | 0 | 0.875 | 0 | model and extracted |
| DNL (stretch) | 0.5 LSB | **0.688** | **0.688** | **0.688** | model, unmet |
| Ramp codes with settling halved (stretch) | 2 LSB | 0 | | | extracted |
| Switch settling at the sampling instant | 0.1 LSB | 0.0023 | 0.0027 | 0.026 | extracted |
| Switch stress margin | 0 V | **-0.139** | **-0.249** | **-0.128** | extracted, unmet |
| Logic bench: failures, unknown outputs after reset | 0 | 0, 0 | | | Icarus |
| Logic flow: violations, slack slow / fast (5% derate) | 0 | 0; 0.60 ns / 0.17 ns | | | OpenROAD |

(1) The sign-off run holds the offset row at tt (-9.68 / +8.38 mV) and the decision row at slow
(9.74 ns), which is where the rows are set; the other corners of each come from `signoff sim
signoff/menkap.toml comp_offset --corner tt` and `--corner slow,fast` on 2026-12-25 at commit
3bca1c7, with the same comparator and bench, which load no DAC.

The verdict of that run is SIGNOFF OPEN: everything above is met except the switch stress margin,
which is listed with its reason in `signoff/pending`, and the DNL stretch row, which gates nothing
and is listed there too. The model draws each unit with 0.47 %, the larger of the kit's two
figures at 6 um; the other, 0.076 %, is printed beside it.

### What the runs showed

- **The eight ramp codes** were 232, 326, 419, 513, 607, 700, 794 and 888 at tt and fast, every one
  the ideal code; at slow the last was 887, one LSB low, so 0.875 LSB after the mean. The first
  conversion, which the bench discards, gave 139 (138 at slow) for an ideal 138. On the schematic
  array before the layout, the last code was 887 at every corner. A run at a tenfold finer maximum
  step at tt on the extracted array gave 887 for the last code and the same others, 0.875 LSB
  after the mean (design notes, Benches).
- **Near full scale** (inputs of plus and minus 1.176 V at 0.6 and 0.7 V common mode) every code
  was exact (1013 and 10), and the top plates and bridge nodes stayed above ground, lowest at
  fast. Before the drivers were matched they went 0.4 V below ground (design notes, DAC drivers).
- **The wake runs** release PD at 1 us, 62.5 ns after a rising clock edge, and at 940.5 ns, just
  after one, with the input stepping to a new level for every conversion. The first code was valid
  and in specification 7.752 and 7.812 us after release at every corner. With the bias held off,
  the same bench prints the run length (see the design review's recorded runs).
- **The model's weight ratio** on the extracted network with its loads is 12.076, 12.067 and
  12.088 at tt, slow and fast; the reset switches and comparator put 54 fF on each top plate and
  1.2 to 1.4 fF on each bridge node.
- **The comparator's noise** is mostly the latch's in its integration phase (217 to 236 uV of the
  totals above); the preamplifier gives 139 to 147 uV with a gain of 5.6 to 6.4.

## Tools

The project needs these on PATH: `signoff`, the sign-off command; only a last line of SIGNOFF PASS
from it is signed off, and a run that ends SIGNOFF OPEN still has items in `signoff/pending`.
Also ngspice 45 (with d_cosim), xschem, Magic and Netgen (the layout, its extraction and LVS),
KLayout (DRC, and its Python module for the layout picture), Icarus Verilog 13, Yosys, OpenSTA
(`sta`), the OpenROAD flow scripts (for the logic flow row), GNU make, python3 with numpy and
pytest, and the sky130A kit under `$PDK_ROOT`.

## Commands

One conversion run at typical (eight ramp codes on transistors):

    make convert CORNER=tt

The project's tests and then the sign-off, as CI runs them (`.ci/run` installs what it uses and
calls this):

    make check

Other daily targets: `make wake`, `make noise`, `make model`, `make sndr FIN=1000`, each one bench
at one corner (`CORNER=` where it applies), `make cdac`, which draws the array and runs `signoff run
signoff/cdac.toml`, and `make convert-fine`, the ramp at a tenfold finer
maximum step that checks the benches' time step.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test or run
  that covers it.
- `doc/design_notes.rst`: each design failure met, its cause and fix.
- `signoff/pending`: every row not met and every part of the specification not built yet.
