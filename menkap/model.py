"""The real-number model of the converter, fed from the circuit: SNDR, DNL and agreement with the transistors."""

import argparse
import ast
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
KIT = "combined/continuous"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RATE = 200e3
SAMPLES = 4096
DRAWS = 20


# KIT CAPACITOR

CAP_CORNERS = {"typ": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}  # combined, standard file names
MIM_SOURCES = {"combined": "combined set", "standard": "standard ngspice library"}
RES_CORNERS = {"typ": "typical", "high": "high", "low": "low"}
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
BINARY = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
          ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
UNARY = {ast.USub: lambda a: -a, ast.UAdd: lambda a: a}


def kit_file(path):
    try:
        return Path(path).read_text()
    except OSError:
        raise RunError(f"the kit file {path} can't be read") from None


def spice_lines(text):
    """Statements of a SPICE file: comments dropped, continuations joined."""
    kept = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].rstrip()
        if line.strip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and kept:
            kept[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            kept.append(line.strip())
    return kept


def assignments(text):
    marks = list(ASSIGNMENT.finditer(text))
    return {mark[1].lower(): text[mark.end():following.start() if following else None].strip()
            for mark, following in zip(marks, marks[1:] + [None])}


def parameters_of(lines):
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            found.update(assignments(line[len(".param"):]))
    return found


def included(path, lines):
    return [Path(path).parent / re.sub(r"^\.include\s+", "", line, flags=re.IGNORECASE).strip("'\" ")
            for line in lines if line.lower().startswith(".include")]


def kit_statements(path, seen=()):
    """Statements of a kit file with the files that it includes spliced in."""
    path = Path(path)
    if path.resolve() in seen:
        raise RunError(f"the kit file {path} includes itself")
    found = []
    for line in spice_lines(kit_file(path)):
        if line.lower().startswith(".include"):
            found += kit_statements(included(path, [line])[0], (*seen, path.resolve()))
        else:
            found.append(line)
    return found


def library_section(path, loads):
    """(.param expressions, included files) of the first section of a kit library that includes a file named loads."""
    text = "\n".join(spice_lines(kit_file(path)))
    for body in re.findall(r"(?ims)^\.lib\s+\S+\s*$(.*?)^\.endl", text):
        lines = body.strip().splitlines()
        files = included(path, lines)
        if any(file.name == loads for file in files):
            return parameters_of(lines), files
    raise RunError(f"no section of {path} loads {loads}")


def kit_subcircuit(path, name):
    """(parameter expressions with their defaults, capacitance expression) of a kit capacitor subcircuit."""
    text = "\n".join(kit_statements(path))
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text)
    if not found:
        raise RunError(f"no subcircuit {name} in {path}")
    expressions = assignments(found[1])
    capacitance = []
    for line in found[2].strip().splitlines():
        if line.lower().startswith(".param"):
            expressions.update(assignments(line[len(".param"):]))
        elif line.lower().startswith("c"):
            element = re.match(r"(?i)\S+\s+\S+\s+\S+\s+(?:c\s*=\s*)?('[^']*'|\{[^}]*\}|[^\s=]+)", line)
            capacitance.append(element[1] if element else line)
    if len(capacitance) != 1:
        raise RunError(f"{name} in {path} has {len(capacitance)} capacitors, not one")
    return expressions, capacitance[0]


class Parameters:
    """SPICE parameter expressions, evaluated by name on demand.

    draw stands for the unit normal of every GAUSS and AGAUSS, so an expression is linear in it.
    """

    def __init__(self, expressions, draw=0.0):
        self.expressions = {name.lower(): str(text) for name, text in expressions.items()}
        self.draw = draw
        self.known = {}
        self.pending = set()
        self.functions = {"sqrt": math.sqrt, "exp": math.exp, "abs": abs,
                          "agauss": lambda nominal, spread, sigmas: nominal + spread / sigmas * self.draw,
                          "gauss": lambda nominal, spread, sigmas: nominal * (1 + spread / sigmas * self.draw)}

    def __getitem__(self, name):
        name = name.lower()
        if name in self.known:
            return self.known[name]
        if name not in self.expressions:
            raise RunError(f"the kit's parameter {name} is not defined")
        if name in self.pending:
            raise RunError(f"the kit's parameter {name} depends on itself")
        self.pending.add(name)
        self.known[name] = self.evaluate(self.expressions[name])
        self.pending.discard(name)
        return self.known[name]

    def evaluate(self, text):
        python = re.sub(r"[{}]", lambda bracket: "(" if bracket[0] == "{" else ")", re.sub(r"['\"]", " ", text))
        python = SPICE_NUMBER.sub(lambda number: repr(float(number[1] + (number[2] or "")) * SCALE.get((number[3] or "").lower(), 1.0)), python)
        try:
            tree = ast.parse(python.strip(), mode="eval")
            return float(self.node(tree.body, text))
        except (SyntaxError, TypeError, ValueError, ArithmeticError):
            raise RunError(f"can't evaluate the kit's expression {text.strip()}") from None

    def node(self, node, text):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.Name):
            return self[node.id]
        if isinstance(node, ast.UnaryOp) and type(node.op) in UNARY:
            return UNARY[type(node.op)](self.node(node.operand, text))
        if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
            return BINARY[type(node.op)](self.node(node.left, text), self.node(node.right, text))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords
                and node.func.id.lower() in self.functions):
            return self.functions[node.func.id.lower()](*(self.node(argument, text) for argument in node.args))
        raise RunError(f"can't evaluate {ast.unparse(node)} in the kit's expression {text.strip()}")


def larger_sigma(figures):
    """(name, sigma) of the larger of the kit's mismatch figures."""
    if not figures or not all(isinstance(sigma, float) and math.isfinite(sigma) and sigma > 0 for sigma in figures.values()):
        raise RunError(f"the kit's mismatch figures are unusable: {figures}")
    return max(figures.items(), key=lambda item: item[1])


class KitMim:
    """The kit's MIM unit at one capacitor corner, from both of the kit's model sets.

    Its capacitance is the combined set's, which signoff loads. Its mismatch is the larger of the two sets'
    figures, each from its own expression at the unit's own size.
    """

    def __init__(self, cap_corner, res_corner="typ"):
        if cap_corner not in CAP_CORNERS or res_corner not in RES_CORNERS:
            raise RunError(f"unknown capacitor or resistor corner {cap_corner!r}, {res_corner!r}")
        if "PDK_ROOT" not in os.environ:
            raise RunError("PDK_ROOT is not set")
        root = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech"
        combined_name, standard_name = CAP_CORNERS[cap_corner]
        self.cap_corner = cap_corner
        self.parameter_file = f"parameters_cap_{combined_name}.spice"

        # combined set
        expressions, files = library_section(root / KIT / "sky130.lib.spice", self.parameter_file)
        for file in files:
            if file.name == self.parameter_file or file.name == "models_global.spice":
                expressions.update(parameters_of(kit_statements(file)))
        self.combined = (expressions, kit_subcircuit(root / KIT / "models_capacitors.spice", UNIT_MODEL))

        # standard ngspice library
        standard = root / "ngspice"
        expressions, files = library_section(standard / "sky130.lib.spice", f"res_{RES_CORNERS[res_corner]}__cap_{standard_name}.spice")
        for file in files:
            if file.parent.name == "r+c":
                expressions.update(parameters_of(kit_statements(file)))
        self.standard = (expressions, kit_subcircuit(standard / "capacitors/sky130_fd_pr__model__cap_mim.model.spice", UNIT_MODEL))
        self.units = {}

    @staticmethod
    def capacitance(model, width, length, draw):
        expressions, (local, value_expression) = model
        scope = {**expressions, **local, "w": repr(width), "l": repr(length), "mc_mm_switch": "1"}
        return Parameters({**scope, "unit_capacitance": value_expression}, draw)["unit_capacitance"]

    def figures(self, width, length):
        """{farads, sigma, source, combined, standard, standard_farads} of one unit of width x length um."""
        if (width, length) not in self.units:
            farads = self.capacitance(self.combined, width, length, 0.0)
            standard_farads = self.capacitance(self.standard, width, length, 0.0)
            sigmas = {"combined": self.capacitance(self.combined, width, length, 1.0) / farads - 1,
                      "standard": self.capacitance(self.standard, width, length, 1.0) / standard_farads - 1}
            source, sigma = larger_sigma(sigmas)
            if not 0 < farads < 1e-9:
                raise RunError(f"the kit gives {farads} F for a {width} x {length} um MIM unit")
            self.units[width, length] = {"farads": farads, "sigma": sigma, "source": source,
                                         "standard_farads": standard_farads, **sigmas}
        return self.units[width, length]

    def __call__(self, width, length):
        found = self.figures(width, length)
        return found["farads"], found["sigma"]


def kit_mim(cap_corner, res_corner="typ"):
    return KitMim(cap_corner, res_corner)


def check_header(header, mim):
    """The simulation header must load the capacitor parameters that the model evaluated."""
    loaded = {Path(file).name for file in included(header, spice_lines(kit_file(header)))}
    if mim.parameter_file not in loaded:
        found = sorted(name for name in loaded if name.startswith("parameters_cap_")) or "none"
        raise RunError(f"the header loads capacitor parameters {found}, the model evaluated {mim.parameter_file}")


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

    mim(width, length) gives a unit's farads and relative mismatch sigma. With rng, each MIM unit takes its own draw.
    """
    found = []
    for words in subcircuit(netlist_text, "cdac"):
        name = words[0].lower()
        if name.startswith("x") and len(words) > 3 and words[3].lower() == UNIT_MODEL:
            size = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            try:
                width, length = float(size["w"]), float(size["l"])
                copies = float(size.get("mf", 1)) * float(size.get("m", 1))
            except (KeyError, ValueError):
                raise RunError(f"can't read the size of the MIM unit {' '.join(words)}") from None

            # Copies under one instance would share a single draw.
            if copies != 1:
                raise RunError(f"a MIM instance must be one unit, not mf or m copies: {' '.join(words)}")
            farads, spread = mim(width, length)
            farads *= 1 + (rng.standard_normal() * spread if rng else 0.0)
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


def with_loads(network, loads):
    """The network with each load added as a capacitor from its node to VSS."""
    nodes = {node for a, b, _ in network for node in (a, b)}
    missing = sorted(set(loads) - nodes)
    if missing:
        raise RunError(f"the array has no node {', '.join(missing)} to load")
    return network + [(node, "VSS", farads) for node, farads in loads.items()]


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


# LOADS OF THE NEXT STAGE FROM THEIR OWN BENCH

def dac_loads(folder, header, netlist):
    """{node: farads} that the reset switches and the comparator's input pair put on the top plates and bridge nodes."""
    deck = Path(folder) / "dac_loads.sp"
    bench = (ROOT / "benches/dac_loads.sp").read_text().split("\n", 1)[1]
    deck.write_text(f"DAC node loads for the model\n.include {header}\n.include {netlist}\n{bench}")
    run_ngspice(deck)
    log = (deck.parent / "ngspice.log").read_text()
    loads = {}
    for kind in ("top", "bridge"):
        for side in ("p", "n"):
            figure = f"{kind}_load_ff_{side}"
            found = re.findall(rf"(?m)^{figure} = ({NUMBER})\s*$", log)
            if len(found) != 1:
                raise RunError(f"benches/dac_loads.sp printed {len(found)} values of {figure}")
            farads = float(found[0]) * 1e-15
            if not 0 < farads < 1e-12:
                raise RunError(f"benches/dac_loads.sp gives {found[0]} fF on {kind}_{side}")
            loads[f"{kind}_{side}"] = farads
    return loads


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
        corner, cap_corner, res_corner = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_CAP"], os.environ["SIGNOFF_RES"]
        vref = float(os.environ["SIGNOFF_VREF"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; run this as a signoff command bench", file=sys.stderr)
        return 2
    try:
        import json
        array = json.loads((ROOT / "menkap/weights.json").read_text())
        mim = kit_mim(cap_corner, res_corner)
        check_header(header, mim)
        netlist_text, top_text = Path(netlist).read_text(), (ROOT / "spice/menkap.spice").read_text()
        bare = capacitors(netlist_text, top_text, mim)
        print(f"corner {corner}: SIGNOFF_CAP={cap_corner}, SIGNOFF_RES={res_corner}, header loads {mim.parameter_file}")
        for (width, length), unit in sorted(mim.units.items()):
            other = "standard" if unit["source"] == "combined" else "combined"
            print(f"MIM unit {width:g} x {length:g} um at cap {cap_corner}: {unit['farads'] * 1e15:.2f} fF, "
                  f"mismatch sigma {unit['sigma'] * 100:.3f} % from the {MIM_SOURCES[unit['source']]} (drawn), "
                  f"{unit[other] * 100:.3f} % from the {MIM_SOURCES[other]} (informative)")
        print(f"weight ratio R = {ratio_from_shares(plate_shares(bare, 'p'), array):.4f} (P half), "
              f"{ratio_from_shares(plate_shares(bare, 'n'), array):.4f} (N half) without the next stage's loads")

        # next stage's loads
        loads = dac_loads(folder, header, netlist)
        for node, farads in loads.items():
            print(f"{node}: {farads * 1e15:.2f} fF to VSS added, the next stage's load from benches/dac_loads.sp at {corner}")
        nominal = with_loads(bare, loads)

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
                network = with_loads(capacitors(netlist_text, top_text, mim, rng), loads)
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
            network = with_loads(capacitors(netlist_text, top_text, mim, rng), loads)
            inputs = np.linspace(-1.02 * vref, 1.02 * vref, 1044 * 16)
            found = run_model(vvp, folder, plate_shares(network, "p"), plate_shares(network, "n"), inputs, vref, noise_v, 7, "ramp")
            steps = spectrum.dnl(found)
            print(f"dnl_lsb = {float(np.max(np.abs(steps))):.4g}")
        else:
            # The convert deck's own duty and time step
            settings = [line for line in (ROOT / "benches/convert.sp").read_text().split("\n") if line.startswith(".param")]
            deck = write_deck(folder, "agree", header, netlist, ROOT / "build/rtl/sar_logic.vvp", "ramp.spice", settings)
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
