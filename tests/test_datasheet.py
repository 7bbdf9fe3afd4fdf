import hashlib
import importlib.util
import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)


def ramp_codes(transitions, per_lsb=100):
    """Codes of a fine uniform ramp past both ends through a converter with the given transition levels in LSB."""
    ramp = np.arange(-2 * per_lsb, 1026 * per_lsb) / per_lsb + 0.5 / per_lsb
    return np.searchsorted(transitions, ramp, side="right")


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


# INL
def test_inl_of_one_wide_code():
    transitions = ideal_transitions()
    transitions[300:] += 0.5  # code 300 is 1.5 LSB wide
    transitions[301:] -= 0.5  # code 301 is 0.5 LSB wide
    inl = datasheet.inl_end_point(ramp_codes(transitions))
    assert len(inl) == 1023
    assert inl[300] == pytest.approx(0.5, abs=0.02)  # transition 301, late by half an LSB
    assert inl[301] == pytest.approx(0.0, abs=0.02)
    assert np.max(np.abs(np.delete(inl, 300))) < 0.02


@pytest.mark.parametrize("bow", [0.5, -0.3])
def test_inl_follows_a_bowed_transfer_with_its_sign(bow):
    transitions = ideal_transitions()
    transitions += bow * np.sin(np.pi * transitions / 1024)
    inl = datasheet.inl_end_point(ramp_codes(transitions))
    assert inl[0] == inl[-1] == pytest.approx(0.0, abs=1e-9)
    assert inl[511] == pytest.approx(bow, abs=0.03)
    assert inl[255] == pytest.approx(bow * np.sin(np.pi * 256 / 1024), abs=0.03)


def test_inl_refuses_a_sparse_ramp():
    with pytest.raises(ValueError):
        datasheet.inl_end_point(ramp_codes(ideal_transitions(), per_lsb=4))


# MARGINS
def test_margin_of_a_max_row_and_a_min_row():
    assert datasheet.margin(0.875, {"max": 2}) == pytest.approx(1.125)
    assert datasheet.margin(2.5, {"max": 2}) == pytest.approx(-0.5)
    assert datasheet.margin(58.82, {"min": 57}) == pytest.approx(1.82)
    assert datasheet.margin(-0.249, {"min": 0}) == pytest.approx(-0.249)


def test_margin_of_a_two_sided_row_takes_the_nearer_limit():
    row = {"min": -12, "max": 12}
    assert datasheet.margin(-9.68, row) == pytest.approx(2.32)
    assert datasheet.margin(8.38, row) == pytest.approx(3.62)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_sample_either_order(order):
    samples = [(value, None, number) for number, value in enumerate([3.1, 9.7, 2.2][::order], 1)]
    note, text, distance = datasheet.summarise({"name": "decision", "max": 20}, samples)
    assert (note, text, distance) == ("worst of 3 samples", "9.7", pytest.approx(10.3))
    note, text, distance = datasheet.summarise({"name": "settling", "min": 0}, samples)
    assert (text, distance) == ("2.2", pytest.approx(2.2))


def test_summary_of_a_statistic_gives_both_bounds():
    bounds = [(-9.68, "3sigma of 30 samples", None), (8.38, "3sigma of 30 samples", None)]
    note, text, distance = datasheet.summarise({"name": "offset", "min": -12, "max": 12}, bounds)
    assert (note, text, distance) == ("3sigma of 30 samples", "-9.68 / 8.38", pytest.approx(2.32))


# RUN OUTPUTS
def test_where_column():
    corners = ["tt", "slow", "fast"]
    assert datasheet.parse_where("fast", corners) == ("fast", None, None)
    assert datasheet.parse_where("tt, 3sigma of 30 samples", corners) == ("tt", "3sigma of 30 samples", None)
    assert datasheet.parse_where("slow sample 12", corners) == ("slow", None, 12)
    for garbled in ["", "ss", "slow sample", "tt sample x"]:
        with pytest.raises(datasheet.DatasheetError):
            datasheet.parse_where(garbled, corners)


SNDR_LOG = """corner tt: SIGNOFF_CAP=typ
draw  0: SNDR 59.73 dB
draw  1: SNDR 58.36 dB
draw  2: SNDR 60.16 dB
draw  3: SNDR 59.10 dB
a line the model may add
draw 3 sets the row (the second lowest); its spectrum is in spectrum.txt
input 1025.4 Hz at -0.5 dBFS, 4096 samples at 200 kS/s
sndr_db = 59.10
"""


def test_sndr_log_is_read():
    draws, draw, frequency, samples, rate = datasheet.parse_sndr_log(SNDR_LOG)
    assert draws == {0: 59.73, 1: 58.36, 2: 60.16, 3: 59.10}
    assert draw == 3
    assert (frequency, samples, rate) == (1025.4, 4096, 200e3)


@pytest.mark.parametrize("broken", [
    SNDR_LOG.replace("draw  2: SNDR 60.16 dB\n", ""),
    SNDR_LOG.replace("draw  3", "draw  1"),
    SNDR_LOG.replace("60.16", "nan"),
    SNDR_LOG.replace("input 1025.4 Hz", "input at"),
    SNDR_LOG + "input 1025.4 Hz at -0.5 dBFS, 4096 samples at 200 kS/s\n",
    SNDR_LOG.replace("draw 3 sets", "draw 0 sets"),
    SNDR_LOG.replace("draw 3 sets the row", "draw 3 is the median"),
])
def test_garbled_sndr_log_fails(broken):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_sndr_log(broken)


LINEARITY_LOG = """draw  0: largest DNL 0.4100 LSB
draw  1: largest DNL 0.8800 LSB
draw  2: largest DNL 0.2500 LSB
draw  3: largest DNL 0.8800 LSB
draw 3 sets the row (the second worst); its codes are in model_ramp3.out
dnl_lsb = 0.88
"""


def test_linearity_log_gives_the_second_worst_draw():
    # a tie goes to the lower draw number, so draw 1 is the worst and draw 3 the second worst
    draws, draw = datasheet.parse_linearity_log(LINEARITY_LOG)
    assert draws == {0: 0.41, 1: 0.88, 2: 0.25, 3: 0.88} and draw == 3
    with pytest.raises(datasheet.DatasheetError, match="give draw 3"):
        datasheet.parse_linearity_log(LINEARITY_LOG.replace("draw 3 sets", "draw 1 sets"))


@pytest.mark.parametrize("order", [1, -1])
def test_setting_draw_either_order(order):
    values = [59.0, 58.0, 60.0, 61.0][::order]
    draws = dict(enumerate(values))
    chosen = values.index(59.0)
    assert datasheet.setting_draw(draws, "lowest", f"draw {chosen} sets the row\n", "log") == chosen
    chosen = values.index(60.0)
    assert datasheet.setting_draw(draws, "highest", f"draw {chosen} sets the row\n", "log") == chosen


def test_codes_file_must_hold_every_code(tmp_path):
    path = tmp_path / "model_draw0.out"
    path.write_text("512\n513\n1023\n")
    assert list(datasheet.read_codes(path, 3)) == [512, 513, 1023]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(path, 4)
    for garbled in ["512\nx\n1\n", "512\n1024\n1\n"]:
        path.write_text(garbled)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.read_codes(path, 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(tmp_path / "missing.out", 3)


def test_full_scale_sine_is_zero_dbfs():
    phase = 2 * np.pi * 21 * np.arange(4096) / 4096
    power = datasheet.spectrum_dbfs(512 + 512 * np.sin(phase))
    assert power[21] == pytest.approx(0.0, abs=0.01)
    half = datasheet.spectrum_dbfs(512 + 256 * np.sin(phase))
    assert half[21] == pytest.approx(-6.02, abs=0.01)


def test_wake_log_pairs_each_time_with_its_release():
    log = ("PD released at 1000.0 ns:\ncode at 8.752 us: 767\nwake_mid_us = 7.752\n"
           "PD released at 940.5 ns:\nwake_edge_us = 7.812\nwake_us = 7.812\n")
    releases, worst = datasheet.parse_wake_log(log, "log")
    assert releases == {"mid": (pytest.approx(1e-6), "7.752"), "edge": (pytest.approx(940.5e-9), "7.812")}
    assert worst == 7.812
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_wake_log(log.replace("PD released at 940.5 ns:\n", ""), "log")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_wake_log(log.replace("wake_us = 7.812\n", ""), "log")


def test_netlist_sources_tell_extracted_from_schematic():
    text = "* The cells of bench convert\n* cdac, extracted by Magic\n.subckt cdac a b\n.ends\n* bias\n.subckt bias a\n.ends\n"
    assert datasheet.netlist_sources(text) == {"cdac": "extracted", "bias": "schematic"}


def test_spice_numbers():
    assert datasheet.spice_number("312.5n") == pytest.approx(312.5e-9)
    assert datasheet.spice_number("1k") == 1e3
    assert datasheet.spice_number("10f") == pytest.approx(1e-14)
    assert datasheet.spice_number("2meg") == 2e6
    assert datasheet.spice_number("200") == 200
    with pytest.raises(datasheet.DatasheetError):
        datasheet.spice_number("{vdd}")


# INPUTS OF THE RUN
def report_of(tmp_path, inputs):
    (tmp_path / "bench.sp").write_text("* bench\n")
    return {"name": "menkap", "inputs": inputs}


def test_matching_inputs_pass(tmp_path):
    report = report_of(tmp_path, {"benches/../bench.sp": hashlib.sha256(b"* bench\n").hexdigest()})
    assert datasheet.check_inputs(report, tmp_path) == ["bench.sp"]


def test_changed_input_fails_and_names_the_file(tmp_path):
    report = report_of(tmp_path, {"bench.sp": hashlib.sha256(b"* older bench\n").hexdigest()})
    with pytest.raises(datasheet.DatasheetError, match="bench.sp differs"):
        datasheet.check_inputs(report, tmp_path)


def test_missing_input_fails_and_names_the_file(tmp_path):
    report = report_of(tmp_path, {"build/layout/cdac.gds": "0" * 64})
    with pytest.raises(datasheet.DatasheetError, match="build/layout/cdac.gds is missing"):
        datasheet.check_inputs(report, tmp_path)


def test_partial_run_fails_and_writes_nothing(tmp_path):
    folder = tmp_path / "build" / "menkap"
    folder.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(
        {"name": "menkap", "verdict": "PARTIAL", "checks": {}, "inputs": {"a": "0"}, "not_run": ["spec"]}))
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(datasheet.DatasheetError, match="PARTIAL run"):
        datasheet.write(tmp_path / "build", ROOT, doc)
    assert list(doc.iterdir()) == []


def test_missing_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json is missing"):
        datasheet.load_report(tmp_path)


# SOURCES OF THE COMMAND BENCHES
def source_tree(tmp_path):
    for path in ("menkap/model.py", "model/menkap_model.sv", "signoff/menkap.toml"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(f"* {path}\n")
    return "".join(f"source {path} sha256 {hashlib.sha256((tmp_path / path).read_bytes()).hexdigest()}\n"
                   for path in datasheet.current_sources(tmp_path))


def bench_log(tmp_path, text):
    log = tmp_path / "spec/sndr/tt/command.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(text + "sndr_db = 59\n")
    return tmp_path / "spec"


def test_sources_of_the_tree_pass(tmp_path):
    printed = source_tree(tmp_path)
    assert printed.count("source ") == 3
    datasheet.check_sources(bench_log(tmp_path, printed), ["sndr"], tmp_path)


def test_a_model_changed_since_the_run_fails(tmp_path):
    spec = bench_log(tmp_path, source_tree(tmp_path))
    (tmp_path / "model/menkap_model.sv").write_text("* changed\n")
    with pytest.raises(datasheet.DatasheetError, match="model/menkap_model.sv differs"):
        datasheet.check_sources(spec, ["sndr"], tmp_path)


def test_a_source_added_or_removed_since_the_run_fails(tmp_path):
    spec = bench_log(tmp_path, source_tree(tmp_path))
    (tmp_path / "menkap/extra.py").write_text("* new\n")
    with pytest.raises(datasheet.DatasheetError, match="menkap/extra.py is not among"):
        datasheet.check_sources(spec, ["sndr"], tmp_path)
    (tmp_path / "menkap/extra.py").unlink()
    (tmp_path / "signoff/menkap.toml").unlink()
    with pytest.raises(datasheet.DatasheetError, match="signoff/menkap.toml, a source"):
        datasheet.check_sources(spec, ["sndr"], tmp_path)


def test_a_command_bench_without_sources_or_runs_fails(tmp_path):
    source_tree(tmp_path)
    spec = bench_log(tmp_path, "no sources here\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no sources"):
        datasheet.check_sources(spec, ["sndr"], tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="linearity has no run"):
        datasheet.check_sources(spec, ["linearity"], tmp_path)


def test_the_configuration_lists_its_command_benches():
    commands = datasheet.load_config(ROOT / "signoff/menkap.toml")["commands"]
    assert {"sndr", "linearity", "agree", "flow", "logic", "sample_switch"} <= set(commands)
    assert "convert" not in commands


# LIMITS
def test_a_limit_changed_since_the_run_fails():
    config = {"rows": {"sndr": {"name": "sndr", "about": "SNDR at 1 kHz", "min": 57}}}
    table = "| Row | Limit | Worst |\n|---|---|---|\n| SNDR at 1 kHz | at least 57 | 58.82 |\n"
    datasheet.check_limits(config, table)
    with pytest.raises(datasheet.DatasheetError, match="at least 56"):
        datasheet.check_limits(config, table.replace("at least 57", "at least 56"))
    with pytest.raises(datasheet.DatasheetError, match="not in the run's table"):
        datasheet.check_limits(config, table.replace("SNDR at 1 kHz", "SNDR"))


def test_rows_of_the_configuration_have_their_corners():
    config = datasheet.load_config(ROOT / "signoff/menkap.toml")
    assert config["corners"] == ["tt", "slow", "fast"]
    assert datasheet.row_corners(config["rows"]["sndr"], config) == ["tt", "slow", "fast"]
    assert datasheet.row_corners(config["rows"]["comparator_offset"], config) == ["tt"]
    assert datasheet.row_corners(config["rows"]["comparator_decision"], config) == ["slow"]


def test_top_cell_pins_are_all_described():
    pins = datasheet.top_pins((ROOT / "spice/menkap.spice").read_text())
    assert pins == ["vinp", "vinn", "vref", "clk", "pd", "code[9:0]", "valid", "VDD", "VSS"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.top_pins(".subckt menkap vinp vinn vref clk pd code[9] code[8] valid VDD VSS extra\n")
