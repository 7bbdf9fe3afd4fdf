"""The real-number model of the converter, fed from block runs at the corner: SNDR, DNL and agreement with the transistors."""

import argparse
import ast
import copy
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import codes as code_tools
from . import spectrum
from .power import NUMBER, RunError, printed_figures, run_bench, run_ngspice, write_deck

ROOT = Path(__file__).resolve().parents[1]
KIT = "combined/continuous"
UNIT_MODEL = "sky130_fd_pr__cap_mim_m3_1"
RATE = 200e3
SAMPLES = 4096
DRAWS = 20
MISMATCH_SEED = 1000  # fixed: the draws of every run are the same
WORKERS = 2  # model runs at once in one bench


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

PLATES = 12  # eleven steps and the dummy, bus index order


@dataclass
class Half:
    """One half of the array as the model reads it: MIM units by plate, and the rest in farads."""
    top_units: list = field(default_factory=lambda: [0] * PLATES)
    bridge_units: list = field(default_factory=lambda: [0] * PLATES)
    stray_top: list = field(default_factory=lambda: [0.0] * PLATES)
    stray_bridge: list = field(default_factory=lambda: [0.0] * PLATES)
    bridge_cap: int = 0
    bridge_stray: float = 0.0
    top_ground: float = 0.0
    bridge_ground: float = 0.0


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


def elements(netlist_text, top_text=None):
    """[(node, node, farads or None for a MIM unit)] of the array and the top cell's wiring on its nodes (without
    top_text, the array alone), with the size (width, length) of the array's MIM unit. The reset switches of the
    cell load its nodes through benches/dac_loads.sp."""
    found, sizes = [], set()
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

            # The grounded ring and shields short their own plates
            if words[1] == words[2]:
                continue
            sizes.add((width, length))
            found.append((words[1], words[2], None))
        elif name.startswith("c") and len(words) > 3:
            found.append((words[1], words[2], value(words[3])))
        elif name.startswith("x") and len(words) > 5 and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", words[5].lower()):
            continue
        else:
            raise RunError(f"the cdac netlist has an element that is neither a capacitor nor a kit transistor: {' '.join(words)}")
    if len(sizes) != 1:
        raise RunError(f"the array's MIM units come in {len(sizes)} sizes, the model takes one")
    dac_nodes = {node for a, b, _ in found for node in (a, b)}
    for words in subcircuit(top_text, "menkap") if top_text is not None else []:
        if words[0].lower().startswith("c") and len(words) > 3 and (words[1] in dac_nodes or words[2] in dac_nodes):
            found.append((words[1], words[2], value(words[3])))
    return found, sizes.pop()


def halves(found, unit_farads):
    """{side: Half} of the elements. A MIM unit off the plates and the bridge (a filler) loads its node."""
    result = {}
    for side in ("p", "n"):
        top, bridge = f"top_{side}", f"bridge_{side}"
        plates = [f"bp_{side}[{index}]" for index in range(PLATES)]
        half = Half()
        for a, b, farads in found:
            nodes = {a, b}
            plate = next((plates.index(node) for node in nodes if node in plates), None)
            other = (nodes - {plates[plate]}).pop() if plate is not None and len(nodes) == 2 else None
            if plate is not None and other == top:
                if farads is None:
                    half.top_units[plate] += 1
                else:
                    half.stray_top[plate] += farads
            elif plate is not None and other == bridge:
                if farads is None:
                    half.bridge_units[plate] += 1
                else:
                    half.stray_bridge[plate] += farads
            elif plate is not None:
                continue
            elif nodes == {top, bridge}:
                if farads is None:
                    half.bridge_cap += 1
                else:
                    half.bridge_stray += farads
            elif top in nodes and len(nodes) == 2:
                half.top_ground += unit_farads if farads is None else farads
            elif bridge in nodes and len(nodes) == 2:
                half.bridge_ground += unit_farads if farads is None else farads
        if not all(t + b > 0 for t, b in zip(half.top_units, half.bridge_units)):
            raise RunError(f"a bottom plate of the {side} half has no MIM unit")
        if half.bridge_cap == 0:
            raise RunError(f"the {side} half has no bridge capacitor")
        result[side] = half
    return result


def ideal_halves(array):
    """{side: Half} of an array of the weight search, with no parasitics."""
    half = Half(top_units=[], bridge_units=[])
    for side, _, units, _ in array.steps():
        half.top_units.append(units if side == "msb" else 0)
        half.bridge_units.append(units if side == "lsb" else 0)
    half.top_units.append(0)
    half.bridge_units.append(array.dummy)
    half.stray_top = [0.0] * len(half.top_units)
    half.stray_bridge = [0.0] * len(half.top_units)
    half.bridge_cap = array.bridge
    return {"p": half, "n": copy.deepcopy(half)}


def with_loads(found, loads):
    """The halves with each load added to its node's capacitance to the nodes held still."""
    result = copy.deepcopy(found)
    for node, farads in loads.items():
        kind, _, side = node.partition("_")
        if side not in result or kind not in ("top", "bridge"):
            raise RunError(f"the array has no node {node} to load")
        if kind == "top":
            result[side].top_ground += farads
        else:
            result[side].bridge_ground += farads
    return result


# BLOCK RUNS AT THE CORNER

def block_figures(folder, bench, header, netlist, names):
    """{name: value} that one block bench prints, run on the corner's header and netlist."""
    deck = Path(folder) / f"{bench}.sp"
    body = (ROOT / f"benches/{bench}.sp").read_text().split("\n", 1)[1]
    deck.write_text(f"Block run of {bench} for the model\n.include {header}\n.include {netlist}\n{body}")
    run_ngspice(deck)
    log = (deck.parent / "ngspice.log").read_text()
    (deck.parent / f"{bench}.log").write_text(log)
    return printed_figures(log, names, f"benches/{bench}.sp")


def node_farads(half):
    """(top plate, bridge node) capacitance of one half of the network, every other node held."""
    top = half.top_ground + half.bridge_stray + sum(half.stray_top)
    bridge = half.bridge_ground + half.bridge_stray + sum(half.stray_bridge)
    return top, bridge


def dac_loads(folder, header, netlist, unit_farads, width, length):
    """{node: farads} that the reset switches and the comparator's input pair put on the top plates and bridge
    nodes: each node's capacitance in benches/dac_loads.sp less that of the array's own network."""
    names = [f"{kind}_node_ff_{side}" for kind in ("top", "bridge") for side in ("p", "n")]
    found, size = elements(Path(netlist).read_text())
    if size != (width, length):
        raise RunError(f"the array's unit reads {size} alone, {(width, length)} with the top cell")
    array = halves(found, unit_farads)
    loads = {}
    for name, femtofarads in block_figures(folder, "dac_loads", header, netlist, names).items():
        kind, _, _, side = name.split("_")
        half = array[side]
        units = sum(half.top_units) if kind == "top" else sum(half.bridge_units)
        own = node_farads(half)[0 if kind == "top" else 1] + (units + half.bridge_cap) * unit_farads
        load = femtofarads * 1e-15 - own
        if not 0 < load < 1e-12:
            raise RunError(f"benches/dac_loads.sp gives {femtofarads:.2f} fF on {kind}_{side}, "
                           f"and the array's own network {own * 1e15:.2f} fF")
        loads[f"{kind}_{side}"] = load
    return loads


@dataclass
class Figures:
    """The model's figures besides the array, each with the run that gave it."""
    vref: float
    temperature: float
    tau_ns: float = 0.0
    delay_ns: float = 0.0
    offset_v: float = 0.0
    noise_v: float = 0.0
    sampled_noise: bool = True
    unit_farads: float = 1e-15
    unit_sigma_msb: float = 0.0
    unit_sigma_lsb: float = 0.0
    unit_sigma_bridge: float = 0.0
    deviation_msb: float = 0.0
    deviation_lsb: float = 0.0
    deviation_bridge: float = 0.0


def corner_figures(folder, header, netlist, corner, vref, temperature, mim, width, length):
    """Figures and their sources from the corner's block runs, and the loads of the next stage."""
    unit = mim.figures(width, length)
    settle = block_figures(folder, "dac_settle", header, netlist, ["dac_tau_ns", "dac_delay_ns"])
    noise = block_figures(folder, "comp_noise", header, netlist, ["noise_uv"])
    offset = block_figures(folder, "comp_offset", header, netlist, ["offset_mv"])
    loads = dac_loads(folder, header, netlist, unit["farads"], width, length)
    # The bench times the step's 10 % and 1 % points; the exponential through them starts tau ln 10
    # before the first, which can be ahead of the logic edge, because the step first slews.
    start = settle["dac_delay_ns"] - settle["dac_tau_ns"] * math.log(10)
    figures = Figures(vref=vref, temperature=temperature, tau_ns=settle["dac_tau_ns"], delay_ns=start,
                      offset_v=offset["offset_mv"] * 1e-3, noise_v=noise["noise_uv"] * 1e-6,
                      unit_farads=unit["farads"], unit_sigma_msb=unit["sigma"], unit_sigma_lsb=unit["sigma"],
                      unit_sigma_bridge=unit["sigma"])
    other = "standard" if unit["source"] == "combined" else "combined"
    print(f"MIM unit {width:g} x {length:g} um at cap {mim.cap_corner}: {unit['farads'] * 1e15:.2f} fF, "
          f"mismatch sigma {unit['sigma'] * 100:.3f} % from the {MIM_SOURCES[unit['source']]} (drawn), "
          f"{unit[other] * 100:.3f} % from the {MIM_SOURCES[other]} (informative)")
    print(f"DAC settling: time constant {figures.tau_ns:.3f} ns from {figures.delay_ns:+.3f} ns after the logic edge "
          f"(10 % of the step at {settle['dac_delay_ns']:.3f} ns), from benches/dac_settle.sp at {corner} "
          "(drivers and extracted array, reference through 200 ohm)")
    print(f"comparator noise {figures.noise_v * 1e6:.1f} uV rms, from benches/comp_noise.sp at {corner} (a .noise estimate)")
    print(f"comparator offset {figures.offset_v * 1e3:+.3f} mV, from benches/comp_offset.sp at {corner} (nominal devices)")
    for node, farads in loads.items():
        print(f"{node}: {farads * 1e15:.2f} fF added, the reset switch's and the comparator's load from "
              f"benches/dac_loads.sp at {corner}")
    print(f"kT/C noise at {temperature:.2f} K on each top plate and bridge node, drawn at each sampling instant")
    return figures, loads


# MODEL RUNS

def compile_model(folder, include=None):
    """The model around the conversion control, built on the weights of the include folder's header."""
    include = Path(include or ROOT / "rtl")
    target = Path(folder) / "model.vvp"
    sources = [ROOT / "rtl/sar_logic.sv", ROOT / "model/menkap_model.sv", ROOT / "model/menkap_run.sv"]
    run = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", "menkap_run", "-o", str(target), *map(str, sources)],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise RunError("iverilog: " + run.stderr[-400:])
    return target


def write_parameters(path, figures, found):
    lines = [f"{name} {float(getattr(figures, name)):.9e}" for name in
             ("vref", "tau_ns", "delay_ns", "temperature", "sampled_noise", "offset_v", "noise_v", "unit_farads",
              "unit_sigma_msb", "unit_sigma_lsb", "unit_sigma_bridge", "deviation_msb", "deviation_lsb", "deviation_bridge")]
    for side in ("p", "n"):
        half = found[side]
        lines.append(f"half {side}")
        for index, row in enumerate(zip(half.top_units, half.bridge_units, half.stray_top, half.stray_bridge)):
            lines.append(f"plate {index} {row[0]:.9e} {row[1]:.9e} {row[2]:.9e} {row[3]:.9e}")
        lines += [f"bridge_cap {half.bridge_cap:.9e}", f"bridge_stray {half.bridge_stray:.9e}",
                  f"top_ground {half.top_ground:.9e}", f"bridge_ground {half.bridge_ground:.9e}"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


# CAPACITOR DRAWS
# Every capacitor of every draw is its own unit normal from numpy. Each draw has a generator of its own,
# seeded through numpy's SeedSequence from the fixed seed and the draw's number, which hashes the two; so
# draws k and k + 1 share nothing, and no capacitor's value follows from another's. The same generator gives
# the draw's seed for the model's noise stream.

CAPACITORS = [(side, part, plate) for side in ("p", "n") for part in ("top", "bridge", "coupling")
              for plate in range(1 if part == "coupling" else PLATES)]


@dataclass
class Draw:
    number: int
    normals: np.ndarray  # one unit normal per capacitor, in the order of CAPACITORS
    noise_seed: int


def capacitor_draw(number, seed=MISMATCH_SEED):
    generator = np.random.default_rng(np.random.SeedSequence([seed, number]))
    normals = generator.standard_normal(len(CAPACITORS))
    return Draw(number, normals, int(generator.integers(1, 2 ** 31 - 1)))


def write_draw(path, draw):
    """The draw file that the model reads: "side part plate normal", one line per capacitor."""
    lines = [f"{side} {part} {plate} {normal:.12e}" for (side, part, plate), normal in zip(CAPACITORS, draw.normals)]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run_model(vvp, folder, parameters, inputs, draws, noise, tag):
    """(codes, {figure: value} that the model printed) of one run over the inputs, in volts.

    draws is a draw file, or None for the nominal array.
    """
    folder = Path(folder)
    given, taken = folder / f"model_{tag}.in", folder / f"model_{tag}.out"
    given.write_text("\n".join([str(len(inputs)), *(f"{x:.9e}" for x in inputs)]) + "\n")
    taken.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={parameters}", f"+inputs={given}", f"+out={taken}",
                          f"+draws={draws or 'nominal'}", f"+noise={noise}"], capture_output=True, text=True, timeout=1200)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or not taken.exists():
        raise RunError(f"the model run {tag} failed: {run.stdout[-300:]}{run.stderr[-300:]}")
    printed = {name: float(number) for name, number in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", run.stdout)}
    found = [int(word) for word in taken.read_text().split()]
    if len(found) != len(inputs):
        raise RunError(f"the model run {tag} gave {len(found)} codes for {len(inputs)} inputs")
    return np.array(found), printed


def run_draws(vvp, folder, parameters, inputs, tag, workers=1):
    """[(Draw, codes, printed)] of the model over the inputs for each of the DRAWS capacitor draws."""
    def one(number):
        draw = capacitor_draw(number)
        path = write_draw(Path(folder) / f"draw{number}.txt", draw)
        return (draw, *run_model(vvp, folder, parameters, inputs, path, draw.noise_seed, f"{tag}{number}"))
    with ThreadPoolExecutor(workers) as pool:
        return list(pool.map(one, range(DRAWS)))


def second(values, worst):
    """(index, value) of the second worst of the values: the second lowest, or the second highest."""
    ordered = sorted(range(len(values)), key=lambda k: (values[k] if worst == "lowest" else -values[k], k))
    return ordered[1], values[ordered[1]]


def sine(vref, amplitude_dbfs=-0.5, frequency=1e3, samples=SAMPLES):
    cycles, actual = spectrum.coherent_bin(samples, RATE, frequency)
    amplitude = vref * 10 ** (amplitude_dbfs / 20)
    return cycles, actual, amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + 0.1)


def ramp(vref, hits=32, bits=10):
    """A slow ramp past both ends of full scale, about hits inputs a code."""
    codes = (1 << bits) + 20
    return np.linspace(-vref * codes / (1 << bits), vref * codes / (1 << bits), codes * hits)


def print_network(printed, what):
    print(f"{what}: weight ratio R = {printed['ratio_p']:.4f} (P half), {printed['ratio_n']:.4f} (N half), "
          f"top-plate attenuation {printed['attenuation_p']:.4f}, top plates {printed['top_cap_ff_p']:.0f} and "
          f"{printed['top_cap_ff_n']:.0f} fF, kT/C {printed['sampled_noise_uv_p']:.1f} and {printed['sampled_noise_uv_n']:.1f} uV rms")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["sndr", "linearity", "agree"])
    args = parser.parse_args(argv)
    names = ["dir", "corner", "cap", "res", "vref", "temp", "vdd", "header", "netlist"]
    return run_bench(lambda variables: measure(args.kind, variables), names, (ValueError, KeyError))


def measure(kind, variables):
    folder, corner, cap_corner, res_corner = Path(variables["dir"]), variables["corner"], variables["cap"], variables["res"]
    vref, temperature = float(variables["vref"]), float(variables["temp"]) + 273.15
    header, netlist = variables["header"], variables["netlist"]
    mim = kit_mim(cap_corner, res_corner)
    check_header(header, mim)
    print(f"corner {corner}: SIGNOFF_CAP={cap_corner}, SIGNOFF_RES={res_corner}, header loads {mim.parameter_file}")
    found, (width, length) = elements(Path(netlist).read_text(), (ROOT / "spice/menkap.spice").read_text())
    figures, loads = corner_figures(folder, header, netlist, corner, vref, temperature, mim, width, length)
    network = with_loads(halves(found, figures.unit_farads), loads)
    parameters = write_parameters(folder / "model_parameters.txt", figures, network)
    vvp = compile_model(folder)
    _, printed = run_model(vvp, folder, parameters, [0.0], None, 1, "nominal")
    print_network(printed, "nominal array with the extracted parasitics and the loads")
    if kind != "agree":
        print(f"{DRAWS} capacitor draws, each capacitor a unit normal of its own from numpy, seeded per draw "
              f"through numpy's SeedSequence from ({MISMATCH_SEED}, draw)")

    if kind == "sndr":
        cycles, frequency, inputs = sine(vref, frequency=float(os.environ.get("MENKAP_FIN", "1000")))
        runs = run_draws(vvp, folder, parameters, inputs, "draw", WORKERS)
        results = [spectrum.sndr_db(found_codes, cycles) for _, found_codes, _ in runs]
        for (draw, _, printed), result in zip(runs, results):
            print(f"draw {draw.number:2d}: SNDR {result:.2f} dB, R = {printed['ratio_p']:.4f} and {printed['ratio_n']:.4f}")
        setting, value = second(results, "lowest")
        power = spectrum.dbfs(runs[setting][1])
        bins = "\n".join(f"{k * RATE / SAMPLES:.3f} {level:.3f}" for k, level in enumerate(power) if k > 0)
        (folder / "spectrum.txt").write_text(f"# hertz dBFS, model draw {setting} (the second lowest, which sets the row)\n{bins}\n")
        print(f"draw {setting} sets the row (the second lowest); its spectrum is in {folder / 'spectrum.txt'}")
        print(f"input {frequency:.1f} Hz at -0.5 dBFS, {SAMPLES} samples at {RATE / 1e3:.0f} kS/s")
        print(f"sndr_min_db = {min(results):.4g}")
        print(f"sndr_median_db = {float(np.median(results)):.4g}")
        print(f"sndr_db = {value:.4g}")
    elif kind == "linearity":
        inputs = ramp(vref)
        runs = run_draws(vvp, folder, parameters, inputs, "ramp", WORKERS)
        largest = [float(np.max(np.abs(spectrum.dnl(found_codes)))) for _, found_codes, _ in runs]
        print(f"ramp of {len(inputs)} inputs from {inputs[0]:+.4f} to {inputs[-1]:+.4f} V on each of the sndr bench's draws")
        for (draw, _, _), result in zip(runs, largest):
            print(f"draw {draw.number:2d}: largest DNL {result:.4f} LSB")
        setting, value = second(largest, "highest")
        print(f"draw {setting} sets the row (the second worst); its codes are in {folder / f'model_ramp{setting}.out'}")
        print(f"dnl_best_lsb = {min(largest):.4g}")
        print(f"dnl_median_lsb = {float(np.median(largest)):.4g}")
        print(f"dnl_worst_lsb = {max(largest):.4g}")
        print(f"dnl_within_half_lsb = {sum(result <= 0.5 for result in largest)}")
        print(f"dnl_lsb = {value:.4g}")
    else:
        # The convert deck's own duty and time step
        settings = [line for line in (ROOT / "benches/convert.sp").read_text().split("\n") if line.startswith(".param")]
        deck = write_deck(folder, "agree", header, netlist, ROOT / "build/rtl/sar_logic.vvp", "ramp.spice", settings)
        run_ngspice(deck)
        transistor = code_tools.conversions(code_tools.read_wrdata(folder / "codes.txt"), float(variables["vdd"]), vref)[1:9]
        if len(transistor) != 8:
            raise RunError(f"the transistor run gave {len(transistor)} codes after the first, not 8")
        inputs = np.array([differential for _, _, differential, _ in transistor])
        found_codes, _ = run_model(vvp, folder, parameters, inputs, None, 7, "agree")
        difference = np.array([code for *_, code in transistor]) - found_codes
        difference = difference - difference.mean()
        for (_, _, differential, code), model_code in zip(transistor, found_codes):
            print(f"input {differential:+.5f} V: transistors {code}, model {model_code}")
        print(f"agree_lsb = {float(np.max(np.abs(difference))):.4g}")


if __name__ == "__main__":
    sys.exit(main())
