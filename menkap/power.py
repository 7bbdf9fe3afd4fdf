"""Power-down current and active power of the macro: the analog part from a transient, the logic from OpenSTA."""

import argparse
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from .codes import RunError

ROOT = Path(__file__).resolve().parents[1]
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
# The Liberty corner nearest each simulated corner, at or beyond it in supply and temperature
LIBERTY_CORNER = {"tt": "tt_025C_1v80", "slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}
SDC = ROOT / "flow/constraint.sdc"
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# The files that make the figures of the command benches besides the netlists and compiled logic, which
# signoff records itself. Each command bench prints their hashes, and the datasheet refuses a run whose
# printed hashes are not those of its working tree.
SOURCES = ["menkap/*.py", "model/*.sv", "rtl/*.sv", "rtl/*.svh", "benches/*.sp", "benches/*.spice", "benches/*.sv",
           "spice/*.spice", "signoff/*.toml", "tests/sar_logic_tb.sv", "flow/*", "scripts/flow.sh", "scripts/synth.tcl"]


def print_sources():
    for path in sorted({path for pattern in SOURCES for path in ROOT.glob(pattern)}):
        print(f"source {path.relative_to(ROOT)} sha256 {hashlib.sha256(path.read_bytes()).hexdigest()}")


def run_bench(body, names, errors=()):
    """Exit status of a signoff command bench: body takes {name: value} of the variables SIGNOFF_NAME, and a run
    that fails prints its error."""
    try:
        found = {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in names}
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        print_sources()
        body(found)
    except (RunError, subprocess.TimeoutExpired, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def liberty(corner):
    if corner not in LIBERTY_CORNER:
        raise RunError(f"no Liberty corner for {corner}")
    path = Path(os.environ["PDK_ROOT"]) / KIT_LIBERTY.format(LIBERTY_CORNER[corner])
    if not path.exists():
        raise RunError(f"{path} is missing")
    return path


def write_deck(folder, kind, header, netlist, logic, bench_file=None, before=()):
    """The bench deck for ngspice: models, cells, the top cell run with the given logic, fixture and bench."""
    folder = Path(folder)
    bench_file = bench_file or f"{kind}.spice"
    link = folder / "logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    top = (ROOT / "spice/menkap.spice").read_text()
    top, count = re.subn(r'sim_args=\["[^"]*"\]', 'sim_args=["./logic.vvp"]', top)
    if count != 1:
        raise RunError("spice/menkap.spice has no single d_cosim model to point at the logic")
    (folder / "menkap.spice").write_text(top)
    fixture = re.sub(r"(?m)^\.include .*menkap\.spice\s*$", ".include menkap.spice", (ROOT / "benches/macro_fixture.spice").read_text())
    bench, count = re.subn(r"(?m)^\.include macro_fixture\.spice\s*$", lambda _: fixture, (ROOT / f"benches/{bench_file}").read_text())
    if count != 1:
        raise RunError(f"benches/{bench_file} does not include the macro fixture once")
    deck = [f"Menkap {kind.replace('_', ' ')}", f".include {header}", f".include {netlist}", *before, bench, ".end", ""]
    path = folder / f"{kind}.sp"
    path.write_text("\n".join(deck))
    return path


def run_ngspice(deck, figure=None):
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True, timeout=1800)
    (deck.parent / "ngspice.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^Error|error:", run.stdout + run.stderr):
        raise RunError(f"ngspice failed on {deck}, see ngspice.log")
    if figure is None:
        return None
    return printed_figures(run.stdout, [figure])[figure]


def printed_figures(text, names, source="ngspice"):
    """{name: value} of the lines 'name = number' in a run's output, each printed exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
        if len(found) != 1:
            raise RunError(f"{source} printed {len(found)} values of {name}")
        figures[name] = float(found[0])
    return figures


def sta_power(folder, corner, netlist, vcd=None, scope="sar_logic_activity/dut", sdc=None):
    """(total, leakage) power of the logic in watts from OpenSTA's report_power.

    The clock, the output loads and the input drivers come from the flow's constraint file, the one
    the placed-and-routed timing reads, so the benches and the flow see the same top cell around
    the logic."""
    sdc = Path(sdc or SDC)
    if not sdc.is_file():
        raise RunError(f"{sdc} is missing; OpenSTA would run without the clock and the loads")
    script = [f"read_liberty {liberty(corner)}", f"read_verilog {netlist}", "link_design sar_logic",
              f"read_sdc {sdc}", 'puts "clocks = [llength [all_clocks]]"']
    if vcd:
        script.append(f"read_vcd -scope {scope} {vcd}")
    script += ["report_power", "exit"]
    path = Path(folder) / "logic_power.tcl"
    path.write_text("\n".join(script) + "\n")
    # -exit: an error in the script ends OpenSTA with a nonzero status instead of leaving it at a prompt
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=600)
    (Path(folder) / "logic_power.log").write_text(run.stdout + run.stderr)
    return parse_report(run.stdout + run.stderr, run.returncode, sdc.name)


def parse_report(text, returncode=0, sdc_name=None):
    if returncode != 0 or re.search(r"(?m)^Error", text):
        raise RunError("OpenSTA failed: " + text[-400:])
    if sdc_name is not None:
        # A port or cell that the constraints name and the netlist lacks is only a warning to OpenSTA
        warned = [line for line in text.splitlines() if line.startswith("Warning") and sdc_name in line]
        if warned:
            raise RunError(f"OpenSTA warned on {sdc_name}: " + "; ".join(warned)[:400])
        clocks = re.findall(r"(?m)^clocks = (\d+)\s*$", text)
        if clocks != ["1"]:
            raise RunError(f"OpenSTA holds {clocks[0] if clocks else 'no count of'} clocks after {sdc_name}, not one")
    total = re.search(rf"(?m)^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})", text)
    if not total:
        raise RunError("OpenSTA's report has no Total row")
    internal, switching, leakage, whole = map(float, total.groups())
    if abs(internal + switching + leakage - whole) > 0.02 * max(whole, 1e-12):
        raise RunError("OpenSTA's Total row does not add up")
    return whole, leakage


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["pd_current", "power", "sources"])
    args = parser.parse_args(argv)
    if args.kind == "sources":
        print_sources()
        return 0
    return run_bench(lambda variables: measure(args.kind, variables), ["dir", "corner", "vdd", "header", "netlist"])


def measure(kind, variables):
    folder, corner, vdd = Path(variables["dir"]), variables["corner"], float(variables["vdd"])
    header, netlist = variables["header"], variables["netlist"]
    gates = ROOT / "build/rtl/sar_logic.v"
    if kind == "pd_current":
        deck = write_deck(folder, "pd_current", header, netlist, ROOT / "build/rtl/sar_logic.vvp")
        analog = run_ngspice(deck, "analog_pd_ua")
        _, leakage = sta_power(folder, corner, gates)
        logic = leakage / vdd * 1e6
        print(f"analog_pd_ua = {analog:.4g}")
        print(f"logic_leakage_ua = {logic:.4g}")
        print(f"pd_current_ua = {analog + logic:.4g}")
    else:
        deck = write_deck(folder, "power", header, netlist, ROOT / "build/rtl/sar_logic_activity.vvp")
        analog = run_ngspice(deck, "analog_power_uw")
        vcd = folder / "activity.vcd"
        if not vcd.exists():
            raise RunError("the gate-level logic wrote no activity")
        total, _ = sta_power(folder, corner, gates, vcd)
        print(f"analog_power_uw = {analog:.4g}")
        print(f"logic_power_uw = {total * 1e6:.4g}")
        print(f"power_uw = {analog + total * 1e6:.4g}")


if __name__ == "__main__":
    sys.exit(main())
