"""Wake-up time of the macro from power-down release, at two phases of the clock."""

import sys
from pathlib import Path

from . import codes
from .power import run_bench, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[1]
# PD released 62.5 ns after a rising clock edge, and 3 ns after one, which the synchroniser just
# misses, so it waits a whole cycle for the next
RELEASES = {"mid": 1e-6, "edge": 940.5e-9}


def wake_run(folder, header, netlist, release, vdd, vref):
    """(wake time in seconds, conversions) of one run released at the given instant."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, "wake", header, netlist, ROOT / "build/rtl/sar_logic.vvp", "wake.spice",
                      [f".param release={release:.6g}"])
    run_ngspice(deck)
    data = codes.read_wrdata(folder / "codes.txt")
    found = codes.conversions(data, vdd, vref)
    wake, _ = codes.wake_time(found, vref, release, float(data["time"][-1]))
    return wake, found


def main(argv=None):
    return run_bench(measure, ["dir", "vdd", "vref", "header", "netlist"])


def measure(variables):
    folder, vdd, vref = Path(variables["dir"]), float(variables["vdd"]), float(variables["vref"])
    header, netlist = variables["header"], variables["netlist"]
    worst = 0.0
    for name, release in RELEASES.items():
        wake, found = wake_run(folder / name, header, netlist, release, vdd, vref)
        print(f"PD released at {release * 1e9:.1f} ns:")
        codes.report(found, vref)
        print(f"wake_{name}_us = {wake * 1e6:.4g}")
        worst = max(worst, wake)
    print(f"wake_us = {worst * 1e6:.4g}")


if __name__ == "__main__":
    sys.exit(main())
