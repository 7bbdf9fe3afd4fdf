import json
import subprocess
import sys
from pathlib import Path

import pytest

from menkap import weights as wt

ROOT = Path(__file__).resolve().parents[1]


def test_thesis_table_4_5_1():
    array = wt.THESIS_12BIT
    assert array.ratio == 33
    assert [int(w) for w in array.weights()][:7] == [924, 528, 264, 132, 66, 33, 33]
    assert [int(w) for w in array.weights()][7:] == [32, 16, 8, 4, 2, 1]
    assert [int(r) for r in wt.redundancy(array.weights())][:7] == [196, 64, 64, 64, 64, 64, 31]


def test_first_cut_of_the_plan():
    array = wt.FIRST_CUT
    assert not wt.problems(array)
    assert [int(w) for w in array.weights()] == [240, 120, 48, 36, 24, 20, 10, 6, 4, 2, 1]
    assert [int(r) for r in wt.redundancy(array.weights())] == [32, 32, 56, 32, 20, 4, 4, 2, 0, 0, 0]
    assert array.units == 87


def test_one_unit_msb_step_breaks_the_margin():
    # MSB side 20, 10, 4, 4, 1 has a 12 LSB step with only 12 LSB of redundancy
    array = wt.Array([20, 10, 4, 4, 1], [20, 10, 6, 4, 2, 1], 4)
    assert any("redundancy 12 < 16" in text for text in wt.problems(array))


def test_fractional_bridge_is_refused():
    array = wt.Array([20, 10, 4, 3, 2], [20, 10, 6, 4, 2, 1], 3)
    assert any("not a whole number" in text for text in wt.problems(array))


def test_ratio_moves_with_bridge_parasitics():
    assert wt.effective_ratio(wt.FIRST_CUT, bridge_ground=0.4) == pytest.approx(12.1)
    assert wt.effective_ratio(wt.FIRST_CUT, bridge_top=0.036) == pytest.approx(12 - 2.75 * 0.036, abs=3e-3)
    assert wt.effective_ratio(wt.FIRST_CUT, bridge_top=0.1) < wt.effective_ratio(wt.FIRST_CUT, bridge_top=0.05)


def test_network_weights_match_the_ideal_array():
    for array in (wt.FIRST_CUT, wt.search()[0]):
        found = wt.plate_weights(array)
        assert found[:-1] == pytest.approx([float(w) for w in array.weights()])
        assert found[-1] == pytest.approx(array.dummy)


def test_network_weights_follow_the_ratio_with_bridge_ground():
    found = wt.plate_weights(wt.FIRST_CUT, bridge_ground=0.4)
    # The MSB-side unit now weighs 12.1 LSB-side units
    assert found[0] / 20 / (found[5] / 20) == pytest.approx(12.1)


def test_stray_coupling_to_the_top_plate_bypasses_the_bridge():
    # 2 fF from the 20-unit LSB-side plate to the MSB top plate adds about 12 x 2 / 34.4 LSB
    stray = 2 / 34.4
    ideal, found = wt.plate_weights(wt.FIRST_CUT), wt.plate_weights(wt.FIRST_CUT, strays={5: stray})
    assert found[5] - ideal[5] == pytest.approx(12 * stray, rel=0.05)
    assert found[5] - ideal[5] > 0.6


def test_search_prefers_the_larger_settling_tolerance():
    found = wt.search()
    best = found[0]
    assert not wt.problems(best)
    assert best.units == 87 and best.bridge == 4
    assert wt.settling_tolerance(best) > wt.settling_tolerance(wt.FIRST_CUT)
    assert all(wt.settling_tolerance(best) >= wt.settling_tolerance(other) for other in found[:50] if other.units == best.units)


def test_neutral_mask_balances_the_lsb_side():
    for array in (wt.FIRST_CUT, wt.search()[0]):
        mask = wt.neutral_mask(array)
        steps = array.steps()
        lsb_high = sum(n for (side, _, n, _), h in zip(steps, mask) if side == "lsb" and h) + array.dummy
        msb_high = sum(n for (side, _, n, _), h in zip(steps, mask) if side == "msb" and h)
        assert 2 * lsb_high == array.lsb_total
        assert abs(2 * msb_high - sum(array.msb)) <= 1
        assert mask[0] is False


def test_chosen_neutral_mask():
    # 204 and 24 at GND on the MSB side (19 of 39 units); 20 and 2 at GND on the LSB side (22 of 44)
    mask = wt.neutral_mask(wt.search()[0])
    assert mask == [False, True, True, True, False, False, True, True, True, False, True]


def test_common_mode_stays_in_the_comparator_range():
    path = wt.common_mode_path(wt.search()[0])
    volts = [level * 1.2 / 512 for level in path]
    assert max(volts) < 0.35 and min(volts) > -0.1
    assert path[0] == max(path) == 108
    assert abs(path[-1]) <= 12


def test_common_mode_path_starts_from_the_neutral_offset():
    # Weights 6 and 1 and the dummy at VREF: the path starts at half the weight above VREF/2 less
    # half the weight below it, then moves by half of each step
    array = wt.Array([2], [1], 1, name="tiny")
    assert [float(w) for w in array.weights()] == [6.0, 1.0]
    assert wt.common_mode_path(array, [False, True]) == [(2 - 6) / 2 + 3, (2 - 6) / 2 + 3 - 0.5]
    assert wt.common_mode_path(array, [True, False]) == [(7 - 1) / 2 - 3, (7 - 1) / 2 - 3 + 0.5]


def test_generated_files_are_current(tmp_path):
    svh, data = tmp_path / "w.svh", tmp_path / "w.json"
    assert wt.main(["--list", "0", "--svh", str(svh), "--json", str(data)]) == 0
    assert svh.read_text() == (ROOT / "rtl/menkap_weights.svh").read_text()
    assert json.loads(data.read_text()) == json.loads((ROOT / "menkap/weights.json").read_text())


def test_garbled_parasitic_is_refused():
    run = subprocess.run([sys.executable, "-m", "menkap.weights", "--cpb", "lots"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0


def test_array_area_estimate():
    # 87 units a half on a 10 x 9 grid, ringed: 12 x 11 cells of 8 um pitch, two halves
    assert wt.array_area_um2(wt.search()[0], unit_um=6) == pytest.approx(2 * 12 * 11 * 64)
    assert wt.array_area_um2(wt.search()[0], unit_um=7) > wt.array_area_um2(wt.search()[0], unit_um=6)


def test_cdac_bench_takes_the_chosen_weights():
    import re
    array = json.loads((ROOT / "menkap/weights.json").read_text())
    deck = (ROOT / "benches/cdac.sp").read_text()
    typed = [int(word) for word in re.search(r"compose logic values ([\d ]+)", deck)[1].split()]
    assert typed == [step["weight"] for step in array["steps"]]
    first = re.search(r"shares_\{\$side\}\[0\]/(\d+)\)/\(shares_\{\$side\}\[5\]/(\d+)", deck)
    assert (int(first[1]), int(first[2])) == (array["msb_units"][0], array["lsb_units"][0])
