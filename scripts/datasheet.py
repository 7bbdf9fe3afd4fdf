"""Writes doc/datasheet.md and its plots from the last sign-off run: python3 scripts/datasheet.py [BUILD]"""

import csv
import hashlib
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from menkap import codes, model, power, spectrum  # noqa: E402

CONFIGS = ["menkap", "cdac", "comparator", "bias", "dac_driver", "sample_switch"]
DRAWN = {"cdac": "CDAC", "comparator": "comparator", "dac_driver": "drivers", "bias": "bias cell", "sample_switch": "switch"}  # cells that a run may simulate extracted
BITS = 10
RAMP_POINTS = len(model.ramp(1.2))
RAMP_SPAN = 1 + 20 / (1 << BITS)  # of vref, each way, as the linearity bench runs it
CONVERSION_CORNER = "tt"
CONVERSION_INDEX = 1  # the first conversion that the convert bench judges
PLOT_SIZE = (6, 4)
PLOT_DPI = 100

# SPICE SUFFIXES
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# What each bench simulates. The netlist each run loaded (its cells.spice) adds which cells were extracted.
SOURCES = {
    "convert": "transistors",
    "settle_half": "transistors",
    "ends": "transistors",
    "wake": "transistors",
    "sample_switch": "transistors",
    "comp_noise": "transistors",
    "comp_offset": "transistors",
    "startup": "transistors",
    "dac_settle": "transistors",
    "pd_current": "transistors and Liberty",
    "power": "transistors and OpenSTA",
    "sndr": "model",
    "linearity": "model",
    "agree": "model and transistors",
    "logic": "RTL",
    "flow": "routed",
    "cdac": "array",
}

PINS = {
    "vinp": ("input", "Analog input, positive side. Sampled onto the bottom plates through the bootstrapped switch."),
    "vinn": ("input", "Analog input, negative side."),
    "vref": ("input", "DAC reference. It supplies the bottom-plate drivers and sets full scale."),
    "clk": ("input", "Conversion clock. It may keep running in power-down."),
    "pd": ("input", "Power-down, active high. It resets the logic at once and is released through a two-stage "
                    "synchroniser. Hold pd high while VDD comes up: the logic has no other reset, and the first code "
                    "after a power-up with pd low is not defined."),
    "code[9:0]": ("output", "Result in offset binary (512 at zero differential input). It changes at the rising edge "
                            "that starts cycle 15."),
    "valid": ("output", "High for cycle 15 of each conversion, while code holds the new result."),
    "VDD": ("supply", "Supply of the analog cells and the logic."),
    "VSS": ("ground", "Ground."),
}

EDGES = [
    ("15f", "drive falls and every driver is off"),
    ("0r", "sample and reset_top rise: the bottom plates track the input for 625 ns, and the top plates and bridge "
           "nodes are held at vcm"),
    ("2r", "reset_top falls, which is the sampling instant"),
    ("2f", "sample falls and the bottom plates open"),
    ("3r", "drive rises with every pair neutral"),
    ("3f to 14f", "strobe fires the comparator for decisions 1 to 12"),
    ("4r to 14r", "the decision of the cycle before sets its capacitor plus or minus"),
    ("15r", "decision 12 is taken, code changes and valid rises"),
    ("0r (next)", "valid falls as the next conversion starts"),
]


class DatasheetError(Exception):
    """The run can't be documented as it stands."""


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", word.strip().lower())
    if not match:
        raise DatasheetError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def one_match(pattern, text, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{where}: {len(found)} lines match {pattern!r}, not one")
    return found[0]


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


# RUN
def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def load_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("name", "verdict", "checks", "inputs", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    if report["verdict"] in ("PARTIAL", "ERROR"):
        left = ", ".join(report["not_run"]) or "none listed"
        raise DatasheetError(f"{path} is a {report['verdict']} run (not run: {left}); the datasheet needs a whole run")
    if not report["inputs"]:
        raise DatasheetError(f"{path} records no inputs")
    return report


def check_inputs(report, root):
    """Paths of the run's inputs, relative to root; every one must match its recorded hash."""
    problems, paths = [], []
    for name, recorded in sorted(report["inputs"].items()):
        path = os.path.normpath(name)
        paths.append(path)
        if not (Path(root) / path).is_file():
            problems.append(f"{path} is missing")
        elif sha256(Path(root) / path) != recorded:
            problems.append(f"{path} differs from the run's input")
    if problems:
        raise DatasheetError(f"the run of {report['name']} does not match the working tree: " + "; ".join(problems))
    return paths


def printed_sources(text, where):
    """{path: sha256} that a command bench printed of the sources it ran from."""
    found = {}
    for path, digest in re.findall(r"^source (\S+) sha256 ([0-9a-f]{64})\s*$", text, re.MULTILINE):
        if path in found:
            raise DatasheetError(f"{where}: source {path} is printed twice")
        found[path] = digest
    if not found:
        raise DatasheetError(f"{where} prints no sources, so the run can't be tied to the model and configurations")
    return found


def current_sources(root):
    return sorted(str(path.relative_to(root)) for pattern in power.SOURCES for path in Path(root).glob(pattern))


def check_sources(spec, commands, root):
    """The sources that every command bench of the run printed (the model, the benches' scripts and the
    configurations) must be those of the working tree, with none added or removed since."""
    problems, wanted = [], set(current_sources(root))
    for bench in commands:
        logs = sorted((Path(spec) / bench).glob("*/command.log"))
        if not logs:
            problems.append(f"{bench} has no run")
        for log in logs:
            where = f"{bench}/{log.parent.name}/command.log"
            found = printed_sources(read_text(log), where)
            for path in sorted(set(found) | wanted):
                if path not in found:
                    problems.append(f"{path} is not among the sources of {where}")
                elif path not in wanted:
                    problems.append(f"{path}, a source of {where}, is not in the working tree")
                elif sha256(Path(root) / path) != found[path]:
                    problems.append(f"{path} differs from the source of {where}")
    if problems:
        raise DatasheetError("the run's command benches ran from other sources: " + "; ".join(sorted(set(problems))[:12]))


def git(root, *arguments):
    run = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
    if run.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {run.stderr.strip()}")
    return run.stdout


def name_run(config, folder, root):
    report = load_report(folder)
    if report["name"] != config:
        raise DatasheetError(f"{folder}/report.json is a run of {report['name']}, not {config}")
    inputs = check_inputs(report, root)
    status = git(root, "status", "--porcelain", "--untracked-files=no", "--", *inputs)
    changed = [line[3:].strip() for line in status.splitlines()]
    tracked = set(git(root, "ls-files", "--", *inputs).split())
    stamp = time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime((Path(folder) / "report.json").stat().st_mtime))
    return {
        "config": config,
        "report": report,
        "folder": Path(folder),
        "commit": git(root, "rev-parse", "--short", "HEAD").strip(),
        "changed": changed,
        "tracked": len(tracked),
        "built": len(inputs) - len(tracked),
        "date": stamp,
    }


# LIMITS
def load_config(path):
    """Corners and [[spec]] rows of a configuration with its included limits, in their order."""
    path = Path(path)
    try:
        main = tomllib.loads(read_text(path))
        included = tomllib.loads(read_text(path.parents[1] / main["include"])) if "include" in main else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in included.get("corner", []) + main.get("corner", [])]
    rows = {}
    for row in included.get("spec", []) + main.get("spec", []):
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has no limit")
        rows[row["name"]] = row
    if not corners or not rows:
        raise DatasheetError(f"{path} gives no corners or no rows")
    settings = {corner["name"]: corner for corner in included.get("corner", []) + main.get("corner", [])}
    commands = [bench["name"] for bench in included.get("bench", []) + main.get("bench", []) if "command" in bench]
    return {"corners": corners, "corner": settings, "rows": rows, "commands": commands}


def row_corners(row, config):
    """Where a row is run: its own corners, or the typical corner for mismatch samples, or every corner."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        return [name for name in config["corners"] if config["corner"][name]["process"] == "tt"]
    return config["corners"]


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def check_limits(config, table):
    """The run's own table must show each row with the limit that the configuration gives it now."""
    shown = {}
    for line in table.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2:
            shown[cells[0]] = cells[1]
    for name, row in config["rows"].items():
        if row["about"] not in shown:
            raise DatasheetError(f"row {name} is not in the run's table: its description has changed since the run")
        if shown[row["about"]] != limit_text(row):
            raise DatasheetError(f"row {name}: the run held it {shown[row['about']]}, "
                                 f"the configuration now {limit_text(row)}")


def margin(value, row):
    """Distance from the limit, positive inside it."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def parse_where(where, corners):
    """(corner, qualifier, sample) from the where column of values.csv."""
    match = re.fullmatch(r"(\w+)(?: sample (\d+)|, (.+))?", where.strip())
    if not match or match.group(1) not in corners:
        raise DatasheetError(f"values.csv: can't read the corner of {where!r}")
    return match.group(1), match.group(3), int(match.group(2)) if match.group(2) else None


def read_values(path, config):
    """{row: {corner: [(value, qualifier, sample), ...]}}, with a value at every corner where the row is run."""
    values = {}
    reader = csv.DictReader(io.StringIO(read_text(path)))
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path} has no row, where, value and unit columns")
    for line in reader:
        name = line["row"]
        if name not in config["rows"]:
            raise DatasheetError(f"{path}: row {name} is not in the configuration")
        corner, qualifier, sample = parse_where(line["where"], config["corners"])
        value = number(line["value"], f"{path}, row {name}")
        if line["unit"] != config["rows"][name]["unit"]:
            raise DatasheetError(f"{path}: row {name} is in {line['unit']}, not {config['rows'][name]['unit']}")
        values.setdefault(name, {}).setdefault(corner, []).append((value, qualifier, sample))
    for name, row in config["rows"].items():
        for corner in row_corners(row, config):
            if corner not in values.get(name, {}):
                raise DatasheetError(f"{path}: row {name} has no value at {corner}")
    return values


def summarise(row, entries):
    """(corner note, value text, margin) of one row at one corner."""
    found = [value for value, _, _ in entries]
    qualifiers = {qualifier for _, qualifier, _ in entries if qualifier}
    samples = [sample for _, _, sample in entries if sample is not None]
    if len(qualifiers) > 1 or (samples and len(samples) != len(entries)):
        raise DatasheetError(f"row {row['name']} mixes kinds of values at one corner")
    note = qualifiers.pop() if qualifiers else (f"worst of {len(samples)} samples" if samples else "")
    if len(found) > 1 and "min" in row and "max" in row:
        text = f"{format_value(min(found))} / {format_value(max(found))}"
    elif "max" in row:
        text = format_value(max(found))
    else:
        text = format_value(min(found))
    return note, text, min(margin(value, row) for value in found)


def format_value(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


# PROVENANCE
def netlist_sources(text):
    """{cell: 'extracted' or 'schematic'} from the comment line that signoff puts above each cell of a run's cells.spice."""
    sources, before = {}, ""
    for line in text.splitlines():
        cell = re.match(r"\.subckt\s+(\S+)", line.strip(), re.IGNORECASE)
        label = re.fullmatch(r"\* (\S+?)(, extracted by \w+)?", before)
        if cell and label and label.group(1) == cell.group(1):
            sources[cell.group(1)] = "extracted" if label.group(2) else "schematic"
        if line.strip():
            before = line.strip()
    return sources


def run_folders(spec, bench, corner):
    folders = sorted(path for path in (Path(spec) / bench).glob(f"{corner}*")
                     if path.name == corner or re.fullmatch(rf"{corner}_sample_\d+", path.name))
    if not folders:
        raise DatasheetError(f"{spec}/{bench} has no run at {corner}")
    return folders


def provenance(spec, bench, corner):
    """How one bench made its figure at one corner, for the From column."""
    if bench not in SOURCES:
        raise DatasheetError(f"no source is known for bench {bench}")
    kind = SOURCES[bench]
    if kind == "RTL":
        return "logic, RTL in Icarus"
    if kind == "routed":
        return "logic, routed (OpenROAD)"
    seen = {tuple(sorted(netlist_sources(read_text(folder / "cells.spice")).items()))
            for folder in run_folders(spec, bench, corner)}
    if len(seen) != 1:
        raise DatasheetError(f"{spec}/{bench} loaded different netlists at {corner}")
    sources = dict(seen.pop())
    if not sources:
        raise DatasheetError(f"{spec}/{bench}/{corner}/cells.spice names no cell")
    extracted = [label for cell, label in DRAWN.items() if sources.get(cell) == "extracted"]
    named = ", ".join(extracted[:-1]) + " and " + extracted[-1] if len(extracted) > 1 else "".join(extracted)
    cdac = f"extracted {named}" if extracted else "schematics only"
    if kind == "array":
        if sources.get("cdac") != "extracted":
            raise DatasheetError(f"{spec}/{bench} did not simulate the extracted array")
        return "extracted array alone"
    if kind == "model":
        return f"model, {cdac}"
    if kind == "model and transistors":
        return f"model and transistors, {cdac}"
    if kind == "transistors and Liberty":
        return f"transistors, {cdac}, logic leakage from Liberty"
    if kind == "transistors and OpenSTA":
        return f"transistors, {cdac}, logic power from OpenSTA (gate level)"
    return f"transistors, {cdac}"


# MODEL AND BENCH OUTPUTS
def read_codes(path, count):
    words = read_text(path).split()
    if len(words) != count:
        raise DatasheetError(f"{path} holds {len(words)} codes, not {count}")
    try:
        found = np.array([int(word) for word in words])
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if found.min() < 0 or found.max() >= 1 << BITS:
        raise DatasheetError(f"{path} holds codes outside 0 to {(1 << BITS) - 1}")
    return found


def draw_lines(text, pattern, where):
    """{draw: value} of the per-draw lines of a model bench's log."""
    draws = {}
    for draw, value in re.findall(pattern, text, re.MULTILINE):
        if int(draw) in draws:
            raise DatasheetError(f"{where}: draw {draw} is printed twice")
        draws[int(draw)] = number(value, where)
    if not draws or sorted(draws) != list(range(len(draws))):
        raise DatasheetError(f"{where}: the draws printed are {sorted(draws)}")
    return draws


def setting_draw(draws, worst, text, where):
    """The draw that sets a row (the second worst, the lower draw number on a tie), which the log must name too."""
    if len(draws) < 2:
        raise DatasheetError(f"{where}: {len(draws)} draw, the row takes the second worst")
    found, _ = model.second([draws[draw] for draw in range(len(draws))], worst)
    named = int(one_match(r"^draw (\d+) sets the row\b.*$", text, where))
    if named != found:
        raise DatasheetError(f"{where} names draw {named} as the one that sets the row, its figures give draw {found}")
    return found


def parse_sndr_log(text, where="sndr command.log"):
    """({draw: SNDR in dB}, the draw that sets the row, input frequency, samples, sample rate) of one sndr run."""
    draws = draw_lines(text, r"^draw\s+(\d+): SNDR (\S+) dB\b", where)
    frequency, samples, rate = one_match(r"^input (\S+) Hz at -0\.5 dBFS, (\d+) samples at (\S+) kS/s\s*$", text, where)
    return draws, setting_draw(draws, "lowest", text, where), number(frequency, where), int(samples), number(rate, where) * 1e3


def parse_linearity_log(text, where="linearity command.log"):
    """({draw: largest DNL in LSB}, the draw that sets the row) of one linearity run."""
    draws = draw_lines(text, r"^draw\s+(\d+): largest DNL (\S+) LSB\s*$", where)
    return draws, setting_draw(draws, "highest", text, where)


def spectrum_dbfs(found):
    return spectrum.dbfs(found, BITS)


def inl_end_point(found):
    """End-point INL of transitions 1 to 1023 in LSB, from the code density of a ramp past both ends.

    The INL of transition k is the sum of the DNL of codes 1 to k - 1, which is the distance of that transition
    from the straight line through the first and last transitions, in LSB of that line.
    """
    return np.concatenate([[0.0], np.cumsum(spectrum.dnl(found, BITS))])


def parse_offsets(spec, corner):
    values = []
    folders = sorted((Path(spec) / "comp_offset").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"{spec}/comp_offset has no samples at {corner}")
    for folder in folders:
        values.append(number(one_match(r"^offset_mv = (\S+)\s*$", read_text(folder / "run.log"), folder / "run.log"), folder))
    return np.array(values)


def parse_wake_log(text, where):
    """{release name: (release in seconds, printed wake time in us as text)} and the printed wake_us."""
    found, release = {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"PD released at (\S+) ns:", line.strip())
        if match:
            release = number(match.group(1), where) * 1e-9
            continue
        match = re.fullmatch(r"wake_(\w+)_us = (\S+)", line.strip())
        if match:
            if release is None or match.group(1) in found:
                raise DatasheetError(f"{where}: {line.strip()!r} has no release of its own before it")
            number(match.group(2), where)
            found[match.group(1)] = (release, match.group(2))
            release = None
    if not found:
        raise DatasheetError(f"{where}: no wake time is printed")
    return found, number(one_match(r"^wake_us = (\S+)\s*$", text, where), where)


def worst_corner(values, row, corners):
    """The corner where a one-sided row is nearest its limit, the first in corner order on a tie."""
    found = values[row["name"]]
    return min((corner for corner in corners if corner in found),
               key=lambda corner: (min(margin(value, row) for value, _, _ in found[corner]), corners.index(corner)))


# PLOTS
def figure_module():
    # Imported here so that the computing parts, and their tests, run without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    return pyplot


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot.close(figure)


def plot_spectrum(path, found, title, frequency, rate):
    pyplot = figure_module()
    power = spectrum_dbfs(found)
    bins = np.arange(len(power)) * rate / len(found) / 1e3
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    axes.plot(bins[1:], power[1:], linewidth=0.6)
    axes.set_xlim(0, rate / 2e3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(title)
    axes.grid(linewidth=0.3)
    axes.annotate(f"{frequency:.1f} Hz", (frequency / 1e3, power[1:].max()), xytext=(8, -4), textcoords="offset points")
    save(pyplot, figure, path)


def plot_linearity(path, steps, inl, title):
    pyplot = figure_module()
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    # Dense traces are drawn without antialiasing, which keeps the file small
    upper.plot(np.arange(1, len(steps) + 1), steps, linewidth=0.6, antialiased=False)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(title)
    lower.plot(np.arange(1, len(inl) + 1), inl, linewidth=0.6, color="tab:red", antialiased=False)
    lower.set_ylabel("INL, end point (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 1 << BITS)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    save(pyplot, figure, path)


def plot_offsets(path, offsets, title):
    pyplot = figure_module()
    mean, sigma = offsets.mean(), offsets.std(ddof=1)
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    edges = np.arange(math.floor(offsets.min()) - 1, math.ceil(offsets.max()) + 2, 1.0)
    axes.hist(offsets, bins=edges, edgecolor="black", linewidth=0.5)
    axes.axvline(mean, color="black", linewidth=0.8)
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(bound, color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input-referred offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(f"{title}: mean {mean:+.2f} mV, sigma {sigma:.2f} mV")
    axes.grid(linewidth=0.3)
    save(pyplot, figure, path)


def plot_wake(path, data, found, release, wake, vdd, title):
    pyplot = figure_module()
    after = (data["time"] - release) * 1e6
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    upper.plot(after, data["v(vinp)"] - data["v(vinn)"], linewidth=0.8)
    upper.set_ylabel("vinp - vinn (V)")
    upper.set_title(title)
    lower.plot(after, data["v(xdut.reset_top)"] / vdd, linewidth=0.8)
    lower.plot(after, data["v(valid)"] / vdd - 1.4, linewidth=0.8)
    lower.set_yticks([0.5, -0.9], ["reset_top", "valid"])
    for edge, _, _, code in found:
        lower.annotate(str(code), ((edge - release) * 1e6, -0.25), xytext=(3, 0), textcoords="offset points", fontsize=7)
    lower.set_ylim(-1.6, 1.2)
    lower.set_xlabel("Time after PD release (us)")
    for axes in (upper, lower):
        axes.axvline(0, color="black", linewidth=0.8)
        axes.axvline(wake * 1e6, color="tab:red", linestyle="--", linewidth=0.8)
        axes.grid(axis="x", linewidth=0.3)
    upper.annotate(f"first in-spec code, {wake * 1e6:.3f} us", (wake * 1e6, 0.0), xytext=(4, -4),
                   textcoords="offset points", color="tab:red", va="top")
    upper.annotate("PD release", (0, 0.0), xytext=(-4, -4), textcoords="offset points", ha="right", va="top")
    save(pyplot, figure, path)


def plot_conversion(path, data, latch, start, instant, period, vdd, title):
    pyplot = figure_module()
    lanes = [("reset_top", data, "v(xdut.reset_top)"), ("strobe", latch, "v(xdut.strobe)"),
             ("latch la", latch, "v(xdut.xcomparator.la)"), ("latch lb", latch, "v(xdut.xcomparator.lb)"),
             ("valid", data, "v(valid)")]
    low, high = start - period / 2, start + 16.5 * period
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE)
    for lane, (label, source, name) in enumerate(lanes):
        shown = (source["time"] >= low) & (source["time"] <= high)
        axes.plot((source["time"][shown] - start) * 1e6, source[name][shown] / vdd - 1.4 * lane, linewidth=0.7)
    axes.set_yticks([-1.4 * lane + 0.5 for lane in range(len(lanes))], [label for label, _, _ in lanes])
    for cycle in range(17):
        axes.axvline(cycle * period * 1e6, color="grey", linewidth=0.3)
        if cycle < 16:
            axes.annotate(str(cycle), ((cycle + 0.5) * period * 1e6, 1.15), ha="center", fontsize=7)
    axes.annotate("sampling instant", ((instant - start) * 1e6, 0.5), xytext=(4, 0), textcoords="offset points", fontsize=7)
    axes.set_xlim((low - start) * 1e6, (high - start) * 1e6)
    axes.set_ylim(-1.4 * (len(lanes) - 1) - 0.2, 1.35)
    axes.set_xlabel("Time from the rising edge of cycle 0 (us), with the clock cycles numbered above")
    axes.set_title(title)
    save(pyplot, figure, path)


# SETTINGS OF THE BENCHES
def parameter(text, name, where):
    return spice_number(one_match(rf"^\.param\b.*?\b{name}=(\S+)", text, where))


def element(text, name, where):
    return spice_number(one_match(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", text, where))


def top_pins(text):
    line = one_match(r"^\.subckt menkap (.*)$", text, "spice/menkap.spice")
    pins = []
    for word in line.split():
        bus = re.fullmatch(r"(\w+)\[(\d+)\]", word)
        if bus and pins and pins[-1][0] == bus.group(1):
            pins[-1][2] = int(bus.group(2))
        elif bus:
            pins.append([bus.group(1), int(bus.group(2)), int(bus.group(2))])
        else:
            pins.append([word, None, None])
    names = [name if high is None else f"{name}[{high}:{low}]" for name, high, low in pins]
    unknown = [name for name in names if name not in PINS]
    if unknown or len(names) != len(PINS):
        raise DatasheetError(f"the top cell's pins {names} do not match the described pins {list(PINS)}")
    return names


def bench_settings(root):
    fixture = read_text(root / "benches/macro_fixture.spice")
    ramp = read_text(root / "benches/ramp.spice")
    settings = {
        "reference_ohm": element(fixture, "rreference", "benches/macro_fixture.spice"),
        "clock_ohm": element(fixture, "rclock", "benches/macro_fixture.spice"),
        "pd_ohm": element(fixture, "rpd", "benches/macro_fixture.spice"),
        "load_f": element(fixture, "cvalid", "benches/macro_fixture.spice"),
        "input_ohm": element(ramp, "rin_p", "benches/ramp.spice"),
        "period": parameter(ramp, "period", "benches/ramp.spice"),
        "edge": parameter(ramp, "rise", "benches/ramp.spice"),
    }
    if element(ramp, "rin_n", "benches/ramp.spice") != settings["input_ohm"]:
        raise DatasheetError("benches/ramp.spice drives the two inputs through different resistors")
    for bit in range(BITS):
        if element(fixture, f"ccode{bit}", "benches/macro_fixture.spice") != settings["load_f"]:
            raise DatasheetError(f"benches/macro_fixture.spice loads code{bit} unlike valid")
    return settings


# DOCUMENT
def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def read_pending(text):
    items = []
    for line in text.splitlines():
        if line.strip():
            parts = line.split(None, 1)
            if len(parts) != 2:
                raise DatasheetError(f"signoff/pending: {line!r} has no reason")
            items.append((parts[0], parts[1].strip()))
    return items


def result_lines(run, config, values, pending):
    spec = run["folder"] / "spec"
    lines = []
    for name, row in config["rows"].items():
        bench = row["figure"].split(".")[0]
        first = True
        for corner in row_corners(row, config):
            note, text, distance = summarise(row, values[name][corner])
            status = "met" if distance >= 0 else "**unmet**"
            if row.get("stretch"):
                status += " (stretch)"
            elif distance < 0 and f"{run['config']}:spec:{name}" in pending:
                status += ", open item"
            where = f"{corner}, {note}" if note else corner
            lines.append((f"`{name}`" if first else "", where, limit_text(row) if first else "", f"{text} {row['unit']}",
                          format_value(distance), status, provenance(spec, bench, corner)))
            first = False
    return lines


def gather(build, root):
    runs, configs, values, problems = {}, {}, {}, []
    for name in CONFIGS:
        try:
            runs[name] = name_run(name, Path(build) / name, root)
        except DatasheetError as error:
            problems.append(str(error))
    if problems:
        raise DatasheetError("\n".join(problems))
    for name in CONFIGS:
        configs[name] = load_config(root / f"signoff/{name}.toml")
        check_sources(runs[name]["folder"] / "spec", configs[name]["commands"], root)
        check_limits(configs[name], read_text(runs[name]["folder"] / "spec/table.md"))
        values[name] = read_values(runs[name]["folder"] / "spec/values.csv", configs[name])
    return runs, configs, values


# FIGURES OF THE RUN
def spectrum_figure(spec, values, config, doc):
    corner = worst_corner(values, config["rows"]["sndr"], config["corners"])
    where = f"sndr/{corner}/command.log"
    draws, draw, frequency, samples, rate = parse_sndr_log(read_text(spec / where), where)
    found = read_codes(spec / f"sndr/{corner}/model_draw{draw}.out", samples)
    cycles = round(frequency * samples / rate)
    if abs(cycles * rate / samples - frequency) > 0.1:
        raise DatasheetError(f"{where}: {frequency} Hz is not coherent in {samples} samples at {rate:g} S/s")

    # The log prints two decimals, so the codes must give the same SNDR to within rounding
    computed = spectrum.sndr_db(found, cycles)
    if abs(computed - draws[draw]) > 0.006:
        raise DatasheetError(f"sndr/{corner}/model_draw{draw}.out gives {computed:.2f} dB, its log {draws[draw]:.2f} dB")
    title = f"Model at {corner}, draw {draw}, second lowest of {len(draws)}: SNDR {draws[draw]:.2f} dB"
    plot_spectrum(doc / "spectrum.png", found, title, frequency, rate)
    return {"corner": corner, "draw": draw, "draws": draws, "frequency": frequency, "samples": samples, "rate": rate}


def linearity_figure(spec, values, config, doc):
    corner = worst_corner(values, config["rows"]["dnl"], config["corners"])
    where = f"linearity/{corner}/command.log"
    text = read_text(spec / where)
    draws, draw = parse_linearity_log(text, where)
    found = read_codes(spec / f"linearity/{corner}/model_ramp{draw}.out", RAMP_POINTS)
    steps, inl = spectrum.dnl(found, BITS), inl_end_point(found)
    largest = float(np.max(np.abs(steps)))
    printed = one_match(r"^dnl_lsb = (\S+)\s*$", text, where)
    if f"{largest:.4g}" != printed or abs(largest - draws[draw]) > 6e-5:
        raise DatasheetError(f"linearity/{corner}/model_ramp{draw}.out gives a DNL of {largest:.4g} LSB, "
                             f"its log {printed} and {draws[draw]:.4f}")
    worst = float(np.max(np.abs(inl)))
    plot_linearity(doc / "linearity.png", steps, inl,
                   f"Model ramp at {corner}, draw {draw}, second worst of {len(draws)}: DNL {largest:.3f} LSB, INL {worst:.3f} LSB")
    ordered = sorted(draws.values())
    # the bench counts on its unrounded figures, some of which sit at 0.5 LSB to four places
    within = int(number(one_match(r"^dnl_within_half_lsb = (\S+)\s*$", text, where), where))
    return {"corner": corner, "draw": draw, "draws": draws, "dnl": largest, "inl": worst,
            "best": ordered[0], "median": float(np.median(ordered)), "worst": ordered[-1], "within": within}


def offset_figure(spec, config, doc):
    row = config["rows"]["comparator_offset"]
    corner = row_corners(row, config)[0]
    offsets = parse_offsets(spec, corner)
    if len(offsets) != row["samples"]:
        raise DatasheetError(f"comp_offset has {len(offsets)} samples at {corner}, not {row['samples']}")
    plot_offsets(doc / "comparator_offset.png", offsets, f"Comparator at {corner}, {len(offsets)} samples")
    sigma = offsets.std(ddof=1)
    return {"corner": corner, "count": len(offsets), "low": offsets.mean() - 3 * sigma, "high": offsets.mean() + 3 * sigma}


def wake_figure(spec, values, config, doc):
    corner = worst_corner(values, config["rows"]["wake_time"], config["corners"])
    where = f"wake/{corner}/command.log"
    releases, worst = parse_wake_log(read_text(spec / where), where)
    name = max(sorted(releases), key=lambda release: number(releases[release][1], where))
    release, printed = releases[name]
    vdd, vref = config["corner"][corner]["vdd"], config["corner"][corner]["params"]["vref"]
    data = codes.read_wrdata(spec / f"wake/{corner}/{name}/codes.txt")
    found = codes.conversions(data, vdd, vref)
    wake, _ = codes.wake_time(found, vref, release, float(data["time"][-1]))
    if f"{wake * 1e6:.4g}" != printed or number(printed, where) != worst:
        raise DatasheetError(f"{where}: the {name} run's waveform gives {wake * 1e6:.4g} us, its log {printed} us")
    title = f"Wake at {corner}, PD released {release * 1e9:.1f} ns into the run"
    plot_wake(doc / "wake.png", data, found, release, wake, vdd, title)
    return {"corner": corner, "release": release, "releases": len(releases), "wake": wake}


def conversion_figure(spec, config, doc):
    corner = CONVERSION_CORNER
    folder = spec / f"convert/{corner}"
    data, latch = codes.read_wrdata(folder / "codes.txt"), codes.read_wrdata(folder / "decisions.txt")
    period = parameter(read_text(folder / "run.sp"), "period", f"convert/{corner}/run.sp")
    vdd = config["corner"][corner]["vdd"]
    found = codes.conversions(data, vdd, config["corner"][corner]["params"]["vref"])
    if len(found) <= CONVERSION_INDEX:
        raise DatasheetError(f"convert at {corner} gave {len(found)} codes")
    edge, instant, differential, code = found[CONVERSION_INDEX]

    # The clock rises at whole periods from t = 0, and reset_top falls at 2r a buffer delay late
    start = round(instant / period) * period - 2 * period
    if abs(edge - (start + 15 * period)) > 0.1 * period:
        raise DatasheetError(f"convert at {corner}: valid rose {(edge - start) / period:.2f} cycles after cycle 0, not 15")
    plot_conversion(doc / "conversion.png", data, latch, start, instant, period, vdd,
                    f"Conversion at {corner}: input {differential:+.4f} V, code {code}")
    return {"corner": corner, "index": CONVERSION_INDEX}


# TEXT
def ohms(value):
    return f"{value / 1e3:g} kohm" if value >= 1e3 else f"{value:g} ohm"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def describe_run(run):
    if run["changed"]:
        state = f"match the working tree at commit {run['commit']}, with uncommitted changes to {', '.join(run['changed'])}"
    else:
        state = f"are those of commit {run['commit']}"
    built = f", and the built files ({run['built']}) match those in build/" if run["built"] else ""
    return (f"`signoff run signoff/{run['config']}.toml`, report of {run['date']}, verdict {run['report']['verdict']}. "
            f"The project files among its inputs ({run['tracked']}) {state}{built}.")


def check_lines(run):
    lines = []
    for name, check in run["report"]["checks"].items():
        if check.get("status") == "n/a":
            continue
        if name == "spec":
            detail = f"{plural(len(check.get('items', [])), 'row')} judged, as tabled under Results"
        else:
            detail = "; ".join(item["text"] for item in check.get("items", [])) or "; ".join(check.get("notes", []))
        lines.append((run["config"], name, check.get("status", "not given"), detail.replace("|", "/")))
    for name in run["report"]["not_run"]:
        lines.append((run["config"], name, "not run", ""))
    return lines


def document(root, runs, configs, values, shown):
    menkap = configs["menkap"]
    corners = menkap["corner"]
    spec = runs["menkap"]["folder"] / "spec"
    pending = dict(read_pending(read_text(root / "signoff/pending")))
    array = json.loads(read_text(root / "menkap/weights.json"))
    settings = bench_settings(root)
    pins = top_pins(read_text(root / "spice/menkap.spice"))
    vref = corners[menkap["corners"][0]]["params"]["vref"]
    clock = 1 / settings["period"]
    supplies = sorted(corner["vdd"] for corner in corners.values())
    temperatures = sorted(corner["temp"] for corner in corners.values())
    run = f"the sign-off run of signoff/menkap.toml of {runs['menkap']['date']}"
    sndr, linearity, offset, wake, conversion = (shown[key] for key in ("sndr", "linearity", "offset", "wake", "conversion"))
    pd_corner = row_corners(menkap["rows"]["power_down_current"], menkap)[0]
    release_note = f", the worse of the bench's {wake['releases']} releases" if wake["releases"] > 1 else ""

    def value_at(row, corner):
        return format_value(values["menkap"][row][corner][0][0])

    text = [
        "*This file is generated by scripts/datasheet.py from the last sign-off run and must not be edited by hand.*",
        "",
        "# Menkap datasheet",
        "",
        f"Menkap is a {BITS}-bit, {clock / 16 / 1e3:.0f} kS/s differential SAR ADC hard macro on SKY130 at 1.8 V, made "
        "for a wearable biopotential chip that shares it across 16 multiplexed electrodes. It samples on the bottom "
        "plates of a split capacitor DAC whose every capacitor, the bridge included, is a whole number of "
        f"{array['unit_um']} um x {array['unit_um']} um cap_mim_m3_1 units. Redundant integer weights free the ratio "
        "across the bridge, so the DAC needs no calibration, no trim and no extra reference. The macro powers down "
        "between bursts and wakes to a defined first valid code.",
        "",
        f"Each half of the array holds MSB units {', '.join(map(str, array['msb_units']))}, LSB units "
        f"{', '.join(map(str, array['lsb_units']))}, a dummy of {array['dummy']} and a bridge of {array['bridge']} "
        f"({array['units_per_half']} units), for a weight ratio of {array['ratio']:g} across the bridge. A comparator of "
        "a preamplifier and a StrongARM latch takes twelve redundant decisions, and the logic sums their weights into "
        "the code. Every analog cell, the CDAC array with its reset switches, the comparator, the drivers, the bias cell "
        "and the sampling switch, is drawn and extracted.",
        "",
        "Every figure in this note comes from these runs:",
        "",
        *[f"- {describe_run(runs[name])}" for name in CONFIGS],
        "",
        "A run records the hashes of its benches, netlists, layout and compiled logic, and each of its command benches "
        "prints the hashes of the sources it ran from: the model, the Python benches, the logic, the flow's settings and "
        "the configurations. The generator checks all of them against the working tree and refuses a run made from "
        "other sources.",
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Description"], [(f"`{pin}`", *PINS[pin]) for pin in pins]),
        "",
        "## Operating conditions",
        "",
        "The benches hold the macro in these conditions, and every figure under Results was made in them.",
        "",
        table(["Condition", "Value"], [
            ("Supply VDD", f"{supplies[0]:.2f} to {supplies[-1]:.2f} V"),
            ("Temperature", f"{temperatures[0]:g} to {temperatures[-1]:g} C"),
            ("Reference vref", f"{vref:.2f} V through {ohms(settings['reference_ohm'])}"),
            ("Clock clk", f"{clock / 1e6:.1f} MHz, 0 to VDD, {settings['edge'] * 1e9:g} ns edges through "
                          f"{ohms(settings['clock_ohm'])}"),
            ("Power-down pd", f"0 to VDD, {settings['edge'] * 1e9:g} ns edges through {ohms(settings['pd_ohm'])}"),
            ("Sample rate", f"{clock / 16 / 1e3:.0f} kS/s, 16 clock cycles a conversion"),
            ("Input common mode", f"{vref / 2:.2f} V (vref/2)"),
            ("Full scale", f"+-{vref:.2f} V differential"),
            ("Input source", f"{ohms(settings['input_ohm'])} in each input"),
            ("Output load", f"{settings['load_f'] * 1e15:g} fF on each code bit and on valid"),
        ]),
        "",
        "The corners of the sign-off runs:",
        "",
        table(["Corner", "Process", "VDD", "Temperature", "Passives"], [
            (name, corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']:g} C",
             f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}") for name, corner in corners.items()]),
        "",
        "## Conversion timing",
        "",
        "A conversion takes 16 clock cycles. Edges are named by cycle k (0 to 15) and r (rising, the start of the cycle) "
        "or f (falling, mid-cycle). The DAC settles for half a cycle after each decision and the comparator resolves in "
        "the other half. The comparator's SR latch holds each decision, so the logic samples it at the next rising edge.",
        "",
        table(["Edge", "Event"], EDGES),
        "",
        "![One conversion on transistors](conversion.png)",
        "",
        f"The plot is drawn from the waveforms of the convert bench at {conversion['corner']} in {run} "
        f"({provenance(spec, 'convert', conversion['corner'])}, with the logic as RTL through d_cosim). It shows "
        f"conversion {conversion['index'] + 1} of the ramp. The latch outputs la and lb are the StrongARM nodes inside "
        "the comparator. That bench does not save sample and drive.",
        "",
        "## Power-down and wake",
        "",
        "While pd is high the bias draws no current and pulls vcm to VSS, drive stays high with every bottom plate at "
        "GND, sample is low and reset_top is high, so every node of the DAC is held. The clock may keep running. After "
        "release the synchroniser takes two clock cycles, and a wake counter holds reset_top for 8 cycles while the bias "
        "and vcm settle. Its last cycle acts as a cycle 15, so drive falls half a cycle before the first sample rises, "
        "and the first conversion then starts at cycle 0.",
        "",
        f"The first code is valid and in specification {value_at('wake_time', wake['corner'])} us after release at "
        f"{wake['corner']} (wake_time row). The power-down current is {value_at('power_down_current', pd_corner)} uA "
        f"at the {pd_corner} corner.",
        "",
        "![Wake on transistors](wake.png)",
        "",
        f"The plot is drawn from the wake bench at {wake['corner']} in {run} ({provenance(spec, 'wake', wake['corner'])}), "
        f"from the release at {wake['release'] * 1e9:.1f} ns{release_note}. "
        "The input steps to a new level for every conversion, and each code is printed at its valid edge. The dashed "
        "line is the valid edge of the first code within 2 LSB of its ideal code, after which every code stays so.",
        "",
        "## Results",
        "",
        "The tables give every row of both configurations at each corner where the row is run. The margin is the "
        "distance from the limit in the row's unit, positive when the row is met. A stretch row is printed and gates "
        "nothing. Where a row is judged on mismatch samples, its value is the worst sample or the statistic named.",
        "",
        "The From column names what made each figure:",
        "",
        "- model: the real-number model, fed with the extracted array's capacitor network at the corner.",
        "- transistors: ngspice on the kit's devices, with the drawn cells that the bench holds extracted (named in "
        "the column).",
        "- extracted array alone: the drawn CDAC with its reset switches, loaded by the extracted comparator.",
        "- logic: the RTL in Icarus, or the routed gates after the OpenROAD flow.",
        "",
        "The run's own table calls every row \"on the schematic\". The netlist that each run loaded (cells.spice in its "
        "folder) shows which cells were extracted, and the From column follows it.",
        "",
    ]
    for name in CONFIGS:
        text += [f"### signoff/{name}.toml", "",
                 table(["Row", "Corner", "Limit", "Value", "Margin", "Status", "From"],
                       result_lines(runs[name], configs[name], values[name], pending)), ""]
    text += ["What each row measures:", ""]
    text += [f"- `{name}`: {row['about']}." for config in CONFIGS for name, row in configs[config]["rows"].items()]
    text += [
        "",
        "### Spectrum",
        "",
        "![Model output spectrum](spectrum.png)",
        "",
        f"The spectrum is that of draw {sndr['draw']} of the sndr bench at {sndr['corner']}, the corner where the sndr "
        f"row is lowest, in {run}: the draw that sets the row, the second lowest of {len(sndr['draws'])} "
        f"({sndr['draws'][sndr['draw']]:.2f} dB; the lowest is {min(sndr['draws'].values()):.2f} dB and the median "
        f"{float(np.median(list(sndr['draws'].values()))):.2f} dB). The "
        f"input is {sndr['frequency']:.1f} Hz at -0.5 dBFS, {sndr['samples']} samples at {sndr['rate'] / 1e3:.0f} kS/s, "
        "sampled coherently and shown with no window. It is a model figure, on the extracted array's network with the "
        "next stage's loads, with each capacitor drawn at the kit's larger mismatch figure, the DAC settling, offset and "
        "comparator noise of the corner's block runs (the noise a .noise estimate), and kT/C noise on the sampled nodes. "
        "Every capacitor of every draw is an independent normal draw, made in numpy from a generator seeded for that "
        "draw alone.",
        "",
        "### Linearity",
        "",
        "![Model DNL and INL](linearity.png)",
        "",
        f"DNL and INL come from the code density of the linearity bench at {linearity['corner']} in {run}: a uniform "
        f"ramp of {RAMP_POINTS} points from -{RAMP_SPAN:.4g} to +{RAMP_SPAN:.4g} times vref through the model, once for "
        f"each of the sndr bench's {len(linearity['draws'])} capacitor draws. The plot is draw {linearity['draw']}, the "
        "second worst, which sets the dnl row. The DNL of a code is its count over the mean count of the inner codes, "
        "less one. The INL is end point: the distance of each code transition from the straight line through the first "
        "and last transitions, in LSB of that line, which is the running sum of the DNL. Draw "
        f"{linearity['draw']} has {linearity['dnl']:.3f} LSB of DNL and {linearity['inl']:.3f} LSB of INL at most. Over "
        f"the draws at that corner the largest DNL runs from {linearity['best']:.3f} to {linearity['worst']:.3f} LSB, "
        f"median {linearity['median']:.3f} LSB, and {linearity['within']} of {len(linearity['draws'])} are within "
        "0.5 LSB.",
        "",
        "### Comparator offset",
        "",
        "![Comparator offset histogram](comparator_offset.png)",
        "",
        f"The histogram holds the {offset['count']} mismatch samples of the comp_offset bench at {offset['corner']} in "
        f"{run} ({provenance(spec, 'comp_offset', offset['corner'])}). The sigma is the sample standard deviation, and "
        f"the dashed lines are the mean plus and minus 3 sigma ({offset['low']:+.2f} and {offset['high']:+.2f} mV), "
        "which the comparator_offset row holds.",
        "",
        "### Drawn array",
        "",
        "![The drawn CDAC, both halves](cdac_layout.png)",
        "",
        "### Drawn comparator",
        "",
        "![The drawn comparator](comparator_layout.png)",
        "",
        "### Drawn core",
        "",
        "![The drawn cells placed as the floorplan places them](core_layout.png)",
        "",
        "### Drawn bias cell, drivers and switch",
        "",
        "![The drawn bias cell](bias_layout.png)",
        "",
        "![The drawn drivers](dac_driver_layout.png)",
        "",
        "![The drawn sampling switch](sample_switch_layout.png)",
        "",
        "The pictures are rendered from the drawn layouts by `make doc/NAME_layout.png`, not by this generator.",
        "",
        "## Sign-off checks",
        "",
        table(["Configuration", "Check", "Status", "Items"], [line for name in CONFIGS for line in check_lines(runs[name])]),
        "",
        "## Open items",
        "",
        "These items stand open in the project's pending list, and no release is cut while one does:",
        "",
        *[f"- `{key}`: {reason}" for key, reason in pending.items()],
        "",
    ]
    return "\n".join(text)


def compose(build, root, doc):
    runs, configs, values = gather(build, root)
    spec, menkap = runs["menkap"]["folder"] / "spec", configs["menkap"]
    shown = {
        "sndr": spectrum_figure(spec, values["menkap"], menkap, doc),
        "linearity": linearity_figure(spec, values["menkap"], menkap, doc),
        "offset": offset_figure(spec, menkap, doc),
        "wake": wake_figure(spec, values["menkap"], menkap, doc),
        "conversion": conversion_figure(spec, menkap, doc),
    }
    (doc / "datasheet.md").write_text(document(root, runs, configs, values, shown))


def write(build, root, doc):
    """Writes the datasheet and its plots into doc, and nothing at all if any part fails."""
    staging = Path(tempfile.mkdtemp(prefix=".datasheet-", dir=doc))
    try:
        compose(build, root, staging)
        for path in sorted(staging.iterdir()):
            os.replace(path, doc / path.name)
    finally:
        shutil.rmtree(staging, ignore_errors=True)


def main(argv):
    if len(argv) > 2 or (len(argv) == 2 and argv[1].startswith("-")):
        print(__doc__, file=sys.stderr)
        return 2
    build = Path(argv[1]) if len(argv) == 2 else ROOT / "build/signoff"
    try:
        write(build, ROOT, ROOT / "doc")
    except (DatasheetError, codes.RunError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"{argv[0]}: no entry {error} where the generator needs one", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
