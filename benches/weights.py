#!/usr/bin/env python3
# ------------------------------------------------------------------
# weights.py  CDAC weights and DNL from the weights bench's steps
# ------------------------------------------------------------------
import re
from pathlib import Path

from postlog import Failure, log_path, number, read_log, run

BITS       = 8
SETTLED    = 0.001
CROSSTALK  = 0.2

LINE = re.compile(r"step\s+(?P<control>d\d+)\s+topp\s+(?P<topp>\S+)\s+topn\s+(?P<topn>\S+)"
                  r"\s+settle\s+(?P<settle_p>\S+)\s+(?P<settle_n>\S+)")

# control: P net, N net moved with it, decision weight, sense of the
# differential step (-1 lowers TOPP - TOPN)
CONTROLS = {
    "d17": ("P64A", "N64B", 64, -1), "d16": ("P64B", "N64A", 64, +1),
    "d15": ("P32A", "N32B", 32, -1), "d14": ("P32B", "N32A", 32, +1),
    "d13": ("P16A", "N16B", 16, -1), "d12": ("P16B", "N16A", 16, +1),
    "d11": ("P8A",  "N8B",  8,  -1), "d10": ("P8B",  "N8A",  8,  +1),
    "d9":  ("P4A",  "N4B",  4,  -1), "d8":  ("P4B",  "N4A",  4,  +1),
    "d7":  ("P2A",  "N2B",  2,  -1), "d6":  ("P2B",  "N2A",  2,  +1),
    "d5":  ("P1",   None,   1,  -1), "d4":  ("PT",   None,   None, -1),
    "d3":  ("PH",   None,   None, -1),
    "d2":  (None,   "N1",   1,  +1), "d1":  (None,   "NT",   None, +1),
    "d0":  (None,   "NH",   None, +1),
}

IDEAL = {"64A": 32, "64B": 32, "32A": 16, "32B": 16, "16A": 8, "16B": 8, "8A": 4, "8B": 4,
         "4A": 2, "4B": 2, "2A": 1, "2B": 1, "1": 1, "T": 1, "H": 0.5}
HALVES = [name for name in IDEAL if name[-1] in "AB"]

# The LSB of a side is taken from the nets that set the code transitions.
# The termination never moves in a conversion and the half unit only
# after the last decision, and their model area follows the corner
# differently, so they are measured against that LSB but do not set it.
REFERENCE = HALVES + ["1"]
SIDES  = ("P", "N")


# ------------------------------------------------------------------ log
def read_steps(path):
    """TOPP and TOPN steps in V, and their late movement, for each control."""
    path = Path(path)
    text = read_log(path)

    steps = {}
    for index, line in enumerate(text.splitlines(), 1):
        if not line.startswith("step"):
            continue
        where = f"{path}:{index}"
        match = LINE.fullmatch(line.strip())
        if not match:
            raise Failure(f"{where} is not a step line: {line.strip()!r}")
        control = match["control"]
        if control not in CONTROLS:
            raise Failure(f"{where}: no control {control.upper()}")
        if control in steps:
            raise Failure(f"{where}: control {control.upper()} stepped twice")
        steps[control] = tuple(number(match[key], key, where)
                               for key in ("topp", "topn", "settle_p", "settle_n"))

    missing = [control.upper() for control in CONTROLS if control not in steps]
    if missing:
        raise Failure(f"log {path} has no step of {' '.join(missing)}")
    return steps


# ------------------------------------------------------------------ weights
class Weights:
    """Each net's weight per side and each decision's step, in LSB."""

    def __init__(self, steps):
        self.steps = steps
        self.check_senses()
        self.crosstalk = {"P": self.coupling("P"), "N": self.coupling("N")}
        self.split()
        self.normalise()
        self.decisions()

    def check_senses(self):
        for control, (net_p, net_n, _, sense) in CONTROLS.items():
            topp, topn = self.steps[control][:2]
            moved = topp if net_p else topn
            expected = sense if net_p else -sense
            if moved * expected <= 0:
                plate = "TOPP" if net_p else "TOPN"
                raise Failure(f"control {control.upper()} moved {plate} by {moved:+.6g} V, "
                              f"not {'up' if expected > 0 else 'down'}")
            if net_p and net_n and topn * sense >= 0:
                raise Failure(f"control {control.upper()} moved TOPN by {topn:+.6g} V, "
                              f"not {'down' if sense > 0 else 'up'}")

    # TOPN's share of a TOPP step when only P nets move, and the reverse
    def coupling(self, side):
        singles = [control for control, (net_p, net_n, _, _) in CONTROLS.items()
                   if (net_n is None if side == "P" else net_p is None)]
        own   = {control: self.steps[control][0 if side == "P" else 1] for control in singles}
        other = {control: self.steps[control][1 if side == "P" else 0] for control in singles}
        for control in singles:
            share = other[control] / own[control]
            if not 0 <= share < CROSSTALK:
                raise Failure(f"control {control.upper()} moves the other top plate by {share:.4g} "
                              f"of its own step, outside 0 to {CROSSTALK}")
        return sum(other.values()) / sum(own.values())

    # Each pair step is parted into its P and N net by the single-side
    # shares, and every net is then its own differential step.
    def split(self):
        share_p, share_n = self.crosstalk["P"], self.crosstalk["N"]
        self.differential = {}
        for control, (net_p, net_n, _, _) in CONTROLS.items():
            topp, topn = self.steps[control][:2]
            if net_p and net_n:
                alone_p = (topp - share_n * topn) / (1 - share_p * share_n)
                alone_n = (topn - share_p * topp) / (1 - share_p * share_n)
                self.differential[net_p] = alone_p * (1 - share_p)
                self.differential[net_n] = -alone_n * (1 - share_n)
            else:
                self.differential[net_p or net_n] = topp - topn

    def normalise(self):
        self.weight = {}
        self.error  = {}
        self.lsb    = {}
        for side in SIDES:
            total = sum(abs(self.differential[side + name]) for name in REFERENCE)
            self.lsb[side] = total / sum(IDEAL[name] for name in REFERENCE)
            for net in [side + name for name in IDEAL]:
                self.weight[net] = abs(self.differential[net]) / self.lsb[side]
                self.error[net]  = self.weight[net] - IDEAL[net[1:]]

    # decision steps in V: (down, up) for 64 to 1
    def decisions(self):
        down, up = {}, {}
        for control, (_, _, weight, sense) in CONTROLS.items():
            if weight is None:
                continue
            topp, topn = self.steps[control][:2]
            (down if sense < 0 else up)[weight] = abs(topp - topn)
        self.down = [down[1 << shift] for shift in range(BITS - 2, -1, -1)]
        self.up   = [up[1 << shift] for shift in range(BITS - 2, -1, -1)]

    def worst_half(self):
        groups = [side + name for side in SIDES for name in HALVES]
        return max(groups, key=lambda net: (abs(self.error[net]), net))

    def inl_peak(self, side):
        return sum(abs(self.error[side + name]) for name in HALVES)

    def settling(self):
        """Largest late movement of a top plate, in the average LSB."""
        late = max(max(abs(values[2]), abs(values[3])) for values in self.steps.values())
        return late / ((self.lsb["P"] + self.lsb["N"]) / 2)


# ------------------------------------------------------------------ transfer
def transitions(down, up):
    """Input of each code transition, 1 to 2**bits - 1, from the decision steps.

    The first decision is on the sampled input. After decision i the
    residue moves by down[i] when it was high and by up[i] when low, and
    the next decision compares it with zero.
    """
    if len(down) != BITS - 1 or len(up) != BITS - 1:
        raise Failure(f"{len(down)} and {len(up)} decision steps, not {BITS - 1} each")
    edges = []
    for code in range(1, 1 << BITS):
        lowest = (code & -code).bit_length()
        shared = BITS - lowest
        level = 0.0
        for index in range(shared):
            if code >> (BITS - 1 - index) & 1:
                level += down[index]
            else:
                level -= up[index]
        edges.append(level)
    return edges


def dnl(edges):
    """DNL of every inner code against the end-point LSB: (code, DNL) pairs."""
    span = edges[-1] - edges[0]
    codes = len(edges) - 1
    if span <= 0:
        raise Failure("the last transition is not above the first")
    lsb = span / codes
    return [(code, (edges[code] - edges[code - 1]) / lsb - 1) for code in range(1, codes + 1)], lsb


def worst_code(table):
    return max(table, key=lambda item: (abs(item[1]), -item[0]))


# ------------------------------------------------------------------ report
def figure(name, value):
    print(f"{name} = {round(value, 9) + 0.0:.6g}")


def report(weights):
    edges = transitions(weights.down, weights.up)
    table, lsb = dnl(edges)
    code, value = worst_code(table)
    settling = weights.settling()
    if settling > SETTLED:
        raise Failure(f"a top plate still moves by {settling:.4g} LSB at the end of its step, "
                      f"more than {SETTLED}")

    for side in SIDES:
        print(f"{side} side LSB {weights.lsb[side] * 1e3:.6f} mV, other plate share "
              f"{round(weights.crosstalk[side], 6) + 0.0:.6f}")
    for net in [side + name for side in SIDES for name in IDEAL]:
        print(f"weight {net} {weights.weight[net]:.6f} error {round(weights.error[net], 6) + 0.0:+.6f}")
    for index, (down, up) in enumerate(zip(weights.down, weights.up)):
        size = 1 << (BITS - 2 - index)
        print(f"decision {size} down {down / lsb:.6f} up {up / lsb:.6f}")

    half = weights.worst_half()
    print(f"worst half group {half}, worst DNL at code {code}")
    figure("dnl_lsb", abs(value))
    figure("dnl_signed_lsb", value)
    figure("weight_error_lsb", abs(weights.error[half]))
    figure("weight_error_signed_lsb", weights.error[half])
    for side in SIDES:
        figure(f"inl_peak_{side.lower()}_lsb", weights.inl_peak(side))
    figure("inl_peak_lsb", max(weights.inl_peak(side) for side in SIDES))
    for name, label in (("H", "half_unit"), ("T", "termination")):
        net = max((side + name for side in SIDES), key=lambda net: (abs(weights.error[net]), net))
        figure(f"{label}_error_lsb", weights.error[net])
    figure("settling_lsb", settling)


# ------------------------------------------------------------------ main
def main(argv):
    report(Weights(read_steps(log_path(argv, "weights.py"))))
    return 0


if __name__ == "__main__":
    run("weights", main)
