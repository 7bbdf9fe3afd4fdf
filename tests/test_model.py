import json
from pathlib import Path

import numpy as np
import pytest

from menkap import model
from menkap.power import RunError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 34.4e-15
MIM = (UNIT / 16 * 1e12, 0.0, 0.0047)  # density giving one unit per 4 um square, no width bias
ARRAY = json.loads((ROOT / "menkap/weights.json").read_text())


def half(side, stray=None, bridge_ground=0.0):
    """A cdac netlist of one half, one unit instance per line, as xschem writes it."""
    units = ARRAY["msb_units"] + ARRAY["lsb_units"] + [ARRAY["dummy"]]
    lines = [f"**.subckt cdac bp_{side}[0] top_{side} bridge_{side}", "*.iopin top_" + side]
    count = 0
    for index, number in enumerate(units):
        node = f"top_{side}" if index < len(ARRAY["msb_units"]) else f"bridge_{side}"
        for _ in range(number):
            count += 1
            lines.append(f"XC{count} {node} bp_{side}[{index}] sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1")
    for _ in range(ARRAY["bridge"]):
        count += 1
        lines.append(f"XC{count} bridge_{side} top_{side} sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1")
    if bridge_ground:
        lines.append(f"C900 bridge_{side} 0 {bridge_ground * UNIT * 1e15:.4f}f")
    if stray:
        lines.append(stray)
    return "\n".join(lines + ["**.ends", ""])


TOP = ".subckt menkap a b\nxdac a b cdac\n.ends menkap\n"


def shares(text):
    return model.plate_shares(model.capacitors(text, TOP, MIM), "p")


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


def test_both_halves_are_read_apart():
    text = half("p") + half("n", bridge_ground=0.4).replace("**.subckt cdac", "**.subckt other")
    assert model.ratio_from_shares(shares(text), ARRAY) == pytest.approx(12.0, abs=1e-9)


def test_mismatch_draws_are_seeded_and_small():
    first = model.capacitors(half("p"), TOP, MIM, np.random.default_rng(3))
    again = model.capacitors(half("p"), TOP, MIM, np.random.default_rng(3))
    assert [c for *_, c in first] == [c for *_, c in again]
    spread = np.std([c for *_, c in first]) / UNIT
    assert 0.0003 < spread < 0.003


def test_missing_cell_fails():
    with pytest.raises(RunError, match="no subcircuit"):
        model.capacitors("* empty\n", TOP, MIM)


def test_garbled_capacitor_fails():
    with pytest.raises(RunError, match="capacitance"):
        model.capacitors(half("p", stray="C902 bp_p[5] top_p twofemto"), TOP, MIM)


def test_other_device_in_the_array_fails():
    with pytest.raises(RunError, match="not a capacitor"):
        model.capacitors(half("p", stray="R1 bp_p[5] top_p 1k"), TOP, MIM)


def test_plate_without_capacitor_fails():
    text = half("p").replace("bp_p[11] sky130", "bp_p[10] sky130")
    with pytest.raises(RunError, match="no capacitor"):
        shares(text)


def test_kit_mim_reads_the_kit():
    density, bias, coefficient = model.kit_mim("typ")
    assert 1.5e-3 < density < 2.5e-3  # pF per um^2
    assert coefficient == pytest.approx(0.0047, rel=0.2)
