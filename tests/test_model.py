import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from menkap import model, spectrum, weights
from menkap.power import RunError

ROOT = Path(__file__).resolve().parents[1]
UNIT = 34.4e-15
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech"
ARRAY = json.loads((ROOT / "menkap/weights.json").read_text())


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


def read(text, top=TOP):
    found, _ = model.elements(text, top)
    return model.halves(found, UNIT)


def array(p_half, n_half):
    """One cdac netlist of both halves."""
    return p_half.replace("**.ends\n", "") + "\n".join(n_half.splitlines()[2:]) + "\n"


# NETWORK OF THE NETLIST

def test_ideal_array_reads_as_its_units():
    found = read(array(half("p"), half("n")))["p"]
    msb = len(ARRAY["msb_units"])
    assert found.top_units == ARRAY["msb_units"] + [0] * (12 - msb)
    assert found.bridge_units == [0] * msb + ARRAY["lsb_units"] + [ARRAY["dummy"]]
    assert found.bridge_cap == ARRAY["bridge"]
    assert found.stray_top == [0.0] * 12 and found.top_ground == 0.0 and found.bridge_ground == 0.0


def test_strays_fillers_and_shorted_shields_are_sorted_by_node():
    text = half("p", stray="C901 bp_p[5] top_p 2f\nC902 bridge_p top_p 0.5f\nC903 top_p VSS 3f\n"
                "XF1 top_p VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1\n"
                "XS1 VSS VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=1.75 MF=1 m=1\nC904 bp_p[2] bp_p[3] 1f")
    found = read(array(text, half("n")))["p"]
    assert found.stray_top[5] == pytest.approx(2e-15)
    assert found.bridge_stray == pytest.approx(0.5e-15)
    assert found.top_ground == pytest.approx(3e-15 + UNIT)
    assert found.bridge_cap == ARRAY["bridge"]


def test_top_cell_wiring_on_the_dac_nodes_counts():
    top = ".subckt menkap a b\nxdac a b cdac\ncw_bridge bridge_p VSS 1f\ncw_other clk VSS 5f\n.ends menkap\n"
    assert read(array(half("p"), half("n")), top)["p"].bridge_ground == pytest.approx(1e-15)


def test_both_halves_are_read_apart():
    found = read(array(half("p"), half("n", bridge_ground=0.4)))
    assert found["p"].bridge_ground == 0.0
    assert found["n"].bridge_ground == pytest.approx(0.4 * UNIT, rel=1e-4)


def test_loads_add_to_their_nodes():
    bare = read(array(half("p"), half("n")))
    found = model.with_loads(bare, {"bridge_p": 0.4 * UNIT})
    assert found["p"].bridge_ground == pytest.approx(0.4 * UNIT)
    assert found["n"].bridge_ground == 0.0
    assert bare["p"].bridge_ground == 0.0


def test_ideal_halves_are_apart():
    found = product()
    found["p"].stray_top[10] = 1e-15
    assert found["n"].stray_top[10] == 0.0


def test_load_on_a_node_the_array_lacks_fails():
    with pytest.raises(RunError, match="no node clk_p"):
        model.with_loads({"p": model.Half()}, {"clk_p": 50e-15})


def test_missing_cell_fails():
    with pytest.raises(RunError, match="no subcircuit"):
        model.elements("* empty\n", TOP)


def test_garbled_capacitor_fails():
    with pytest.raises(RunError, match="capacitance"):
        model.elements(half("p", stray="C902 bp_p[5] top_p twofemto"), TOP)


def test_other_device_in_the_array_fails():
    with pytest.raises(RunError, match="neither a capacitor nor a kit transistor"):
        model.elements(half("p", stray="R1 bp_p[5] top_p 1k"), TOP)
    with pytest.raises(RunError, match="neither a capacitor nor a kit transistor"):
        model.elements(half("p", stray="X9 bp_p[5] top_p other_cell"), TOP)


def test_reset_switches_in_the_array_are_left_to_the_load_bench():
    reset = "XM1 top_p reset_top vcm VSS sky130_fd_pr__nfet_01v8 L=0.15 W=9 nf=1"
    assert read(array(half("p", stray=reset), half("n"))) == read(array(half("p"), half("n")))


def test_own_node_capacitance_of_a_half():
    found = product()["p"]
    found.top_ground, found.stray_top[2], found.bridge_stray, found.bridge_ground = 5e-15, 1e-15, 0.5e-15, 2e-15
    assert model.node_farads(found) == pytest.approx((6.5e-15, 2.5e-15))


def test_plate_without_capacitor_fails():
    text = half("p").replace("bp_p[11] sky130", "bp_p[10] sky130")
    with pytest.raises(RunError, match="no MIM unit"):
        read(array(text, half("n")))


def test_unit_of_copies_or_two_sizes_fails():
    for copies in ("MF=2 m=1", "MF=1 m=2"):
        with pytest.raises(RunError, match="one unit"):
            model.elements(half("p").replace("MF=1 m=1", copies), TOP)
    with pytest.raises(RunError, match="size"):
        model.elements(half("p").replace("W=4", "W=four"), TOP)
    with pytest.raises(RunError, match="2 sizes"):
        model.elements(half("p").replace("XC3 top_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 W=4", "XC3 top_p bp_p[0] sky130_fd_pr__cap_mim_m3_1 W=5"), TOP)


# THE MODEL ON KNOWN ARRAYS

QUIET = model.Figures(vref=1.2, temperature=300.0, sampled_noise=False, unit_farads=UNIT)
LSB = 1.2 / 512


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def drawn(folder, draw):
    """The draw file of a Draw, or None for the nominal array."""
    return None if draw is None else model.write_draw(Path(folder) / f"draw{draw.number}.txt", draw)


def nominal(vvp, folder, found, figures=QUIET, draw=None):
    parameters = model.write_parameters(folder / "parameters.txt", figures, found)
    tag = "nominal" if draw is None else f"draw{draw.number}"
    return model.run_model(vvp, folder, parameters, [0.0], drawn(folder, draw), 1, tag)[1]


def product():
    return model.ideal_halves(weights.Array(ARRAY["msb_units"], ARRAY["lsb_units"], ARRAY["bridge"], ARRAY["dummy"]))


def test_ideal_array_gives_its_weights_and_ratio(vvp, tmp_path):
    printed = nominal(vvp, tmp_path, product())
    assert printed["ratio_p"] == pytest.approx(12.0, abs=1e-6)
    assert printed["attenuation_p"] == pytest.approx(1.0, abs=1e-6)
    assert [printed[f"weight_p_{k}"] for k in range(12)] == pytest.approx([204, 120, 72, 48, 24, 20, 11, 6, 3, 2, 1, 1], abs=1e-4)


def test_bridge_parasitic_moves_the_ratio_up(vvp, tmp_path):
    # 0.4 unit from the bridge node to ground gives R = 12.1 (the plan's Cpb example)
    found = read(array(half("p", bridge_ground=0.4), half("n")))
    assert nominal(vvp, tmp_path, found)["ratio_p"] == pytest.approx(12.1, abs=1e-6)


def test_stray_lsb_plate_coupling_to_the_top_plate(vvp, tmp_path):
    # 2 fF from the 20-unit LSB plate to the MSB top plate adds 12 x 2 / 34.4 = 0.70 LSB to its weight
    found = read(array(half("p", stray="C901 bp_p[5] top_p 2f"), half("n")))
    printed = nominal(vvp, tmp_path, found)
    added = printed["weight_p_5"] / printed["weight_p_11"] - printed["weight_n_5"] / printed["weight_n_11"]
    assert added == pytest.approx(12 * 2 / 34.4, rel=1e-4)


def test_top_plate_parasitic_only_attenuates(vvp, tmp_path):
    # 43 units more on the top plate: (48 x 39 + 4 x 44) / (86 x 48 - 4 x 4) of a volt on every plate
    found = product()
    found["p"].top_ground = 43 * UNIT
    printed = nominal(vvp, tmp_path, found)
    assert printed["attenuation_p"] == pytest.approx(2048 / 4112, rel=1e-6)
    assert printed["ratio_p"] == pytest.approx(12.0, abs=1e-6)
    assert printed["weight_p_0"] == pytest.approx(204, abs=1e-4)
def sndr_of(vvp, folder, figures, found, samples=4096, noise=1, tag="sine"):
    cycles, _, inputs = model.sine(figures.vref, samples=samples)
    parameters = model.write_parameters(folder / f"{tag}.txt", figures, found)
    codes, _ = model.run_model(vvp, folder, parameters, inputs, None, noise, tag)
    return spectrum.sndr_db(codes, cycles)


def expected_sndr(noise_lsb2):
    """SNDR of a -0.5 dBFS sine on a 10-bit converter with uniform quantisation and the given added noise."""
    amplitude = 512 * 10 ** (-0.5 / 20)
    return 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + noise_lsb2))


def test_ideal_array_is_quantisation_limited(vvp, tmp_path):
    # 61.46 dB for a -0.5 dBFS sine; 4096 coherent samples estimate it within 0.3 dB
    assert sndr_of(vvp, tmp_path, QUIET, product()) == pytest.approx(expected_sndr(0.0), abs=0.3)


def test_known_weight_error_gives_its_dnl(vvp, tmp_path):
    # A 1 LSB step that weighs 1.4 LSB widens the codes on either side of its decision by 0.4 LSB and
    # narrows the two beyond them by as much. 0.4 / 12 unit from its plate to the top plate, past the
    # bridge, adds the 0.4 LSB.
    found = product()
    found["p"].stray_top[10] = found["n"].stray_top[10] = 0.4 / 12 * UNIT
    parameters = model.write_parameters(tmp_path / "dnl.txt", QUIET, found)
    codes, printed = model.run_model(vvp, tmp_path, parameters, model.ramp(1.2, hits=16), None, 1, "dnl")
    assert printed["weight_p_10"] == pytest.approx(1.4, abs=2e-3)
    steps = spectrum.dnl(codes)
    assert float(np.max(steps)) == pytest.approx(0.4, abs=0.08)
    assert float(np.min(steps)) == pytest.approx(-0.4, abs=0.08)


def test_comparator_noise_at_a_code_edge(vvp, tmp_path):
    # An input 0.1 LSB above the edge between codes 611 and 612, with 0.1 LSB rms at the comparator: only the
    # final decision is that close to its threshold, so 612 comes up with a probability of 0.841
    noisy = dataclasses.replace(QUIET, noise_v=0.1 * LSB)
    parameters = model.write_parameters(tmp_path / "noisy.txt", noisy, product())
    codes, _ = model.run_model(vvp, tmp_path, parameters, [100.1 * LSB] * 2000, None, 1, "edge")
    assert set(codes) == {611, 612}
    assert float(np.mean(codes == 612)) == pytest.approx(0.841, abs=0.03)
    quiet, _ = model.run_model(vvp, tmp_path, model.write_parameters(tmp_path / "quiet.txt", QUIET, product()),
                               [100.1 * LSB] * 20, None, 1, "quiet")
    assert set(quiet) == {612}


def test_sampled_noise_is_kt_over_c(vvp, tmp_path):
    # One node of 1 pF at 300 K: 64.36 uV rms
    found = {side: model.Half(top_units=[100] + [0] * 11, bridge_units=[0] * 12) for side in "pn"}
    printed = nominal(vvp, tmp_path, found, dataclasses.replace(QUIET, unit_farads=1e-14))
    assert printed["sampled_noise_uv_p"] == pytest.approx(64.36, rel=1e-3)

    # The product array with units so small that each top plate samples 1 LSB rms: the differential
    # noise is 2 LSB^2
    unit = 1.380649e-23 * 300 / LSB ** 2 / 512
    found = {side: model.Half(top_units=[204, 120, 72, 48, 24, 20, 11, 6, 3, 2, 1, 1], bridge_units=[0] * 12) for side in "pn"}
    small = dataclasses.replace(QUIET, unit_farads=unit, sampled_noise=True)
    assert nominal(vvp, tmp_path, found, small)["sampled_noise_uv_p"] == pytest.approx(LSB * 1e6, rel=1e-3)
    assert sndr_of(vvp, tmp_path, small, found) == pytest.approx(expected_sndr(2.0), abs=0.5)


def test_settling_within_the_redundancy_costs_nothing(vvp, tmp_path):
    # Half a cycle is 156 ns: 40 ns leaves 2 % of each step, 300 ns leaves 59 %
    quick = sndr_of(vvp, tmp_path, dataclasses.replace(QUIET, tau_ns=40.0), product(), tag="quick")
    slow = sndr_of(vvp, tmp_path, dataclasses.replace(QUIET, tau_ns=300.0), product(), tag="slow")
    assert quick == pytest.approx(expected_sndr(0.0), abs=0.3)
    assert slow < expected_sndr(0.0) - 10


def test_offset_moves_every_code(vvp, tmp_path):
    inputs = np.linspace(-1.0, 1.0, 200)
    shifted = dataclasses.replace(QUIET, offset_v=3 * LSB)
    plain, _ = model.run_model(vvp, tmp_path, model.write_parameters(tmp_path / "a.txt", QUIET, product()), inputs, None, 1, "plain")
    moved, _ = model.run_model(vvp, tmp_path, model.write_parameters(tmp_path / "b.txt", shifted, product()), inputs, None, 1, "moved")
    assert np.all(moved - plain == 3)


EVERY_PART = {"unit_sigma_msb": 0.02, "unit_sigma_lsb": 0.02, "unit_sigma_bridge": 0.02}


def test_mismatch_draws_are_seeded_and_at_their_sigma(vvp, tmp_path):
    # R = 1 + L / Cb with L of 44 units and Cb of 4, every unit 2 %: sigma(R) = 11 x 2 % x sqrt(1/44 + 1/4) = 0.115
    every = dataclasses.replace(QUIET, **EVERY_PART)
    ratios = [nominal(vvp, tmp_path, product(), every, model.capacitor_draw(k))["ratio_p"] for k in range(40)]
    assert nominal(vvp, tmp_path, product(), every, model.capacitor_draw(3))["ratio_p"] == ratios[3]
    assert len(set(ratios)) == 40
    assert float(np.std(ratios)) == pytest.approx(0.115, rel=0.3)

    # 1 % on the bridge alone: sigma(R) = 11 x 1 % = 0.11
    bridge = dataclasses.replace(QUIET, deviation_bridge=0.01)
    ratios = [nominal(vvp, tmp_path, product(), bridge, model.capacitor_draw(k, seed=2000))["ratio_p"] for k in range(40)]
    assert float(np.std(ratios)) == pytest.approx(0.11, rel=0.3)


def test_nominal_draw_without_mismatch(vvp, tmp_path):
    printed = nominal(vvp, tmp_path, product(), dataclasses.replace(QUIET, **EVERY_PART))
    assert printed["ratio_p"] == pytest.approx(12.0, abs=1e-9)
    zero = model.Draw(0, np.zeros(len(model.CAPACITORS)), 1)
    assert nominal(vvp, tmp_path, product(), dataclasses.replace(QUIET, **EVERY_PART), zero)["ratio_p"] == pytest.approx(12.0, abs=1e-9)


def test_model_takes_each_capacitor_from_its_line(vvp, tmp_path):
    # A normal of +1 on the P half's 11-unit LSB-side plate alone, 1 % a unit on that side: 11 + 0.01 sqrt(11)
    # units, and nothing else moves
    normals = np.zeros(len(model.CAPACITORS))
    normals[model.CAPACITORS.index(("p", "bridge", 6))] = 1.0
    printed = nominal(vvp, tmp_path, product(), dataclasses.replace(QUIET, unit_sigma_lsb=0.01), model.Draw(0, normals, 1))
    assert printed["units_p_bridge_6"] == pytest.approx(11 + 0.01 * math.sqrt(11), abs=2e-6)
    moved = [name for name, value in printed.items() if name.startswith("units_") and name != "units_p_bridge_6"
             and value != pytest.approx(round(value), abs=1e-9)]
    assert moved == []
    # R = 1 + L / Cb moves by 0.01 sqrt(11) / 4
    assert printed["ratio_p"] == pytest.approx(12 + 0.01 * math.sqrt(11) / 4, abs=2e-6)
    assert printed["ratio_n"] == pytest.approx(12.0, abs=1e-9)


@pytest.mark.parametrize("damage", ["drop", "swap", "garble", "extra"])
def test_garbled_draw_file_fails(vvp, tmp_path, damage):
    path = model.write_draw(tmp_path / "draw.txt", model.capacitor_draw(0))
    lines = path.read_text().splitlines()
    if damage == "drop":
        del lines[7]
    elif damage == "swap":
        lines[0], lines[1] = lines[1], lines[0]
    elif damage == "garble":
        lines[3] = "p top 3 high"
    else:
        lines.append("p top 12 0.5")
    path.write_text("\n".join(lines) + "\n")
    parameters = model.write_parameters(tmp_path / "parameters.txt", QUIET, product())
    with pytest.raises(RunError, match="failed"):
        model.run_model(vvp, tmp_path, parameters, [0.0], path, 1, "garbled")


# INDEPENDENT DRAWS
# The sndr and linearity benches take DRAWS capacitor draws. Each capacitor's normals over the draws, and the
# draws against each other, must look like independent unit normals: each statistic's spread over the
# capacitors within a factor of two of what independent draws give.

def draw_matrix(count, seed=model.MISMATCH_SEED):
    return np.array([model.capacitor_draw(k, seed).normals for k in range(count)])


def independence(normals):
    """{statistic: (observed spread, expected spread)} of a draws x capacitors matrix of unit normals."""
    draws, capacitors = normals.shape
    lag = [np.corrcoef(normals[:-1, k], normals[1:, k])[0, 1] for k in range(capacitors)]
    between = np.corrcoef(normals)[np.triu_indices(draws, 1)]
    negative = (normals < 0).sum(axis=0)
    return {
        "spread of each capacitor": (float(np.max(np.abs(np.log(normals.std(axis=0, ddof=1))))), math.log(2)),
        "correlation of a capacitor with itself in the next draw": (float(np.sqrt(np.mean(np.square(lag)))), 1 / math.sqrt(draws - 1)),
        "correlation between two draws": (float(np.sqrt(np.mean(np.square(between)))), 1 / math.sqrt(capacitors - 1)),
        "sign balance of each capacitor": (float(np.sqrt(np.mean(np.square(negative - draws / 2)))), math.sqrt(draws) / 2),
    }


def test_the_benches_draws_are_independent():
    found = independence(draw_matrix(model.DRAWS))
    for name, (observed, expected) in found.items():
        print(f"{name}: {observed:.3f} against {expected:.3f}")
        if name == "spread of each capacitor":
            # every capacitor's standard deviation over the draws within a factor of two of one
            assert observed <= expected, name
        else:
            assert expected / 2 <= observed <= 2 * expected, name


def test_draws_differ_and_repeat():
    first = model.capacitor_draw(4)
    assert np.array_equal(first.normals, model.capacitor_draw(4).normals) and first.noise_seed == model.capacitor_draw(4).noise_seed
    assert len({model.capacitor_draw(k).noise_seed for k in range(model.DRAWS)}) == model.DRAWS
    assert len(model.CAPACITORS) == len(set(model.CAPACITORS)) == 2 * (2 * model.PLATES + 1)


@pytest.fixture(scope="module")
def consecutive_seeds(tmp_path_factory):
    """The former model's draws: Icarus's $dist_normal from seeds 1000, 1001 and on, 26 capacitors each."""
    folder = tmp_path_factory.mktemp("seeds")
    run = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "seeds.vvp"), str(ROOT / "tests/cases/consecutive_seeds.sv")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr

    def normals(count):
        run = subprocess.run(["vvp", "-n", str(folder / "seeds.vvp"), "+first=1000", f"+count={count}", "+per_seed=26"],
                             capture_output=True, text=True, check=True)
        return np.array([[float(word) for word in line.split()] for line in run.stdout.splitlines()[:count]])
    return normals


def test_consecutive_seeds_are_not_independent(consecutive_seeds):
    # The first uniform of seeds s and s + 1 differ by 69069 / 2^32, so the first normal of every seed starts
    # from nearly the same v1 = -0.97, and keeps its sign whenever the polar method accepts that first pair:
    # negative with a probability of 0.62, not 0.5. Over 400 seeds that is 5 standard deviations.
    normals = consecutive_seeds(400)
    balance = (normals < 0).sum(axis=0) - 200
    assert balance[0] > 4 * 10
    # independent draws of the same number keep every capacitor within 4 standard deviations
    assert np.max(np.abs((draw_matrix(400) < 0).sum(axis=0) - 200)) < 4 * 10


@pytest.mark.parametrize("damage", ["drop", "rename", "garble", "extra"])
def test_garbled_parameters_fail(vvp, tmp_path, damage):
    path = model.write_parameters(tmp_path / "parameters.txt", QUIET, product())
    lines = path.read_text().splitlines()
    if damage == "drop":
        del lines[20]
    elif damage == "rename":
        lines[1] = lines[1].replace("tau_ns", "tau")
    elif damage == "garble":
        lines[2] = "delay_ns fast"
    else:
        lines.append("spare 1")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match="failed"):
        model.run_model(vvp, tmp_path, path, [0.0], None, 1, "garbled")


def test_missing_parameters_fail(vvp, tmp_path):
    with pytest.raises(RunError, match="failed"):
        model.run_model(vvp, tmp_path, tmp_path / "none.txt", [0.0], None, 1, "missing")


# TWELVE-BIT ARRAYS
# The reference thesis (section 3.5) draws each capacitor with a deviation of 0.01 and finds 11.46 ENOB for a
# conventional 12-bit binary array; for a 12-bit split array of 5 MSB-side and 6 LSB-side stages, with the
# deviation on one part only, 8.91 ENOB for the MSB side, 10.96 for the bridge and 11.88 for the LSB side.
# The weight search gives the whole-unit form of that split: binary weights, a bridge of one unit and no
# dummy. The model is run with two laws: 1 % on each capacitor of the part whatever its size (the literal
# reading, a deviation), and 1 % on each unit, so sigma / sqrt(units) on each capacitor (the product's own
# law). Figures are means over 40 independent draws of a -0.5 dBFS sine, ENOB = (SNDR - 1.76) / 6.02.

TWELVE_BIT_DRAWS = 40
TWELVE_BIT_SAMPLES = 1024
THESIS = {"msb": 8.91, "bridge": 10.96, "lsb": 11.88, "binary": 11.46}
BINARY_UNITS = [1024, 512, 256, 128, 64, 32, 16, 8, 4, 2, 1]


def twelve_bit_build(folder, array):
    weights.write_outputs(array, folder / "menkap_weights.svh", None)
    return model.compile_model(folder, include=folder)


@pytest.fixture(scope="module")
def twelve_bit(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twelve")
    found = weights.search(5, 6, full_scale=2048, dummy=0, msb_margin=0, max_units=200)
    assert len(found) == 1
    array = found[0]
    assert (array.msb, array.lsb, array.bridge, array.dummy) == ([16, 8, 4, 2, 1], [32, 16, 8, 4, 2, 1], 1, 0)
    return folder, twelve_bit_build(folder, array), model.ideal_halves(array)


@pytest.fixture(scope="module")
def binary_twelve_bit(tmp_path_factory):
    # Eleven binary steps on the top plate and a unit that completes 2048, no bridge
    folder = tmp_path_factory.mktemp("binary")
    vvp = twelve_bit_build(folder, weights.Array(BINARY_UNITS, [], 1, dummy=0, full_scale=2048))
    found = {side: model.Half(top_units=BINARY_UNITS + [1], bridge_units=[0] * 12) for side in "pn"}
    return folder, vvp, found


def twelve_bit_enob(folder, vvp, found, figures, tag):
    parameters = model.write_parameters(folder / f"{tag}.txt", figures, found)
    cycles, _, inputs = model.sine(1.2, samples=TWELVE_BIT_SAMPLES, frequency=13e3)
    results = []
    for number in range(TWELVE_BIT_DRAWS):
        draw = model.capacitor_draw(number, seed=3000)
        path = model.write_draw(folder / f"{tag}_draw{number}.txt", draw)
        codes, _ = model.run_model(vvp, folder, parameters, inputs, path, 1, f"{tag}{number}")
        results.append((spectrum.sndr_db(codes, cycles) - 1.76) / 6.02)
    return float(np.mean(results))


def split_enob(twelve_bit, law, extra=None):
    """{part: mean ENOB} with 1 % on one part of the split, by the law named, and of an extra (folder, vvp,
    found, figures, tag) run beside them."""
    folder, vvp, found = twelve_bit
    name = "unit_sigma" if law == "per unit" else "deviation"
    jobs = {part: (folder, vvp, found, dataclasses.replace(QUIET, **{f"{name}_{part}": 0.01}), f"{law[:3]}{part}")
            for part in ("msb", "bridge", "lsb")}
    if extra:
        jobs["extra"] = extra
    with ThreadPoolExecutor(len(jobs)) as pool:
        return dict(zip(jobs, pool.map(lambda job: twelve_bit_enob(*job), jobs.values())))


def print_beside_thesis(what, enob):
    for part, value in enob.items():
        print(f"12-bit {what}, {part}: {value:.2f} ENOB, thesis {THESIS[part]:.2f}")


def test_twelve_bit_ideal_arrays(twelve_bit, binary_twelve_bit):
    cycles, _, inputs = model.sine(1.2, samples=TWELVE_BIT_SAMPLES, frequency=13e3)
    for (folder, vvp, found), ratio in ((twelve_bit, 64.0), (binary_twelve_bit, 0.0)):
        parameters = model.write_parameters(folder / "ideal.txt", QUIET, found)
        codes, printed = model.run_model(vvp, folder, parameters, inputs, None, 1, "ideal")
        assert printed["ratio_p"] == pytest.approx(ratio, abs=1e-6)
        assert (spectrum.sndr_db(codes, cycles) - 1.76) / 6.02 == pytest.approx(11.92, abs=0.08)


def test_twelve_bit_split_literal_law(twelve_bit):
    # 1 % on each capacitor of one part: the thesis's order. Its figures sit 0.1 to 0.6 ENOB from the model's
    # (design review, third round, finding 27), so their bound is loose; the per-side known answers below are tight.
    enob = split_enob(twelve_bit, "literal")
    print_beside_thesis("5/6 split, 1 % on each capacitor of one part", enob)
    assert enob["msb"] < enob["bridge"] < enob["lsb"]
    for part, value in enob.items():
        assert value == pytest.approx(THESIS[part], abs=0.7), part


def test_twelve_bit_per_unit_law(twelve_bit, binary_twelve_bit):
    # 1 % on each unit. The binary array is the known answer, within 0.3 ENOB of the thesis's 11.46; the
    # split's figures are bounded within 0.3 ENOB of those of independent draws in the design review's third
    # round (9.55, 11.59 and 11.93), with the thesis's beside them.
    folder, vvp, found = binary_twelve_bit
    enob = split_enob(twelve_bit, "per unit", (folder, vvp, found, dataclasses.replace(QUIET, unit_sigma_msb=0.01), "binary"))
    binary = enob.pop("extra")
    print_beside_thesis("binary, 1 % on each unit", {"binary": binary})
    print_beside_thesis("5/6 split, 1 % on each unit of one part", enob)
    assert binary == pytest.approx(THESIS["binary"], abs=0.3)
    assert enob["msb"] < enob["bridge"] < enob["lsb"]
    for part, value in zip(("msb", "bridge", "lsb"), (9.55, 11.59, 11.93)):
        assert enob[part] == pytest.approx(value, abs=0.3), part


# PER-SIDE KNOWN ANSWERS
# With a unit sigma on one part only, each capacitor of that part spreads by the unit sigma times the square
# root of its units over the draws, and the capacitors of the other parts stay at their units: no noise blurs
# this. The model prints the MIM capacitance that its network holds for each capacitor.

SIDE_DRAWS = 200


@pytest.mark.parametrize("part", ["msb", "lsb", "bridge"])
def test_one_side_mismatch_spreads_that_side_only(vvp, tmp_path, part):
    figures = dataclasses.replace(QUIET, **{f"unit_sigma_{part}": 0.01})
    parameters = model.write_parameters(tmp_path / "parameters.txt", figures, product())

    def one(number):
        path = model.write_draw(tmp_path / f"draw{number}.txt", model.capacitor_draw(number, seed=4000))
        return model.run_model(vvp, tmp_path, parameters, [0.0], path, 1, f"side{number}")[1]
    with ThreadPoolExecutor(3) as pool:
        printed = list(pool.map(one, range(SIDE_DRAWS)))
    found = product()["p"]
    names = {"msb": [(f"units_{side}_top_{k}", n) for side in "pn" for k, n in enumerate(found.top_units) if n],
             "lsb": [(f"units_{side}_bridge_{k}", n) for side in "pn" for k, n in enumerate(found.bridge_units) if n],
             "bridge": [(f"units_{side}_coupling", found.bridge_cap) for side in "pn"]}
    for side, capacitors in names.items():
        for name, units in capacitors:
            values = np.array([run[name] for run in printed])
            if side == part:
                assert float(np.std(values, ddof=1)) == pytest.approx(0.01 * math.sqrt(units), rel=0.15), name
                assert float(np.mean(values)) == pytest.approx(units, abs=4 * 0.01 * math.sqrt(units / SIDE_DRAWS)), name
            else:
                assert np.all(values == units), name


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
    _, size = model.elements(half("p", size=6), TOP)
    assert round(mim(*size)[0] * 1e18) == 75645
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
