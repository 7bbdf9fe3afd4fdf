import json
import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from menkap import model
from menkap.power import RunError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 34.4e-15
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech"
ARRAY = json.loads((ROOT / "menkap/weights.json").read_text())


def fixed_unit(width, length):
    """One unit per 4 um square, no width bias, a fixed small sigma."""
    return UNIT * width * length / 16, 0.0047 / math.sqrt(width * length)


def half(side, stray=None, bridge_ground=0.0, size=4):
    """A cdac netlist of one half, one unit instance per line, as xschem writes it."""
    units = ARRAY["msb_units"] + ARRAY["lsb_units"] + [ARRAY["dummy"]]
    lines = [f"**.subckt cdac bp_{side}[0] top_{side} bridge_{side}", "*.iopin top_" + side]
    count = 0
    for index, number in enumerate(units):
        node = f"top_{side}" if index < len(ARRAY["msb_units"]) else f"bridge_{side}"
        for _ in range(number):
            count += 1
            lines.append(f"XC{count} {node} bp_{side}[{index}] sky130_fd_pr__cap_mim_m3_1 W={size} L={size} MF=1 m=1")
    for _ in range(ARRAY["bridge"]):
        count += 1
        lines.append(f"XC{count} bridge_{side} top_{side} sky130_fd_pr__cap_mim_m3_1 W={size} L={size} MF=1 m=1")
    if bridge_ground:
        lines.append(f"C900 bridge_{side} 0 {bridge_ground * UNIT * 1e15:.4f}f")
    if stray:
        lines.append(stray)
    return "\n".join(lines + ["**.ends", ""])


TOP = ".subckt menkap a b\nxdac a b cdac\n.ends menkap\n"


def shares(text):
    return model.plate_shares(model.capacitors(text, TOP, fixed_unit), "p")


def test_ideal_array_has_the_designed_ratio():
    found = shares(half("p"))
    assert model.ratio_from_shares(found, ARRAY) == pytest.approx(12.0, abs=1e-9)
    assert found / found[-1] == pytest.approx([204, 120, 72, 48, 24, 20, 11, 6, 3, 2, 1, 1])


def test_bridge_parasitic_moves_the_ratio_up():
    # 0.4 unit from the bridge node to ground gives R = 12.1 (the plan's Cpb example)
    assert model.ratio_from_shares(shares(half("p", bridge_ground=0.4)), ARRAY) == pytest.approx(12.1, abs=1e-9)


def test_stray_lsb_plate_coupling_to_the_top_plate():
    # 2 fF from the 20-unit LSB plate to the MSB top plate adds 12 x 2 / 34.4 = 0.70 LSB to its weight
    clean = shares(half("p"))
    stray = shares(half("p", stray="C901 bp_p[5] top_p 2f"))
    added = stray[5] / stray[-1] - clean[5] / clean[-1]
    assert added == pytest.approx(12 * 2 / 34.4, rel=1e-6)


def test_load_on_the_bridge_node_counts_as_its_parasitic():
    network = model.with_loads(model.capacitors(half("p"), TOP, fixed_unit), {"bridge_p": 0.4 * UNIT})
    assert model.ratio_from_shares(model.plate_shares(network, "p"), ARRAY) == pytest.approx(12.1, abs=1e-9)


def test_load_on_a_node_the_array_lacks_fails():
    with pytest.raises(RunError, match="no node top_n"):
        model.with_loads(model.capacitors(half("p"), TOP, fixed_unit), {"top_p": 50e-15, "top_n": 50e-15})


def test_both_halves_are_read_apart():
    text = half("p") + half("n", bridge_ground=0.4).replace("**.subckt cdac", "**.subckt other")
    assert model.ratio_from_shares(shares(text), ARRAY) == pytest.approx(12.0, abs=1e-9)


def test_mismatch_draws_are_seeded_and_at_the_kit_sigma():
    # the standard library's 2.8 % / 3.975 um = 0.70 % for a 4 um unit, not the combined set's 0.11 %
    mim = model.kit_mim("typ")
    first = model.capacitors(half("p"), TOP, mim, np.random.default_rng(3))
    again = model.capacitors(half("p"), TOP, mim, np.random.default_rng(3))
    assert [c for *_, c in first] == [c for *_, c in again]
    units = [c for *_, c in first]
    assert 0.0050 < np.std(units) / np.mean(units) < 0.0095


def test_missing_cell_fails():
    with pytest.raises(RunError, match="no subcircuit"):
        model.capacitors("* empty\n", TOP, fixed_unit)


def test_garbled_capacitor_fails():
    with pytest.raises(RunError, match="capacitance"):
        model.capacitors(half("p", stray="C902 bp_p[5] top_p twofemto"), TOP, fixed_unit)


def test_other_device_in_the_array_fails():
    with pytest.raises(RunError, match="not a capacitor"):
        model.capacitors(half("p", stray="R1 bp_p[5] top_p 1k"), TOP, fixed_unit)


def test_plate_without_capacitor_fails():
    text = half("p").replace("bp_p[11] sky130", "bp_p[10] sky130")
    with pytest.raises(RunError, match="no capacitor"):
        shares(text)


def test_unit_of_copies_fails():
    for copies in ("MF=2 m=1", "MF=1 m=2"):
        with pytest.raises(RunError, match="one unit"):
            model.capacitors(half("p").replace("MF=1 m=1", copies), TOP, fixed_unit)
    with pytest.raises(RunError, match="size"):
        model.capacitors(half("p").replace("W=4", "W=four"), TOP, fixed_unit)


# KIT EXPRESSIONS

def test_expression_at_the_corner_keeps_its_corner_term():
    found = model.Parameters({"corner_factor": "1", "process_mc_factor": "1", "mc_pr_switch": "0",
                              "ca": "{2e-15+corner_factor*2.3e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)"})
    assert found["ca"] == pytest.approx(2.23e-15, rel=1e-12)


def test_expression_units_and_draws():
    found = model.Parameters({"w": "4", "m3_dw": "-0.025u", "wc": "'w+m3_dw*1e6'", "big": "1meg",
                              "spread": "1+AGAUSS(0,0.5,1)", "relative": "GAUSS(2,0.1,1)"}, draw=1.0)
    assert found["m3_dw"] == pytest.approx(-2.5e-8)
    assert found["wc"] == pytest.approx(3.975)
    assert found["big"] == pytest.approx(1e6)
    assert found["spread"] == pytest.approx(1.5)
    assert found["relative"] == pytest.approx(2.2)


@pytest.mark.parametrize("expression, message", [
    ("2e-15 +* x", "can't evaluate"),
    ("corner_factor*2", "not defined"),
    ("loop+1", "depends on itself"),
    ("system(1)", "can't evaluate"),
    ("os.sep", "can't evaluate"),
    ("1/0", "can't evaluate"),
    ("sqrt(1, 2)", "can't evaluate"),
    ("a ? 1 : 2", "can't evaluate"),
])
def test_garbled_expression_fails(expression, message):
    with pytest.raises(RunError, match=message):
        model.Parameters({"loop": "loop", "value": expression})["value"]


def test_larger_sigma_either_order():
    assert model.larger_sigma({"combined": 0.0011, "standard": 0.0070}) == ("standard", 0.0070)
    assert model.larger_sigma({"combined": 0.0070, "standard": 0.0011}) == ("combined", 0.0070)
    assert model.larger_sigma({"standard": 0.0011, "combined": 0.0070}) == ("combined", 0.0070)


@pytest.mark.parametrize("figures", [{}, {"combined": float("nan")}, {"combined": 0.0}, {"combined": -0.007}, {"combined": None}])
def test_unusable_sigma_fails(figures):
    with pytest.raises(RunError, match="unusable"):
        model.larger_sigma(figures)


# KIT fixed_unit FIGURES

def kit_sigmas(size):
    """Both relative mismatch figures for a typical unit, read from the kit's files apart from the model."""
    combined = KIT / "combined/continuous"
    coefficient = float(re.search(r"sw_mm_cmim\s*=\s*([\d.eE+-]+)", (combined / "models_global.spice").read_text())[1])
    bias = float(re.search(r"sw_cap_mim_dw\s*=\s*\{([\d.eE+-]+)\+", (combined / "parameters_cap_nom.spice").read_text())[1])
    standard_model = (KIT.parent / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice").read_text()
    percent = float(re.search(r"AGAUSS\(0,1\.0,1\)\*0\.01\*([\d.]+)\*\(carea", standard_model)[1])
    metal_bias = float(re.search(r"m3_dw\s*=\s*([\d.+-]+)u", (KIT / "ngspice/sky130_fd_pr__model__r+c.model.spice").read_text())[1])
    tolerance = float(re.search(r"tol_m3\s*=\s*([\d.+-]+)", (KIT / "ngspice/r+c/res_typical__cap_typical.spice").read_text())[1])
    return {"combined": coefficient / (size + bias * 1e6), "standard": 0.01 * percent / (size + metal_bias + tolerance)}


@pytest.mark.parametrize("size", [4, 6, 7])
def test_kit_mismatch_is_the_larger_figure(size):
    expected = kit_sigmas(size)
    found = model.kit_mim("typ").figures(size, size)
    assert found["sigma"] == pytest.approx(max(expected.values()), rel=1e-6)
    assert found["combined"] == pytest.approx(expected["combined"], rel=1e-6)
    assert found["standard"] == pytest.approx(expected["standard"], rel=1e-6)
    assert model.kit_mim("typ")(size, size)[1] == found["sigma"]


def test_kit_mismatch_known_answer():
    found = model.kit_mim("typ").figures(4, 4)
    assert found["source"] == "standard"
    assert found["sigma"] == pytest.approx(0.028 / 3.975, rel=1e-3)  # 0.70 %
    assert found["combined"] == pytest.approx(0.0047 / 4.15, rel=1e-3)  # 0.11 %


# ngspice gives the same figures for one unit (AC at 1 kHz, combined set, sections tt, hh and ll)
@pytest.mark.parametrize("corner, size, femtofarads", [
    ("typ", 4, 34.445), ("high", 4, 40.185), ("low", 4, 29.269),
    ("typ", 6, 75.645), ("high", 6, 86.970), ("low", 6, 65.260),
])
def test_unit_capacitance_at_the_corner(corner, size, femtofarads):
    farads, _ = model.kit_mim(corner, corner)(size, size)
    assert farads * 1e15 == pytest.approx(femtofarads, rel=2e-4)


@pytest.mark.parametrize("corner, bias", [("typ", 0.150), ("high", 0.245), ("low", 0.055)])
def test_width_bias_follows_the_corner(corner, bias):
    mim = model.kit_mim(corner, corner)
    ratio = math.sqrt(mim(6, 6)[0] / mim(4, 4)[0])
    assert (6 - 4 * ratio) / (ratio - 1) == pytest.approx(bias, abs=1e-4)


def test_six_micron_array_takes_its_own_unit():
    mim = model.kit_mim("typ")
    network = model.capacitors(half("p", size=6), TOP, mim)
    assert {round(farads * 1e18) for *_, farads in network} == {75645}
    assert mim.figures(6, 6)["sigma"] == pytest.approx(0.028 / 5.975, rel=1e-3)


def test_unknown_corner_fails():
    with pytest.raises(RunError, match="unknown"):
        model.kit_mim("nominal")
    with pytest.raises(RunError, match="no section"):
        model.kit_mim("high", "typ")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RunError, match="can't be read"):
        model.kit_mim("typ")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RunError, match="PDK_ROOT"):
        model.kit_mim("typ")


KIT_FILES = ["libs.tech/combined/continuous/sky130.lib.spice", "libs.tech/combined/continuous/parameters_cap_high.spice",
             "libs.tech/combined/continuous/models_global.spice", "libs.tech/combined/continuous/models_capacitors.spice",
             "libs.tech/ngspice/sky130.lib.spice", "libs.tech/ngspice/r+c/res_high__cap_high.spice",
             "libs.tech/ngspice/r+c/res_high__cap_high__lin.spice", "libs.tech/ngspice/sky130_fd_pr__model__r+c.model.spice",
             "libs.tech/ngspice/parameters/slow_70p.spice", "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_generic_nd.model.spice",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_generic_pd.model.spice",
             "libs.tech/ngspice/capacitors/sky130_fd_pr__model__cap_mim.model.spice",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice",
             "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_2.model.spice"]


@pytest.fixture
def kit_copy(monkeypatch, tmp_path):
    for name in KIT_FILES:
        target = tmp_path / "sky130A" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT.parent / name, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "sky130A/libs.tech"


def test_kit_copy_gives_the_kit_figures(kit_copy):
    assert model.kit_mim("high", "high")(4, 4)[0] * 1e15 == pytest.approx(40.185, rel=2e-4)


def test_garbled_kit_corner_fails(kit_copy):
    parameters = kit_copy / "combined/continuous/parameters_cap_high.spice"
    parameters.write_text(parameters.read_text().replace("sw_cap_mim_ca = {2e-15+corner_factor*", "sw_cap_mim_ca = {2e-15+corner_factor*/"))
    with pytest.raises(RunError, match="can't evaluate"):
        model.kit_mim("high", "high")(4, 4)


def test_missing_kit_mismatch_fails(kit_copy):
    parameters = kit_copy / "combined/continuous/models_global.spice"
    parameters.write_text(re.sub(r"\+ sw_mm_cmim.*", "", parameters.read_text()))
    with pytest.raises(RunError, match="sw_mm_cmim is not defined"):
        model.kit_mim("high", "high")(4, 4)


def test_header_must_load_the_evaluated_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.param corner_factor=1\n.include {KIT}/combined/continuous/parameters_cap_high.spice\n")
    model.check_header(header, model.kit_mim("high", "high"))
    with pytest.raises(RunError, match="parameters_cap_high"):
        model.check_header(header, model.kit_mim("typ"))
    header.write_text("* no kit\n")
    with pytest.raises(RunError, match="none"):
        model.check_header(header, model.kit_mim("typ"))


def test_missing_included_kit_file_fails(kit_copy):
    (kit_copy.parent / "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice").unlink()
    with pytest.raises(RunError, match="can't be read"):
        model.kit_mim("high", "high")
