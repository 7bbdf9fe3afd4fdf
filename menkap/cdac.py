"""Weights of the drawn array: on signoff's extraction, without the extraction's over-capm terms, and with the
extracted wiring 10 % above and below nominal."""

import re
import sys
from pathlib import Path

from .model import value
from .power import RunError, printed_figures, run_bench, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/cdac.sp"
TOP = ROOT / "spice/menkap.spice"
UNITS = ROOT / "build/layout"
WIRING_MARK = "* TOP CELL WIRING"
NODES = ("top_p", "top_n", "bridge_p", "bridge_n")
FIGURES = ["weight_error_lsb", "ratio_p", "ratio_n", "top_cap_ff_p", "top_cap_ff_n", "bridge_cap_ff_p", "bridge_cap_ff_n"]
MIM = "sky130_fd_pr__cap_mim_m3_1"


# EXTRACTED CELL
def cell_span(text, name="cdac"):
    """(first, last) line numbers of a subcircuit's body, continuations joined beforehand."""
    lines = text.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{name}\s", line)]
    if len(starts) != 1:
        raise RunError(f"the netlist holds {len(starts)} subcircuits {name}, not one")
    end = next((k for k in range(starts[0], len(lines)) if re.match(r"(?i)\.ends\b", lines[k])), None)
    if end is None:
        raise RunError(f"the subcircuit {name} has no end")
    return starts[0] + 1, end


def joined(text):
    return re.sub(r"\n\+", " ", text)


def capacitors(lines):
    """{frozenset of two nets: (line index, farads)} of the plain capacitors, which are the extracted wiring."""
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise RunError(f"can't read the capacitor {line}")
            pair = frozenset(words[1:3])
            if pair in found:
                raise RunError(f"two capacitors join {' and '.join(sorted(pair))}")
            found[pair] = (index, value(words[3]))
    return found


def mim_units(lines):
    """[(capm net, metal3 net)] of the MIM units, a top plate first as Magic writes them."""
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and MIM in (word.lower() for word in words):
            found.append((words[1], words[2]))
    if not found:
        raise RunError("the cdac cell holds no MIM unit")
    return found


def scaled(text, factor):
    """The netlist with every plain capacitor of the cdac cell multiplied by factor."""
    text = joined(text)
    lines = text.split("\n")
    first, last = cell_span(text)
    for pair, (index, value) in capacitors(lines[first:last]).items():
        words = lines[first + index].split()
        words[3] = f"{value * factor:.6e}"
        lines[first + index] = " ".join(words)
    return "\n".join(lines)


def unit_terms(folder=UNITS):
    """{term: farads} that metal4 over one unit's own capm adds to the extraction: the strapped unit less the bare one."""
    values = {}
    for name in ("unit_bare", "unit_strap"):
        path = Path(folder) / f"{name}.spice"
        try:
            lines = joined(path.read_text()).split("\n")
        except OSError:
            raise RunError(f"{path} is missing; make layout extracts the one-unit cells") from None
        terms = {"top-bottom": 0.0, "top-substrate": 0.0}
        for pair, (_, value) in capacitors(lines).items():
            nets = {net.lower() for net in pair}
            if nets == {"top", "bottom"}:
                terms["top-bottom"] += value
            elif "top" in nets and "bottom" not in nets:
                terms["top-substrate"] += value
        values[name] = terms
    return {term: values["unit_strap"][term] - values["unit_bare"][term] for term in values["unit_bare"]}


def without_over_capm(text, terms, ground="VSS"):
    """The netlist with the over-capm terms of every active unit taken off the capacitor between the same nets."""
    text = joined(text)
    lines = text.split("\n")
    first, last = cell_span(text)
    body = lines[first:last]
    wiring = capacitors(body)
    taken = {}
    for capm, plate in mim_units(body):
        if capm == plate:
            continue
        for pair, value in ((frozenset((capm, plate)), terms["top-bottom"]), (frozenset((capm, ground)), terms["top-substrate"])):
            taken[pair] = taken.get(pair, 0.0) + value
    for pair, value in taken.items():
        if pair not in wiring:
            raise RunError(f"the extraction has no capacitor between {' and '.join(sorted(pair))} to take the over-capm terms off")
        index, extracted = wiring[pair]
        if value > extracted:
            raise RunError(f"the over-capm terms between {' and '.join(sorted(pair))} ({value * 1e15:.2f} fF) exceed "
                           f"the extracted {extracted * 1e15:.2f} fF")
        words = body[index].split()
        words[3] = f"{extracted - value:.6e}"
        lines[first + index] = " ".join(words)
    return "\n".join(lines)


def bypass(text, side):
    """Plain capacitance from the bridge node to the top plate of one half, besides the bridge's own units."""
    text = joined(text)
    first, last = cell_span(text)
    wiring = capacitors(text.split("\n")[first:last])
    return wiring.get(frozenset((f"top_{side}", f"bridge_{side}")), (0, 0.0))[1]


# DECK
def estimates(text=None):
    """Deck lines of the top cell's wire estimates on the top plates and bridge nodes."""
    text = text if text is not None else TOP.read_text()
    found = []
    for line in joined(text).split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0].lower().startswith("c") and words[1] in NODES and words[2] == "VSS":
            found.append(f"cest_{words[1]} {words[1]} 0 {words[3]}")
    return found


def write_deck(folder, tag, header, netlist, wiring):
    title, body = BENCH.read_text().split("\n", 1)
    marks = len(re.findall(rf"(?m)^{re.escape(WIRING_MARK)}$", body))
    if marks != 1:
        raise RunError(f"{BENCH.name} holds {marks} headings '{WIRING_MARK}', not one")
    body = re.sub(rf"(?m)^{re.escape(WIRING_MARK)}\n(?:\*.*\n)*", lambda match: match[0] + "".join(line + "\n" for line in wiring), body)
    deck = Path(folder) / tag / "cdac.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return deck


def run(folder, tag, header, netlist_text, wiring):
    netlist = Path(folder) / tag / "cells.spice"
    netlist.parent.mkdir(exist_ok=True)
    netlist.write_text(netlist_text)
    deck = write_deck(folder, tag, header, netlist, wiring)
    run_ngspice(deck)
    return printed_figures((deck.parent / "ngspice.log").read_text(), FIGURES)


def main():
    return run_bench(measure, ["dir", "header", "netlist"])


def measure(variables):
    folder, header, netlist = Path(variables["dir"]), variables["header"], variables["netlist"]
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RunError(str(error)) from None
    wiring = estimates()
    terms = unit_terms()
    print("top cell's wire estimates on the array's nodes: " + ", ".join(" ".join(line.split()[1::2]) for line in wiring))
    print(f"over-capm terms of one unit (one-unit extraction by the layout script): top to bottom "
          f"{terms['top-bottom'] * 1e15:.3f} fF, top to substrate {terms['top-substrate'] * 1e15:.3f} fF")
    bare = without_over_capm(text, terms)
    variants = [("extracted", text, ""), ("bare", bare, "_bare"),
                ("wiring_high", scaled(text, 1.1), "_wiring_high"), ("wiring_low", scaled(text, 0.9), "_wiring_low")]
    described = {"extracted": "signoff's extraction", "bare": "the over-capm terms taken off",
                 "wiring_high": "extracted wiring 10 % above nominal", "wiring_low": "extracted wiring 10 % below nominal"}
    for tag, variant, suffix in variants:
        figures = run(folder, tag, header, variant, wiring)
        print(f"{described[tag]}: R = {figures['ratio_p']:.4f} and {figures['ratio_n']:.4f}, weight error "
              f"{figures['weight_error_lsb']:.4f} LSB, bridge nodes {figures['bridge_cap_ff_p']:.1f} and "
              f"{figures['bridge_cap_ff_n']:.1f} fF, top plates {figures['top_cap_ff_p']:.0f} and {figures['top_cap_ff_n']:.0f} fF")
        if tag == "extracted":
            for name in FIGURES:
                print(f"{name} = {figures[name]:.6g}")
        else:
            print(f"weight_error{suffix}_lsb = {figures['weight_error_lsb']:.6g}")
            print(f"ratio{suffix}_p = {figures['ratio_p']:.6g}")
            print(f"ratio{suffix}_n = {figures['ratio_n']:.6g}")
    for side in "pn":
        print(f"bypass_ff_{side} = {bypass(text, side) * 1e15:.4g}")
        print(f"bypass_bare_ff_{side} = {bypass(bare, side) * 1e15:.4g}")


if __name__ == "__main__":
    sys.exit(main())
