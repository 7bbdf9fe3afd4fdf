import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .codes import RunError, crossings, read_wrdata
from .power import printed_figures, run_bench, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/sample_switch.sp"
CELL = "sample_switch"
INSTANCE = "xdut"
TABLE = "switch.txt"
PROBE_MARK = "* SWITCH PROBES"
TABLE_MARK = "* SWITCH TABLE"
DECK_FIGURES = ["settle_error_lsb", "switch_power_uw"]

MOS = re.compile(r"sky130_fd_pr__([np])fet_\w+")
MIM = "sky130_fd_pr__cap_mim_m3_1"
THICK = "g5v0d10v5"
THICK_RATING = 5.0
CONDUCTING = 100e-9  # amperes per square, the constant-current threshold
GROUND = {"0", "gnd"}

# the bench's source resistors and input pins
SOURCE_OHMS = 1e3
PINS = {"vinp": ("v(srcp)", "v(vinp)"), "vinn": ("v(srcn)", "v(vinn)")}
SAMPLE = "v(smp)"
KICK_BEFORE = 2e-9
KICK_AFTER = 150e-9
HOLD_END = 1e-9


@dataclass
class Device:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    multiplier: float = 1.0

    @property
    def kind(self):
        return MOS.fullmatch(self.model).group(1)

    @property
    def thick(self):
        return THICK in self.model

    def rating(self, vdd):
        return THICK_RATING if self.thick else vdd

    @property
    def current(self):
        return f"@m.{self.path}.m{self.model}[id]"

    @property
    def threshold(self):
        return CONDUCTING * self.width / self.length * self.multiplier


@dataclass
class Capacitor:
    path: str
    top: str
    bottom: str


@dataclass
class Cell:
    ports: dict
    devices: list
    capacitors: list
    nets: set


# NETLIST
def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RunError(f"continuation without a line: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_parameters(line):
    """(words before the first name=value, {name: value})."""
    head, *rest = re.split(r"\s+(?=[^\s=]+\s*=)", line, maxsplit=1)
    values = dict(re.findall(r"([^\s=]+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)", rest[0])) if rest else {}
    return head.split(), values


def read_subcircuits(text):
    """{name: (ports, lines)} of every .subckt that the text defines."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise RunError(f"subcircuit {words[1]} is defined inside {current}")
            head, _ = split_parameters(line)
            current = head[1]
            found[current] = (head[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise RunError(".ends without .subckt")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise RunError(f"subcircuit {current} has no .ends")
    return found


def instance_nets(text, instance=INSTANCE, cell=CELL):
    """The nets of the deck's instance of the cell, in port order."""
    for line in logical_lines(text):
        words, _ = split_parameters(line)
        if words[0] == instance:
            if words[-1] != cell:
                raise RunError(f"{instance} is a {words[-1]}, not a {cell}")
            return words[1:-1]
    raise RunError(f"the deck has no instance {instance}")


def vector(net):
    return "0" if net in GROUND else f"v({net})"


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{what} is {text}, not a number") from None


def flatten(subcircuits, outer_nets, cell=CELL, instance=INSTANCE):
    """The cell's MOS devices and MIM capacitors with their nets as the bench's vector names."""
    if cell not in subcircuits:
        raise RunError(f"the netlist defines no subcircuit {cell}")
    ports = subcircuits[cell][0]
    if len(ports) != len(outer_nets):
        raise RunError(f"{instance} has {len(outer_nets)} nets for the {len(ports)} ports of {cell}")
    found = Cell({port: vector(net) for port, net in zip(ports, outer_nets)}, [], [], set())
    walk(subcircuits, cell, instance, found.ports, found, [cell])
    if not found.devices:
        raise RunError(f"{cell} holds no kit MOS device")
    return found


def walk(subcircuits, name, path, mapping, found, stack):
    def net(local):
        if local in GROUND:
            return "0"
        return mapping.get(local) or f"v({path}.{local})"

    for line in subcircuits[name][1]:
        if line.startswith("."):
            continue
        words, values = split_parameters(line)
        where = f"{path}.{words[0]}"
        if words[0][0] == "m":
            raise RunError(f"{where} is a bare MOS element; only the kit's subcircuit devices are judged")
        if words[0][0] != "x":
            found.nets.update(net(word) for word in words[1:3])
            continue
        model, nets = words[-1], [net(word) for word in words[1:-1]]
        found.nets.update(nets)
        if MOS.fullmatch(model):
            if len(nets) != 4:
                raise RunError(f"{where} has {len(nets)} terminals, not 4")
            if "w" not in values or "l" not in values:
                raise RunError(f"{where} has no w and l")
            found.devices.append(Device(where, model, *nets, number(values["w"], f"w of {where}"),
                                        number(values["l"], f"l of {where}"),
                                        number(values.get("m", "1"), f"m of {where}")))
        elif model == MIM:
            found.capacitors.append(Capacitor(where, *nets[:2]))
        elif model in subcircuits:
            if model in stack:
                raise RunError(f"{model} instantiates itself")
            inner = subcircuits[model][0]
            if len(inner) != len(nets):
                raise RunError(f"{where} has {len(nets)} nets for the {len(inner)} ports of {model}")
            walk(subcircuits, model, where, dict(zip(inner, nets)), found, stack + [model])


def switch_gates(cell):
    """{side: vector of the gate net} of the devices with a bp_<side>[i] port on their channel. An extraction
    may name either end of a symmetric device its drain."""
    sides = {}
    for port, net in cell.ports.items():
        match = re.fullmatch(r"bp_(\w+)\[\d+\]", port)
        if match:
            sides.setdefault(match.group(1), []).append((port, net))
    if not sides:
        raise RunError("the cell has no bp_p[i] or bp_n[i] ports")
    gates = {}
    for side, ports in sorted(sides.items()):
        found = set()
        for port, net in ports:
            driven = {device.gate for device in cell.devices if net in (device.drain, device.source)}
            if not driven:
                raise RunError(f"no device of the cell has its channel on {port}")
            found |= driven
        if len(found) != 1:
            raise RunError(f"the switches of side {side} have {len(found)} gate nets: {', '.join(sorted(found))}")
        gates[side] = found.pop()
    return gates


# DECK
def needed_vectors(cell, gates):
    names = [SAMPLE, *[name for pair in PINS.values() for name in pair]]
    names += sorted(cell.nets - {"0"}) + [device.current for device in cell.devices]
    names += list(gates.values()) + [net for capacitor in cell.capacitors for net in (capacitor.top, capacitor.bottom)]
    return list(dict.fromkeys(name for name in names if name != "0"))


def insert_once(text, mark, lines):
    """The text with the lines after the marked heading and its comment."""
    pattern = rf"(?m)^{re.escape(mark)}\n(?:\*.*\n)*"
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise RunError(f"{BENCH.name} holds {len(found)} headings '{mark}', not one")
    return re.sub(pattern, lambda match: match[0] + "".join(line + "\n" for line in lines), text)


def write_deck(folder, header, netlist, bench_text, names):
    _, body = bench_text.split("\n", 1)
    saves = [f"save {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)]
    body = insert_once(body, PROBE_MARK, saves)
    body = insert_once(body, TABLE_MARK, ["set wr_singlescale", "set wr_vecnames", f"wrdata {TABLE} {' '.join(names)}"])
    path = Path(folder) / "sample_switch.sp"
    path.write_text(f"Menkap sampling switch: stress, kick and hold\n.include {header}\n.include {netlist}\n{body}")
    return path


# MEASUREMENTS
def column(data, name):
    if name == "0":
        return np.zeros_like(data["time"])
    if name not in data:
        raise RunError(f"the run wrote no {name}")
    return data[name]


def device_stress(device, data, vdd):
    """{term: (margin, voltage, time)} of one device at its worst instant of each term."""
    time = data["time"]
    drain, gate, source = (column(data, net) for net in (device.drain, device.gate, device.source))
    conducting = np.abs(column(data, device.current)) > device.threshold
    terms = {"gs": np.abs(gate - source), "gd": np.abs(gate - drain),
             "ds": np.where(conducting, np.abs(drain - source), 0.0)}
    rating = device.rating(vdd)
    worst = {}
    for term, voltage in terms.items():
        index = int(np.argmax(voltage))
        worst[term] = (rating - float(voltage[index]), float(voltage[index]), float(time[index]))
    return worst


def stress(devices, data, vdd):
    """(worst device, term, (margin, voltage, time)) and every device's worst term."""
    each = []
    for device in devices:
        terms = device_stress(device, data, vdd)
        term = min(terms, key=lambda name: terms[name][0])
        each.append((device, term, terms[term]))
    worst = min(each, key=lambda entry: entry[2][0])
    return worst, each


def window_charge(time, current, start, stop):
    if start < time[0] or stop > time[-1]:
        raise RunError(f"the run from {time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us does not cover "
                       f"{start * 1e6:.4g} to {stop * 1e6:.4g} us")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def kicks(data, vdd):
    """[(edge time, {pin: charge in coulombs})] for every fall of sample."""
    time = data["time"]
    edges = crossings(time, column(data, SAMPLE), vdd / 2, rising=False)
    if not len(edges):
        raise RunError("sample never falls")
    currents = {pin: (column(data, source) - column(data, node)) / SOURCE_OHMS for pin, (source, node) in PINS.items()}
    return [(float(edge), {pin: window_charge(time, current, edge - KICK_BEFORE, edge + KICK_AFTER)
                           for pin, current in currents.items()}) for edge in edges]


def hold_ends(data, vdd):
    instants = crossings(data["time"], column(data, SAMPLE), vdd / 2) - HOLD_END
    instants = instants[instants >= data["time"][0]]
    if not len(instants):
        raise RunError("sample never rises after a hold")
    return instants


def at(data, name, instant):
    return float(np.interp(instant, data["time"], column(data, name)))


def junctions(devices, data):
    """(largest forward bias, device, junction, time) over every drain and source junction."""
    worst = (-np.inf, None, None, None)
    for device in devices:
        body = column(data, device.body)
        for junction, net in (("bd", device.drain), ("bs", device.source)):
            forward = body - column(data, net) if device.kind == "n" else column(data, net) - body
            index = int(np.argmax(forward))
            if forward[index] > worst[0]:
                worst = (float(forward[index]), device, junction, float(data["time"][index]))
    return worst


def lowest(data, nets):
    """(lowest voltage, net, time) over the nets."""
    worst = (np.inf, None, None)
    for net in nets:
        values = column(data, net)
        index = int(np.argmin(values))
        if values[index] < worst[0]:
            worst = (float(values[index]), net, float(data["time"][index]))
    return worst


# REPORT
def describe(device):
    oxide = "thick" if device.thick else "thin"
    return f"{device.path} ({device.model.removeprefix('sky130_fd_pr__')}, {oxide})"


def report(cell, gates, data, vdd, figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # stress
    (device, term, (margin, voltage, time)), each = stress(cell.devices, data, vdd)
    print(f"Worst margin per device, against {vdd:g} V thin and {THICK_RATING:g} V thick oxide:")
    for entry, entry_term, (entry_margin, entry_voltage, entry_time) in each:
        print(f"  {describe(entry):48s} {entry_margin:+.3f} V, {entry_term} {entry_voltage:.3f} V "
              f"at {entry_time * 1e6:.4f} us")
    print(f"Worst device: {describe(device)}, {term} {voltage:.4g} V at {time * 1e6:.5g} us "
          f"against {device.rating(vdd):g} V")
    print(f"stress_margin_v = {margin:.4g}")

    # kick
    found = kicks(data, vdd)
    print(f"Charge drawn from each source into its input pin, {KICK_BEFORE * 1e9:g} ns before to "
          f"{KICK_AFTER * 1e9:g} ns after each fall of sample:")
    for edge, charges in found:
        print(f"  fall at {edge * 1e6:.5g} us: " + ", ".join(f"{pin} {charge * 1e12:+.4g} pC" for pin, charge in charges.items()))
    print(f"kick_pc = {max(abs(charge) for _, charges in found for charge in charges.values()) * 1e12:.4g}")

    # hold
    instants = hold_ends(data, vdd)
    pairs = sorted({(capacitor.top, capacitor.bottom) for capacitor in cell.capacitors})
    print(f"Switch gates and boot capacitors {HOLD_END * 1e9:g} ns before each rise of sample:")
    highest = -np.inf
    for instant in instants:
        levels = {side: at(data, net, instant) for side, net in gates.items()}
        values = [f"side {side} gate {level:.4g} V" for side, level in levels.items()]
        values += [f"{top} - {bottom} {at(data, top, instant) - at(data, bottom, instant):.4g} V" for top, bottom in pairs]
        highest = max(highest, *levels.values())
        print(f"  {instant * 1e6:.5g} us: " + ", ".join(values))
    print(f"gate_hold_v = {highest:.4g}")

    # junctions and lowest nets
    forward, device, junction, time = junctions(cell.devices, data)
    print(f"Largest forward junction: {describe(device)} {junction} {forward:.4g} V at {time * 1e6:.5g} us")
    print(f"junction_forward_v = {forward:.4g}")
    value, net, time = lowest(data, sorted(cell.nets))
    print(f"Lowest net of the cell: {net} {value:.4g} V at {time * 1e6:.5g} us")
    print(f"lowest_node_v = {value:.4g}")

    # The ports are also driven from outside (the plates by the drivers), so the cell's own nets are shown apart.
    value, net, time = lowest(data, sorted(cell.nets - set(cell.ports.values())))
    print(f"Lowest inner net of the cell: {net} {value:.4g} V at {time * 1e6:.5g} us")
    print(f"lowest_inner_v = {value:.4g}")
    print(f"input_lowest_v = {min(column(data, node).min() for _, node in PINS.values()):.4g}")


def main():
    return run_bench(measure, ["dir", "vdd", "header", "netlist"])


def measure(variables):
    folder, vdd, header, netlist = Path(variables["dir"]), float(variables["vdd"]), variables["header"], variables["netlist"]
    try:
        netlist_text, bench_text = Path(netlist).read_text(), BENCH.read_text()
    except OSError as error:
        raise RunError(str(error)) from None
    cell = flatten(read_subcircuits(netlist_text), instance_nets(bench_text))
    gates = switch_gates(cell)
    names = needed_vectors(cell, gates)
    deck = write_deck(folder, header, netlist, bench_text, names)
    run_ngspice(deck)
    log = (folder / "ngspice.log").read_text()
    # run_ngspice passes an aborted transient, whose table then ends early
    if re.search(r"(?i)simulation\(s\) aborted|timestep too small", log):
        raise RunError(f"the transient of {deck} was aborted, see ngspice.log")
    figures = printed_figures(log, DECK_FIGURES)
    data = read_wrdata(folder / TABLE)
    missing = [name for name in names if name not in data]
    if missing:
        raise RunError(f"the run wrote no {', '.join(missing)}")
    print(f"{len(cell.devices)} devices, {len(data['time'])} time points, {len(names)} vectors, "
          f"{(folder / TABLE).stat().st_size / 1e6:.1f} MB of {TABLE}")
    report(cell, gates, data, vdd, figures)


if __name__ == "__main__":
    sys.exit(main())
