"""Integer-weight search for the split capacitor DAC."""

import argparse
import itertools
import json
import math
import sys
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import numpy as np

FULL_SCALE = 512  # weights plus the dummy, in LSB of the 10-bit code
UNIT_UM = 6  # side of the square cap_mim_m3_1 unit, sized by the sndr row at the larger mismatch figure
PITCH_MARGIN_UM = 2.0  # capm spacing, metal3 enclosure and the strap of each unit cell


@dataclass
class Array:
    msb: list  # unit counts on the MSB side, largest first
    lsb: list  # unit counts on the LSB side without the dummy, largest first
    bridge: int
    dummy: int = 1
    name: str = ""
    neutral_high: list = field(default_factory=list)
    full_scale: int = FULL_SCALE  # half the code range: 512 for 10 bits, 2048 for 12

    @property
    def bits(self):
        return self.full_scale.bit_length()

    @property
    def lsb_total(self):
        return sum(self.lsb) + self.dummy

    @property
    def ratio(self):
        return Fraction(self.lsb_total + self.bridge, self.bridge)

    @property
    def units(self):
        return sum(self.msb) + self.lsb_total + self.bridge

    def steps(self):
        """(side, index within side, units, weight) of every switched capacitor, in decision order."""
        ratio = self.ratio
        caps = [("msb", i, n, n * ratio) for i, n in enumerate(self.msb)] + [("lsb", i, n, Fraction(n)) for i, n in enumerate(self.lsb)]
        return sorted(caps, key=lambda cap: -cap[3])

    def weights(self):
        return [step[3] for step in self.steps()]


def redundancy(weights):
    """Per-step redundancy r_i = sum of the later weights + 1 - W_i (reference thesis, equation 3.1.2)."""
    return [sum(weights[i + 1:]) + 1 - weight for i, weight in enumerate(weights)]


def problems(array, msb_margin=16):
    """Every rule of the plan that the array breaks, as text; empty when it is legal."""
    found = []
    ratio = array.ratio
    if ratio.denominator != 1:
        found.append(f"L/Cb = {array.lsb_total}/{array.bridge} is not a whole number")
    weights = array.weights()
    if any(w.denominator != 1 for w in weights):
        return found + ["weights are not whole numbers"]
    if sum(weights) != array.full_scale - 1:
        found.append(f"weights sum to {sum(weights)}, not {array.full_scale - 1}")
    for (side, index, _, weight), margin in zip(array.steps(), redundancy(weights)):
        if margin < 0:
            found.append(f"step of weight {weight} has negative redundancy {margin}")
        elif side == "msb" and margin < msb_margin:
            found.append(f"MSB-side step of weight {weight} has redundancy {margin} < {msb_margin}")
    return found


def _partitions(total, parts, largest):
    """Non-increasing tuples of `parts` positive integers summing to `total`, none above `largest`."""
    if parts == 1:
        if 1 <= total <= largest:
            yield (total,)
        return
    for first in range(min(total - parts + 1, largest), 0, -1):
        if first * parts < total:
            break
        for rest in _partitions(total - first, parts - 1, first):
            yield (first,) + rest


def settling_tolerance(array, side=None):
    """The largest share of its own step that the DAC may still lack at a decision.

    A step of weight W that has settled to within a share e of its move leaves an error e * W. The later steps
    correct it while it is within the step's redundancy, and it costs at most one LSB while it is within the
    redundancy plus half an LSB.
    """
    weights = [int(w) for w in array.weights()]
    return min((r + 0.5) / w for step, w, r in zip(array.steps(), weights, redundancy(weights)) if side in (None, step[0]))


def _legal(weights, msb_flags, msb_margin):
    """Quick form of problems() on whole-number weights already in decision order."""
    later = 1
    for weight, is_msb in zip(reversed(weights), reversed(msb_flags)):
        margin = later - weight
        if margin < 0 or is_msb and margin < msb_margin:
            return False
        later += weight
    return True


def search(msb_caps=5, lsb_caps=6, bridges=range(1, 9), max_units=100, msb_margin=16, full_scale=FULL_SCALE, dummy=1):
    """Every legal array with these numbers of capacitors, best first.

    The weights sum to full_scale - 1, so that the final decision completes a code range of 2 full_scale.

    Best means fewest units per half (area and switching power), then the larger bridge, which shrinks the
    weight-ratio error for each unit of bridge-node parasitic, then the largest settling tolerance over every
    step, then over the MSB-side steps alone.
    """
    found = []
    for bridge in bridges:
        for lsb_total in range(bridge, full_scale, bridge):
            ratio = 1 + lsb_total // bridge
            msb_total, rest = divmod(full_scale - 1 - lsb_total + dummy, ratio)
            if rest or msb_total < msb_caps or msb_total + lsb_total + bridge > max_units:
                continue
            for lsb in _partitions(lsb_total - dummy, lsb_caps, lsb_total):
                if not _legal(list(lsb), [False] * lsb_caps, msb_margin):
                    continue
                for msb in _partitions(msb_total, msb_caps, msb_total):
                    caps = sorted([(n * ratio, True) for n in msb] + [(n, False) for n in lsb], key=lambda cap: -cap[0])
                    if _legal([w for w, _ in caps], [m for _, m in caps], msb_margin):
                        found.append(Array(list(msb), list(lsb), bridge, dummy, full_scale=full_scale))

    def score(array):
        return (array.units, -array.bridge, -round(settling_tolerance(array), 9), -round(settling_tolerance(array, "msb"), 9))

    return sorted(found, key=score)


def neutral_mask(array):
    """Per step, True where its neutral state holds both plates at VREF.

    The LSB side rests half at VREF and half at GND by units, dummy included (the dummy sits at VREF
    whenever the drivers are on), so that the bridge node starts each search at the input common mode
    and never sits near ground at either end of full scale. An LSB side of odd units comes within one. The MSB side comes as near to half as its
    unit counts allow, with the largest capacitor at GND so that the largest common-mode step goes up.
    Among those splits, the smallest common-mode excursion, then the least drift, is taken.
    """
    steps = array.steps()
    weights = [int(w) for w in array.weights()]
    lsb_half = array.lsb_total / 2
    msb_total = sum(array.msb)
    best = None
    for high in itertools.product([False, True], repeat=len(weights) - 1):
        mask = [False, *high]
        lsb_high = sum(n for (side, _, n, _), h in zip(steps, mask) if side == "lsb" and h) + array.dummy
        msb_high = sum(n for (side, _, n, _), h in zip(steps, mask) if side == "msb" and h)
        if abs(lsb_high - lsb_half) > 0.5:
            continue
        path = common_mode_path(array, mask)
        excursion = max(abs(level) for level in path)
        drift = sum(abs(level) for level in path)
        key = (abs(2 * lsb_high - array.lsb_total), abs(2 * msb_high - msb_total), excursion, drift)
        if best is None or key < best[0]:
            best = (key, mask)
    if best is None:
        raise ValueError("no neutral split puts half of the LSB side at VREF")
    return best[1]


def common_mode_path(array, mask=None):
    """Bottom-plate common-mode shift after each decision, in LSB of the differential code.

    A step that leaves a GND neutral raises one plate of the pair to VREF, and one that leaves a VREF
    neutral drops one plate to GND, so the common mode moves by half the weight either way. The search
    starts from the neutral split's own offset from VREF/2.
    """
    mask = neutral_mask(array) if mask is None else mask
    weights = array.weights()
    high = sum(w for w, h in zip(weights, mask) if h) + array.dummy
    path, level = [], float(high - (sum(weights) + array.dummy - high)) / 2
    for weight, rests_high in zip(weights, mask):
        level += -weight / 2 if rests_high else weight / 2
        path.append(level)
    return path


def top_shares(to_top, to_bridge, bridge, top_ground=0.0, bridge_ground=0.0, bridge_top=0.0):
    """Top-plate volts for one volt on each bottom plate of one half.

    to_top[i] and to_bridge[i] are the capacitances from bottom plate i to the MSB top plate and to the
    bridge node. The rest are the bridge, the parasitics of both nodes to ground and the coupling
    between them, in the same unit.
    """
    to_top, to_bridge = np.asarray(to_top, float), np.asarray(to_bridge, float)
    coupling = bridge + bridge_top
    node = np.array([[to_top.sum() + top_ground + coupling, -coupling],
                     [-coupling, to_bridge.sum() + bridge_ground + coupling]])
    return np.linalg.solve(node, np.vstack([to_top, to_bridge]))[0]


def network_weights(to_top, to_bridge, bridge, top_ground=0.0, bridge_ground=0.0, bridge_top=0.0, full_scale=FULL_SCALE):
    """Weight of every bottom plate in LSB, scaled so that the weights of the network sum to full scale."""
    top_step = top_shares(to_top, to_bridge, bridge, top_ground, bridge_ground, bridge_top)
    return top_step / top_step.sum() * full_scale


def plate_weights(array, top_ground=0.0, bridge_ground=0.0, bridge_top=0.0, strays=None):
    """Weights of the steps, in decision order, and of the dummy, for given parasitics in units.

    strays maps a step index to extra capacitance from its bottom plate to the MSB top plate.
    """
    steps = array.steps()
    to_top = [n if side == "msb" else 0.0 for side, _, n, _ in steps] + [0.0]
    to_bridge = [n if side == "lsb" else 0.0 for side, _, n, _ in steps] + [float(array.dummy)]
    for index, extra in (strays or {}).items():
        to_top[index] += extra
    return network_weights(to_top, to_bridge, array.bridge, top_ground, bridge_ground, bridge_top, array.full_scale)


def effective_ratio(array, bridge_ground=0.0, bridge_top=0.0):
    """The weight ratio R that bridge-node parasitics leave: 1 + (L + Cpb) / (Cb + Cbp)."""
    return 1 + (array.lsb_total + bridge_ground) / (array.bridge + bridge_top)


def array_area_um2(array, unit_um=UNIT_UM):
    """Estimated area of both halves, each a near-square grid of unit cells ringed by dummy units."""
    pitch = unit_um + PITCH_MARGIN_UM
    columns = math.ceil(math.sqrt(array.units))
    rows = math.ceil(array.units / columns)
    return 2 * (columns + 2) * (rows + 2) * pitch ** 2


FIRST_CUT = Array([20, 10, 4, 3, 2], [20, 10, 6, 4, 2, 1], 4, name="first cut")
THESIS_12BIT = Array([28, 16, 8, 4, 2, 1, 1], [32, 16, 8, 4, 2, 1], 2, name="reference thesis Table 4.5.1")


def table(array):
    mask = neutral_mask(array)
    rows = []
    for k, ((side, index, n, w), r, high) in enumerate(zip(array.steps(), redundancy(array.weights()), mask)):
        rows.append({"step": k + 1, "side": side, "units": n, "weight": int(w), "redundancy": int(r), "neutral": "vref" if high else "gnd"})
    return rows


SVH_HEAD = "// Generated by menkap/weights.py from the chosen split array; do not edit.\n"


def svh_text(array):
    """The package of weights and neutral mask that the logic and the model include."""
    mask = neutral_mask(array)
    weights = [int(w) for w in array.weights()]
    steps = len(weights)
    width = max(weights).bit_length()
    packed = ", ".join(f"{width}'d{w}" for w in reversed(weights))
    bits = "".join("1" if h else "0" for h in reversed(mask))
    lines = [SVH_HEAD.rstrip("\n"), "`ifndef MENKAP_WEIGHTS_SVH", "`define MENKAP_WEIGHTS_SVH", "",
             "package menkap_weights;", f"    localparam int STEPS = {steps};",
             f"    localparam int CODE_BITS = {array.bits};",
             f"    localparam int WEIGHT_BITS = {width};",
             f"    localparam logic [WEIGHT_BITS*STEPS-1:0] WEIGHTS = {{{packed}}};  // step i + 1 in bits WEIGHT_BITS i and up",
             f"    localparam logic [STEPS-1:0] NEUTRAL_HIGH = {steps}'b{bits};  // bit i is step i + 1",
             "endpackage", "", "`endif", ""]
    return "\n".join(lines)


def write_outputs(array, svh_path, json_path):
    Path(svh_path).write_text(svh_text(array))
    if json_path is None:
        return
    data = {"generator": "menkap/weights.py", "unit_um": UNIT_UM, "msb_units": array.msb, "lsb_units": array.lsb, "dummy": array.dummy,
            "bridge": array.bridge, "ratio": float(array.ratio), "units_per_half": array.units,
            "steps": [dict(row) for row in table(array)]}
    Path(json_path).write_text(json.dumps(data, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cpb", type=float, default=0.0, help="bridge node to ground, units")
    parser.add_argument("--cbp", type=float, default=0.0, help="bridge node to top plate, units")
    parser.add_argument("--list", type=int, default=5, help="how many legal arrays to print")
    parser.add_argument("--svh", help="write the chosen weights and neutral mask for the logic here")
    parser.add_argument("--json", help="write the chosen array for the model and the cdac generator here")
    args = parser.parse_args(argv)

    found = search()
    print(f"{len(found)} legal arrays with 5 MSB-side and 6 LSB-side capacitors")
    for array in found[:args.list]:
        print(f"  msb {array.msb} lsb {array.lsb} bridge {array.bridge}: {array.units} units, R = {array.ratio}")
    if not found:
        print("no legal array", file=sys.stderr)
        return 1
    chosen = found[0]
    print(f"chosen: msb {chosen.msb} lsb {chosen.lsb} bridge {chosen.bridge}")
    for row in table(chosen):
        print("  step {step:2d} {side} {units:2d} units  W {weight:3d}  r {redundancy:3d}  neutral {neutral}".format(**row))
    path = common_mode_path(chosen)
    print(f"top-plate common mode moves from {min(path):+.1f} to {max(path):+.1f} LSB during the search")
    print(f"{UNIT_UM} um units: array area about {array_area_um2(chosen):.0f} um^2 with a ring of dummies round each half")
    ratio = effective_ratio(chosen, args.cpb, args.cbp)
    print(f"R with Cpb {args.cpb} and Cbp {args.cbp} units: {ratio:.4f} (error {ratio - float(chosen.ratio):+.4f})")
    if args.svh and args.json:
        write_outputs(chosen, args.svh, args.json)
    return 0


if __name__ == "__main__":
    sys.exit(main())
