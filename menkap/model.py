"""The real-number model of the converter, fed from the circuit: SNDR, DNL and agreement with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import codes as code_tools
from . import spectrum
from . import weights
from .power import NUMBER, RunError, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130A/libs.tech/combined/continuous"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RATE = 200e3
SAMPLES = 4096
DRAWS = 20


# KIT CAPACITOR

def kit_mim(cap_corner):
    """(farads per um^2, width bias in um, mismatch coefficient) of the MIM capacitor at a capacitor corner."""
    root = Path(os.environ["PDK_ROOT"]) / KIT
    corner = {"typ": "nom", "high": "high", "low": "low"}[cap_corner]
    parameters = (root / f"parameters_cap_{corner}.spice").read_text()
    area = re.search(rf"sw_cap_mim_ca\s*=\s*\{{({NUMBER})", parameters)
    bias = re.search(rf"sw_cap_mim_dw\s*=\s*\{{({NUMBER})", parameters)
    mismatch = re.search(rf"sw_mm_cmim\s*=\s*({NUMBER})", (root / "models_global.spice").read_text())
    if not (area and bias and mismatch):
        raise RunError("the kit's MIM parameters were not found")
    return float(area[1]) * 1e12, float(bias[1]) * 1e6, float(mismatch[1])


# CAPACITANCE NETWORK

def subcircuit(text, name):
    """The element lines of one subcircuit, continuations joined; xschem's commented top cell counts too."""
    text = re.sub(r"\n\*?\+", " ", text)
    found = re.search(rf"(?ims)^\*{{0,2}}\.subckt\s+{name}\s.*?$(.*?)^\*{{0,2}}\.ends", text)
    if not found:
        raise RunError(f"no subcircuit {name} in the netlist")
    return [line.split() for line in found[1].split("\n") if line.strip() and not line.startswith("*")]


def value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(rf"({NUMBER})([fpnum]?)\w*", word.lower())
    if not found:
        raise RunError(f"can't read the capacitance {word}")
    return float(found[1]) * scale.get(found[2], 1.0)


def capacitors(netlist_text, top_text, mim, rng=None):
    """[(node, node, farads)] of the DAC array and the estimated wiring on its nodes at the top level.

    With rng, each MIM unit takes its own mismatch draw at the kit's sigma.
    """
    area_density, bias, coefficient = mim
    found = []
    for words in subcircuit(netlist_text, "cdac"):
        name = words[0].lower()
        if name.startswith("x") and len(words) > 3 and words[3].lower() == UNIT_MODEL:
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            width, length = float(size["w"]) + bias, float(size["l"]) + bias
            spread = coefficient / math.sqrt(width * length)
            farads = area_density * width * length * 1e-12 * (1 + (rng.standard_normal() * spread if rng else 0.0))
            found.append((words[1], words[2], farads))
        elif name.startswith("c") and len(words) > 3:
            found.append((words[1], words[2], value(words[3])))
        elif not name.startswith("x") or len(words) < 3:
            raise RunError(f"the cdac netlist has an element that is not a capacitor: {' '.join(words)}")
    dac_nodes = {node for a, b, _ in found for node in (a, b)}
    for words in subcircuit(top_text, "menkap"):
        if words[0].lower().startswith("c") and len(words) > 3 and (words[1] in dac_nodes or words[2] in dac_nodes):
            found.append((words[1], words[2], value(words[3])))
    return found


def plate_shares(network, side):
    """Top-plate volts for one volt on each bottom plate of one half (12 plates, dummy last)."""
    top, bridge = f"top_{side}", f"bridge_{side}"
    plates = [f"bp_{side}[{index}]" for index in range(12)]
    to_top, to_bridge = np.zeros(12), np.zeros(12)
    ground = {top: 0.0, bridge: 0.0}
    coupling = 0.0
    for a, b, farads in network:
        for here, there in ((a, b), (b, a)):
            if here in plates and there == top:
                to_top[plates.index(here)] += farads
            elif here in plates and there == bridge:
                to_bridge[plates.index(here)] += farads
            elif here in ground and there not in ground and there not in plates:
                ground[here] += farads
        if {a, b} == {top, bridge}:
            coupling += farads
    if not np.all(to_top + to_bridge > 0):
        raise RunError(f"a bottom plate of the {side} half has no capacitor")
    return weights.top_shares(to_top, to_bridge, coupling, ground[top], ground[bridge])


def ratio_from_shares(shares, array):
    """Weight ratio of an MSB-side unit to an LSB-side unit, from the shares of the first plate of each side."""
    msb, lsb = array["msb_units"], array["lsb_units"]
    return (shares[0] / msb[0]) / (shares[len(msb)] / lsb[0])


# COMPARATOR NOISE FROM ITS OWN BENCH

def comparator_noise(folder, header, netlist):
    deck = Path(folder) / "comp_noise.sp"
    bench = (ROOT / "benches/comp_noise.sp").read_text().split("\n", 1)[1]
    deck.write_text(f"Comparator noise for the model\n.include {header}\n.include {netlist}\n{bench}")
    return run_ngspice(deck, "noise_uv") * 1e-6


# MODEL RUNS

def compile_model(folder):
    target = Path(folder) / "model.vvp"
    sources = [ROOT / "rtl/sar_logic.sv", ROOT / "model/menkap_model.sv", ROOT / "model/menkap_run.sv"]
    run = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "menkap_run", "-o", str(target), *map(str, sources)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RunError("iverilog: " + run.stderr[-400:])
    return target


def run_model(vvp, folder, shares_p, shares_n, inputs, vref, noise_v, seed, tag):
    folder = Path(folder)
    given, taken = folder / f"model_{tag}.in", folder / f"model_{tag}.out"
    lines = [" ".join(f"{x:.9e}" for x in shares_p), " ".join(f"{x:.9e}" for x in shares_n),
             f"{vref:.6f} 0 {noise_v:.6e} 0 {seed}", str(len(inputs)), *(f"{x:.9e}" for x in inputs)]
    given.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+in={given}", f"+out={taken}"], capture_output=True, text=True, timeout=1200)
    if run.returncode != 0 or not taken.exists():
        raise RunError(f"the model run {tag} failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    found = [int(word) for word in taken.read_text().split()]
    if len(found) != len(inputs):
        raise RunError(f"the model run {tag} gave {len(found)} codes for {len(inputs)} inputs")
    return np.array(found)


def sine(vref, amplitude_dbfs=-0.5, frequency=1e3):
    cycles, actual = spectrum.coherent_bin(SAMPLES, RATE, frequency)
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    return cycles, actual, amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES + 0.1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sndr", "linearity", "agree"])
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner, cap_corner = os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_CAP", "typ")
        vref = float(os.environ["SIGNOFF_VREF"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        import json
        array = json.loads((ROOT / "menkap/weights.json").read_text())
        mim = kit_mim(cap_corner)
        netlist_text, top_text = Path(netlist).read_text(), (ROOT / "spice/menkap.spice").read_text()
        nominal = capacitors(netlist_text, top_text, mim)
        ideal_p, ideal_n = plate_shares(nominal, "p"), plate_shares(nominal, "n")
        print(f"weight ratio R = {ratio_from_shares(ideal_p, array):.4f} (P half), {ratio_from_shares(ideal_n, array):.4f} (N half)")
        print(f"top-plate attenuation = {ideal_p.sum():.4f}")
        noise_v = comparator_noise(folder, header, netlist)
        print(f"comparator noise = {noise_v * 1e6:.1f} uV rms, from benches/comp_noise.sp at {corner} (a .noise estimate)")
        vvp = compile_model(folder)

        if args.kind == "sndr":
            cycles, frequency, inputs = sine(vref, frequency=float(os.environ.get("MENKAP_FIN", "1000")))
            results = []
            for draw in range(DRAWS):
                rng = np.random.default_rng(1000 + draw)
                network = capacitors(netlist_text, top_text, mim, rng)
                found = run_model(vvp, folder, plate_shares(network, "p"), plate_shares(network, "n"), inputs, vref, noise_v, 7 + draw, f"draw{draw}")
                results.append(spectrum.sndr_db(found, cycles))
                print(f"draw {draw:2d}: SNDR {results[-1]:.2f} dB")
            ordered = sorted(results)
            print(f"input {frequency:.1f} Hz at -0.5 dBFS, {SAMPLES} samples at {RATE / 1e3:.0f} kS/s")
            print(f"sndr_min_db = {ordered[0]:.4g}")
            print(f"sndr_median_db = {float(np.median(ordered)):.4g}")
            print(f"sndr_db = {ordered[1]:.4g}")
        elif args.kind == "linearity":
            rng = np.random.default_rng(1000)
            network = capacitors(netlist_text, top_text, mim, rng)
            inputs = np.linspace(-1.02 * vref, 1.02 * vref, 1044 * 16)
            found = run_model(vvp, folder, plate_shares(network, "p"), plate_shares(network, "n"), inputs, vref, noise_v, 7, "ramp")
            steps = spectrum.dnl(found)
            print(f"dnl_lsb = {float(np.max(np.abs(steps))):.4g}")
        else:
            deck = write_deck(folder, "agree", header, netlist, ROOT / "build/rtl/sar_logic.vvp", "ramp.spice", [".param duty=0.5"])
            run_ngspice(deck)
            transistor = code_tools.conversions(code_tools.read_wrdata(folder / "codes.txt"), float(os.environ["SIGNOFF_VDD"]), vref)[1:9]
            if len(transistor) != 8:
                raise RunError(f"the transistor run gave {len(transistor)} codes after the first, not 8")
            inputs = np.array([differential for _, _, differential, _ in transistor])
            found = run_model(vvp, folder, ideal_p, ideal_n, inputs, vref, noise_v, 7, "agree")
            difference = np.array([code for *_, code in transistor]) - found
            difference = difference - difference.mean()
            for (_, _, differential, code), model_code in zip(transistor, found):
                print(f"input {differential:+.5f} V: transistors {code}, model {model_code}")
            print(f"agree_lsb = {float(np.max(np.abs(difference))):.4g}")
    except (RunError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
