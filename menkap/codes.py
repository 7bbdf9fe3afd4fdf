"""Codes of a transistor-level run: read from ngspice's wrdata, judged against the ideal converter."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS


class RunError(Exception):
    """The run's output can't be judged."""


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise RunError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise RunError(f"{path} has no header of vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise RunError(f"{path} has {rows.shape} values for {len(names)} names")
    return {name.lower(): rows[:, column] for column, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, by linear interpolation."""
    above = values > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    share = (level - values[edges]) / (values[edges + 1] - values[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])


def ideal_code(differential, vref):
    """The code of an ideal converter whose full scale is +-vref, for a differential input in volts."""
    return int(min(CODES - 1, max(0, math.floor(differential / (2 * vref) * CODES + CODES / 2))))


def conversions(data, vdd, vref, settle=150e-9):
    """(valid edge, sampling instant, differential input at that instant, code) for every code of the run.

    The code is read settle after valid rises, and the sampling instant is the last fall of reset_top before it.
    """
    for name in ["time", "v(valid)", "v(xdut.reset_top)", "v(vinp)", "v(vinn)", *[f"v(code{bit})" for bit in range(BITS)]]:
        if name not in data:
            raise RunError(f"the run wrote no {name}")
    time = data["time"]
    valid = crossings(time, data["v(valid)"], vdd / 2)
    samples = crossings(time, data["v(xdut.reset_top)"], vdd / 2, rising=False)
    found = []
    for edge in valid:
        before = samples[samples < edge]
        if not len(before) or edge + settle > time[-1]:
            continue
        instant = before[-1]
        differential = np.interp(instant, time, data["v(vinp)"]) - np.interp(instant, time, data["v(vinn)"])
        code = sum((np.interp(edge + settle, time, data[f"v(code{bit})"]) > vdd / 2) << bit for bit in range(BITS))
        found.append((float(edge), float(instant), float(differential), int(code)))
    return found


def decision_times(data, vdd):
    """Delay from each strobe's rise to the moment the latch outputs stand vdd/2 apart, in seconds.

    A strobe whose latch is still undecided when the strobe falls (or the run ends) counts the whole window.
    """
    for name in ["time", "v(xdut.strobe)", "v(xdut.xcomparator.la)", "v(xdut.xcomparator.lb)"]:
        if name not in data:
            raise RunError(f"the run wrote no {name}")
    time, strobe = data["time"], data["v(xdut.strobe)"]
    apart = np.abs(data["v(xdut.xcomparator.la)"] - data["v(xdut.xcomparator.lb)"])
    rises, falls = crossings(time, strobe, vdd / 2), crossings(time, strobe, vdd / 2, rising=False)
    if not len(rises):
        raise RunError("the strobe never rose")
    delays = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else time[-1]
        window = (time >= rise) & (time <= end)
        decided = crossings(time[window], apart[window], vdd / 2)
        delays.append(decided[0] - rise if len(decided) else end - rise)
    return np.array(delays)


def ramp_error(found, vref, discard=1, count=8):
    """Largest code error against the ideal codes after removing the mean, and the errors themselves."""
    if len(found) < discard + count:
        raise RunError(f"the run gave {len(found)} codes, not {discard + count}")
    chosen = found[discard:discard + count]
    errors = np.array([code - ideal_code(differential, vref) for _, _, differential, code in chosen], float)
    return float(np.max(np.abs(errors - errors.mean()))), errors


def wake_time(found, vref, release, stop, limit=2.0):
    """Time from release to the valid edge of the first code within limit of ideal, after which all stay so.

    The offset removed is the mean error of the last two codes. A run in which no code qualifies gives the run
    length, so that a converter that never follows its input fails.
    """
    if len(found) < 3:
        return stop - release, []
    errors = np.array([code - ideal_code(differential, vref) for _, _, differential, code in found], float)
    errors -= errors[-2:].mean()
    good = np.abs(errors) <= limit
    for index in range(len(found) - 2):
        if good[index:].all():
            return found[index][0] - release, errors
    return stop - release, errors


def report(found, vref):
    for edge, instant, differential, code in found:
        print(f"code at {edge * 1e6:8.3f} us: {code:4d}, input {differential:+.5f} V at {instant * 1e6:.3f} us, "
              f"ideal {ideal_code(differential, vref)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["convert"])
    parser.add_argument("data", help="wrdata file of the run")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--vref", type=float, default=None)
    parser.add_argument("--count", type=int, default=8, help="codes judged after the first")
    parser.add_argument("--decisions", help="wrdata file of the strobe and the latch outputs")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    vref = args.vref if args.vref is not None else float(os.environ.get("SIGNOFF_VREF", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(vref)):
        print("no vdd or vref given", file=sys.stderr)
        return 2
    try:
        data = read_wrdata(args.data)
        found = conversions(data, vdd, vref)
        report(found, vref)
        if args.decisions:
            delays = decision_times(read_wrdata(args.decisions), vdd)
            print(f"decisions = {len(delays)}")
            print(f"decide_max_ns = {delays.max() * 1e9:.4g}")
        worst, errors = ramp_error(found, vref, count=args.count)
        print("errors after the mean:", " ".join(f"{e:+.2f}" for e in errors - errors.mean()))
        print(f"code_error_lsb = {worst:.4g}")
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
