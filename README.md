# Menkap

Menkap is a 10-bit, 200 kS/s differential SAR ADC hard macro on SKY130 at 1.8 V, for a wearable
biopotential chip that shares it across 16 multiplexed electrodes. Its target is 57 dB SNDR within
100 uW. The capacitor DAC is a split array whose every capacitor, the bridge included, is a whole
number of cap_mim_m3_1 units: redundant integer weights free the ratio across the bridge, so the DAC
needs no calibration, no trim and no extra reference. The macro powers down between bursts and wakes
to a defined first valid code.

This is a first cut: every block is on transistors and the whole converter runs at the three
corners, but nothing is drawn yet. What is not met or not built stands in `signoff/pending`.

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
units a half, weight ratio 12.

## Results

All figures are from `signoff run signoff/menkap.toml` on 2026-12-24 (its table is
`build/signoff/menkap/spec/table.md` after a run), except where a row names another command. The
analog cells are schematics with estimated wire loads; no layout is extracted yet. "Schematic"
means transistors from the schematics; "model" means the real-number model in `model/`, fed with
the schematic's capacitor network and the comparator noise bench at the same corner.

| Row | Limit | tt | slow | fast | From |
|---|---|---|---|---|---|
| Eight ramp codes, worst error after the mean offset | 2 LSB | 0.875 | 0.875 | 0 | schematic |
| Comparator noise, input-referred (.noise) | 500 uV | 171 | 140 | 331 | schematic |
| Comparator offset, 3 sigma of 30 samples | 12 mV | -7.4 / +8.5 | | | schematic, tt only |
| Comparator decision, strobe to output, 30 samples | 20 ns | | 9.9 | | schematic, slow only |
| Wake, PD release to the first in-spec code | 10 us | 7.75 | 7.75 | 7.75 | schematic |
| Bias start-up (running current) | 5 us | 1.04 (1.98 uA) | 1.59 (1.65 uA) | 0.32 (2.42 uA) | schematic |
| Power-down current, analog + logic leakage | 5 uA | | | 2.44 (0.39 + 2.05) | schematic + Liberty |
| Active power, analog + logic | 100 uW | 45.6 (34.5 + 11.1) | | | schematic + OpenSTA |
| SNDR at 1 kHz, second lowest of 20 draws | 57 dB | 60.64 | 60.71 | 59.94 | model |
| Model against transistor codes | 1 LSB | 0.875 | 0.875 | 0.875 | model and schematic |
| DNL (stretch) | 0.5 LSB | 0.38 | 0.31 | 0.44 | model |
| Ramp codes with settling halved (stretch) | 2 LSB | 0.875 | | | schematic |
| Switch settling at the sampling instant | 0.1 LSB | 0.037 | 0.024 | 0.063 | schematic |
| Switch stress margin | 0 V | **-0.19** | **-0.27** | **-0.18** | schematic, unmet |
| Logic bench: failures, unknown outputs after reset | 0 | 0, 0 | | | Icarus |
| Logic flow: violations, slack slow / fast (5% derate) | 0 | 0; 0.61 ns / 0.18 ns | | | OpenROAD |

The verdict of that run is SIGNOFF OPEN: everything above is met except the switch stress margin,
which is listed with its reason in `signoff/pending`. The agreement, DNL and slow/fast ramp figures
per corner are read from the run's folders under `build/signoff/menkap/spec/`.

### What the runs showed

- **The eight ramp codes** at tt were 232, 326, 419, 513, 607, 700, 794 and 887 for ideal codes
  232 to 888 in steps of about 94: seven exact, the last one LSB low, so 0.875 LSB after the mean.
  The first conversion, which the bench discards, gave 139 for 138.
- **The wake run** releases PD at 1 us with the input stepping to a new level for every
  conversion. At each corner the first code, valid 7.75 us after release, was 767 against an
  ideal of 767 or 768, and the next four (85, 597, 959, 298) were within one LSB. With the bias
  held off, the same run gives codes stuck at 0 and 1023 and prints the run length, 28 us (see
  the design review's recorded runs). An earlier wake run at slow was one conversion late; its
  cause and fix are in the design notes (Wake).
- **The comparator's decisions** on the offset ramp (0.625 mV a decision) flip once, at the
  threshold. Without mismatch, ramping up and down gave thresholds within one step of each other
  at every corner after the latch was resized (design notes, Comparator). The decision that
  flips, under 0.625 mV of input, took at most 9.9 ns at slow.

## Tools

The project needs these on PATH: `signoff`, the sign-off command; only a last line of SIGNOFF PASS
from it is signed off, and a run that ends SIGNOFF OPEN still has items in `signoff/pending`.
Also ngspice 45 (with d_cosim), xschem, Icarus Verilog 13, Yosys, OpenSTA (`sta`), the OpenROAD
flow scripts (for the logic flow row), GNU make, python3 with numpy and pytest, and the sky130A kit
under `$PDK_ROOT`.

## Commands

One conversion run at typical (eight ramp codes on transistors):

    make convert CORNER=tt

The project's tests and then the sign-off, as CI runs them (`.ci/run` installs what it uses and
calls this):

    make check

Other daily targets: `make wake`, `make noise`, `make model`, `make sndr FIN=1000`, each one bench
at one corner (`CORNER=` where it applies).

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the test or run
  that covers it.
- `doc/design_notes.rst`: each design failure met, its cause and fix.
- `signoff/pending`: every row not met and every part of the specification not built yet.
