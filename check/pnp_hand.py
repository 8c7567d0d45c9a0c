#!/usr/bin/env python3
# ------------------------------------------------------------------
# pnp_hand.py  pnp Vbe at 1 uA against the model card
# ------------------------------------------------------------------
import argparse
import ast
import math
import re
from pathlib import Path

from hand import (OPERATORS, Failure, device_name, models_folder, positive_float, print_table,
                  read_figure, read_model, read_parameter, read_text, run)

BJT_FILE     = "models_bjt.spice"
GLOBAL_FILE  = "models_global.spice"
CORNER_FILES = ("parameters_fet_tt.spice", "parameters_res_nom.spice")

# A factor of two in current moves Vbe by VT ln 2 = 17.9 mV at 27 C,
# far outside the 2 mV window. The hand value follows every DC term of
# the card but the NF and IKF temperature terms and RC, which move Vbe
# by less than 0.05 mV together.
TOLERANCE   = 2.0       # mV
TEMPERATURE = 27.0      # C

# ngspice's constants
BOLTZMANN = 1.38064852e-23
CHARGE    = 1.6021766208e-19
KELVIN    = 273.15

# The mismatch draws have zero mean and are off in the tt run.
MISMATCH = {"mm_is": 0.0, "mm_bf": 0.0}

CARD = ("is", "nf", "bf", "ise", "ne", "var", "ikf", "re", "rb", "tref", "eg", "xti", "xtb")

ASSIGNMENT = re.compile(r"(?<![\w.])(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s'{}=]+)")
OPEN_VALUE = re.compile(r"(?<![\w.])(\w+)\s*=\s*(['{])")
NUMBER     = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------ model text
def statements(text):
    """Lines with comments dropped and a continuation's + taken off, each with its number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip().lower()
        if line.startswith("+"):
            line = line[1:].strip()
        if line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def assignments(path, lines):
    """Every name = value of the lines, with its line number; an unclosed quote or brace fails."""
    found = {}
    for number, line in lines:
        matched = {match.start() for match in ASSIGNMENT.finditer(line)}
        for match in OPEN_VALUE.finditer(line):
            if match.start() not in matched:
                raise Failure(f"{match.group(1)} at {path}:{number} has an unclosed {match.group(2)}")
        for match in ASSIGNMENT.finditer(line):
            name, value = match.group(1), match.group(2)
            if value[0] in "'{":
                value = value[1:-1]
            found.setdefault(name, []).append((value.strip(), number))
    return found


def subcircuit(folder, device):
    path = folder / BJT_FILE
    lines = statements(read_model(path))
    body = None
    for index, (number, line) in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == device:
            if body is not None:
                raise Failure(f"subcircuit {device} defined twice in {path}")
            end = next((later for later in range(index + 1, len(lines))
                        if lines[later][1].split()[0] in (".ends", ".subckt")), None)
            if end is None or lines[end][1].split()[0] != ".ends":
                raise Failure(f"subcircuit {device} at {path}:{number} has no .ends")
            body = lines[index + 1:end]
    if body is None:
        raise Failure(f"subcircuit {device} not found in {path}")
    models = [line for _, line in body if line.startswith(".model")]
    if len(models) != 1:
        raise Failure(f"subcircuit {device} in {path} holds {len(models)} model cards, not 1")
    return path, assignments(path, body)


# ------------------------------------------------------------------ expressions
class Scope:
    """Names of the subcircuit first, then the global parameters, then the tt corner files."""

    def __init__(self, folder, device):
        self.folder = folder
        self.path, self.local = subcircuit(folder, device)
        global_path = folder / GLOBAL_FILE
        self.global_path = global_path
        self.shared = assignments(global_path, statements(read_model(global_path)))
        self.values = dict(MISMATCH)
        self.busy = set()

    def value(self, name):
        if name in self.values:
            return self.values[name]
        if name in self.busy:
            raise Failure(f"{name} is defined through itself")
        self.busy.add(name)
        for path, table in ((self.path, self.local), (self.global_path, self.shared)):
            if name in table:
                given = table[name]
                if len({text for text, _ in given}) > 1:
                    listing = ", ".join(str(number) for _, number in given)
                    raise Failure(f"{name} given with different values in {path} (lines {listing})")
                text, number = given[0]
                result = self.evaluate(text, name, path, number)
                break
        else:
            result = self.corner(name)
        self.busy.discard(name)
        self.values[name] = result
        return result

    def corner(self, name):
        missing = []
        for file in CORNER_FILES:
            try:
                return read_parameter(self.folder, file, name)
            except Failure as failure:
                if not str(failure).startswith(f"{name} not found"):
                    raise
                missing.append(file)
        raise Failure(f"{name} not found in {BJT_FILE}, {GLOBAL_FILE} or {', '.join(missing)}")

    def evaluate(self, text, name, path, number):
        try:
            tree = ast.parse(text.replace("^", "**"), mode="eval")
        except SyntaxError:
            raise Failure(f"{name} at {path}:{number} is not an expression: {text!r}")

        def walk(node):
            if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                    and not isinstance(node.value, bool):
                return float(node.value)
            if isinstance(node, ast.Name):
                return self.value(node.id)
            if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
                return OPERATORS[type(node.op)](walk(node.operand))
            raise Failure(f"{name} at {path}:{number} uses {ast.unparse(node)!r}, "
                          f"which the hand check does not evaluate")

        try:
            result = walk(tree.body)
        except (ZeroDivisionError, OverflowError):
            raise Failure(f"{name} at {path}:{number} cannot be evaluated: {text!r}")
        if not math.isfinite(result):
            raise Failure(f"{name} at {path}:{number} is not finite: {text!r}")
        return result


# ------------------------------------------------------------------ hand value
def hand_vbe(card, current):
    """Vbe in V of the Gummel-Poon card with base and collector at 0 V and the emitter forced."""
    temp = TEMPERATURE + KELVIN
    nominal = card["tref"] + KELVIN
    vt = BOLTZMANN * temp / CHARGE
    ratio = temp / nominal
    factlog = (ratio - 1) * card["eg"] / vt + card["xti"] * math.log(ratio)
    saturation = card["is"] * math.exp(factlog)
    gain = card["bf"] * ratio ** card["xtb"]
    leakage = card["ise"] * math.exp(factlog / card["ne"]) / ratio ** card["xtb"]
    inverse_var = 1 / card["var"] if card["var"] else 0.0
    inverse_ikf = 1 / card["ikf"] if card["ikf"] else 0.0

    def currents(vbe):
        forward = saturation * math.expm1(vbe / (card["nf"] * vt))
        charge = 1 / (1 - vbe * inverse_var)
        charge *= (1 + math.sqrt(max(0.0, 1 + 4 * forward * inverse_ikf))) / 2
        base = forward / gain + leakage * math.expm1(vbe / (card["ne"] * vt))
        return forward / charge, base

    # bisection on the inner junction, which the VAR term bounds below VAR
    low, high = 0.0, min(1.5, 0.99 * card["var"]) if card["var"] > 0 else 1.5
    for _ in range(200):
        middle = (low + high) / 2
        collector, base = currents(middle)
        if collector + base < current:
            low = middle
        else:
            high = middle
    collector, base = currents(low)
    if abs(collector + base - current) > 1e-6 * current:
        raise Failure(f"no Vbe below {high:.3f} V carries {current:g} A")
    return low + current * card["re"] + base * card["rb"], saturation, gain, vt


# ------------------------------------------------------------------ measured value
def read_log(report, bench, corner, figure):
    path = Path(report).parent / "spec" / bench / corner / "run.log"
    text = read_text(path, "run log")

    temperatures = re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)
    if len(set(temperatures)) != 1:
        raise Failure(f"run log {path} gives {len(set(temperatures))} analysis temperatures, not 1")
    if abs(float(temperatures[0]) - TEMPERATURE) > 1e-6:
        raise Failure(f"run log {path} is at {float(temperatures[0]):g} C, not {TEMPERATURE:g} C")

    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(figure)}\s*=", line)]
    if not lines:
        raise Failure(f"{figure} missing from {path}")
    if len(lines) > 1:
        raise Failure(f"{figure} printed {len(lines)} times in {path}")
    match = re.fullmatch(rf"\s*{re.escape(figure)}\s*=\s*({NUMBER})\s*", lines[0])
    if not match:
        raise Failure(f"{figure} in {path} is not a number: {lines[0].strip()!r}")
    return float(match.group(1)), path


def main(argv):
    parser = argparse.ArgumentParser(prog="pnp_hand.py")
    parser.add_argument("--report", required=True)
    parser.add_argument("--models", required=True)
    parser.add_argument("--device", type=device_name, default="sky130_fd_pr__pnp_05v5_w0p68l0p68")
    parser.add_argument("--current", type=positive_float, default=1e-6)
    parser.add_argument("--row", default="pnp_vbe")
    parser.add_argument("--bench", default="pnp")
    parser.add_argument("--figure", default="vbe_mv")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    # measured, tt only: the report keeps the row's worst corner
    read_figure(args.report, f"spec.{args.row}")
    measured, log = read_log(args.report, args.bench, args.corner, args.figure)

    # model card
    scope = Scope(models_folder(args.models), args.device)
    card = {name: scope.value(name) for name in CARD}
    for name in ("is", "nf", "bf", "ne"):
        if card[name] <= 0:
            raise Failure(f"{name} of {args.device} is not positive: {card[name]:g}")

    # hand value and window
    vbe, saturation, gain, vt = hand_vbe(card, args.current)
    expected = 1000 * vbe
    error = measured - expected

    print_table([
        ("is",         f"{card['is']:.6g}",   "A",  f"at tref {card['tref']:g} C, {BJT_FILE}"),
        ("is at 27 C", f"{saturation:.6g}",   "A",  f"eg {card['eg']:g}, xti {card['xti']:g}"),
        ("nf",         f"{card['nf']:.6g}",   "-",  BJT_FILE),
        ("bf at 27 C", f"{gain:.6g}",         "-",  f"xtb {card['xtb']:g}"),
        ("var",        f"{card['var']:.6g}",  "V",  BJT_FILE),
        ("ikf",        f"{card['ikf']:.6g}",  "A",  BJT_FILE),
        ("vt",         f"{1000 * vt:.6g}",    "mV", f"{TEMPERATURE:g} C"),
        ("hand vbe",   f"{expected:.6g}",     "mV", f"{args.current:g} A into the emitter"),
        ("measured",   f"{measured:.6g}",     "mV", str(log)),
        ("error",      f"{error:+.4g}",       "mV", f"window +-{TOLERANCE:g} mV"),
    ])

    if abs(error) > TOLERANCE:
        raise Failure(f"measured {measured:.6g} mV is {error:+.4g} mV from the hand {expected:.6g} mV "
                      f"(window +-{TOLERANCE:g} mV)")
    print("pnp_hand: pass")
    return 0


if __name__ == "__main__":
    run("pnp_hand", main)
