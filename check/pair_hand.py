#!/usr/bin/env python3
# ------------------------------------------------------------------
# pair_hand.py  pair offset sigma against the model's Vth mismatch
# ------------------------------------------------------------------
import argparse
import ast
import math
import re

from hand import (OPERATORS, Failure, check_window, device_name, models_folder, positive_float,
                  positive_int, print_table, read_figure, read_model, read_parameter, run, window_row)

GLOBAL_FILE  = "models_global.spice"
FET_FILE     = "models_fet.spice"
LIBRARY_FILE = "sky130.lib.spice"


# ------------------------------------------------------------------ netlist text
def subcircuit(path, name):
    """Logical lines of one subcircuit, each a list of (line number, text)."""
    text = read_model(path)
    lines = []
    start = None
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r";|\s\$", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()

        if words[0] == ".subckt":
            if inside:
                raise Failure(f"subcircuit {name} at {path}:{start} is not closed before line {number}")
            if len(words) > 1 and words[1] == name:
                if start is not None:
                    raise Failure(f"subcircuit {name} defined twice in {path} (lines {start} and {number})")
                start = number
                inside = True
            continue
        if not inside:
            continue
        if words[0] == ".ends":
            inside = False
        elif line.startswith("+") and lines:
            lines[-1].append((number, line[1:].strip()))
        else:
            lines.append([(number, line)])

    if start is None:
        raise Failure(f"subcircuit {name} not found in {path}")
    if inside:
        raise Failure(f"subcircuit {name} at {path}:{start} has no .ends")
    return lines


def joined(segments):
    """Text of a logical line and the offset where each segment begins."""
    text = ""
    offsets = []
    for number, part in segments:
        offsets.append((len(text), number))
        text += part + " "
    return text, offsets


def line_at(offsets, position):
    return [number for offset, number in offsets if offset <= position][-1]


def assignment(lines, name, path):
    """The one value given to name in the subcircuit, with its line number."""
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*")
    found = []
    for segments in lines:
        text, offsets = joined(segments)
        for match in pattern.finditer(text):
            number = line_at(offsets, match.start())
            rest = text[match.end():]
            if rest.startswith("{"):
                depth = 0
                for end, character in enumerate(rest):
                    depth += {"{": 1, "}": -1}.get(character, 0)
                    if depth == 0:
                        break
                if depth:
                    raise Failure(f"{name} at {path}:{number} has an unclosed brace")
                value = rest[1:end]
            elif rest.startswith("'"):
                end = rest.find("'", 1)
                if end < 0:
                    raise Failure(f"{name} at {path}:{number} has an unclosed quote")
                value = rest[1:end]
            else:
                value = rest.split()[0] if rest.split() else ""
            found.append((value, number))
    if len(found) > 1:
        listing = ", ".join(str(number) for _, number in found)
        raise Failure(f"{name} given {len(found)} times in {path} (lines {listing})")
    return found[0] if found else None


def parse(text, what, path, number):
    try:
        return ast.parse(text.strip(), mode="eval").body
    except SyntaxError:
        raise Failure(f"{what} at {path}:{number} does not parse: {text.strip()!r}")


# ------------------------------------------------------------------ expression trees
def terms(node, sign=1):
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub)):
        right = sign if isinstance(node.op, ast.Add) else -sign
        return terms(node.left, sign) + terms(node.right, right)
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        return terms(node.operand, -sign if isinstance(node.op, ast.USub) else sign)
    return [(sign, node)]


def factors(node, power=1):
    if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Mult, ast.Div)):
        right = power if isinstance(node.op, ast.Mult) else -power
        return factors(node.left, power) + factors(node.right, right)
    return [(node, power)]


def names(node):
    return {child.id for child in ast.walk(node) if isinstance(child, ast.Name)}


def calls(node):
    return {child.func.id for child in ast.walk(node)
            if isinstance(child, ast.Call) and isinstance(child.func, ast.Name)}


def describe(node):
    if isinstance(node, ast.Name):
        return f"name {node.id}"
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
        return f"function {node.func.id}"
    if isinstance(node, (ast.BinOp, ast.UnaryOp)):
        return f"operator {type(node.op).__name__}"
    return f"{type(node).__name__} {ast.unparse(node)!r}"


def evaluate(node, values, what, path, number):
    """Numbers, + - * / ** and the names in values, nothing else."""
    def walk(node):
        if (isinstance(node, ast.Constant) and isinstance(node.value, (int, float))
                and not isinstance(node.value, bool)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return values[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise Failure(f"{what} at {path}:{number} uses {describe(node)}, "
                      f"which is not evaluated (only numbers, + - * / ** and {', '.join(values)})")

    try:
        value = walk(node)
    except (ZeroDivisionError, OverflowError) as error:
        raise Failure(f"{what} at {path}:{number} cannot be evaluated ({error})")
    if not isinstance(value, float) or not math.isfinite(value):
        raise Failure(f"{what} at {path}:{number} gives {value!r}, not a finite number")
    return value


def product(items):
    node = ast.Constant(1.0)
    for item, power in items:
        node = ast.BinOp(node, ast.Mult() if power > 0 else ast.Div(), item)
    return node


# ------------------------------------------------------------------ mismatch draw
def is_name(node, name):
    return isinstance(node, ast.Name) and node.id == name


def is_call(node, name):
    return (isinstance(node, ast.Call) and is_name(node.func, name) and not node.keywords)


def is_unit_gaussian(node):
    if not is_call(node, "agauss") or len(node.args) != 3:
        return False
    if not all(isinstance(arg, ast.Constant) and isinstance(arg.value, (int, float))
               for arg in node.args):
        return False
    mean, variation, sigmas = (arg.value for arg in node.args)
    return mean == 0 and sigmas != 0 and variation / sigmas == 1


def is_area_root(node):
    if not is_call(node, "sqrt") or len(node.args) != 1:
        return False
    inside = factors(node.args[0])
    labels = [item.id if isinstance(item, ast.Name) and power == 1 else "" for item, power in inside]
    return sorted(labels) == ["l", "mult", "w"]


def draw_gain(expression, draw, what, path, number):
    """Factor on the unit draw A*AGAUSS/sqrt(l*w*mult) in the expression that holds it."""
    carriers = [(sign, term) for sign, term in terms(expression) if draw in names(term)]
    if len(carriers) != 1:
        raise Failure(f"{what} at {path}:{number} does not hold {draw} in exactly one term")
    for _, term in terms(expression):
        if draw not in names(term) and "agauss" in calls(term):
            raise Failure(f"{what} at {path}:{number} has a second AGAUSS draw")
    sign, term = carriers[0]

    # draw factors
    wanted = {
        draw:              (1,  lambda node: is_name(node, draw)),
        "mismatch_factor": (1,  lambda node: is_name(node, "mismatch_factor")),
        "mc_mm_switch":    (1,  lambda node: is_name(node, "mc_mm_switch")),
        "agauss(0,1,1)":   (1,  is_unit_gaussian),
        "sqrt(l*w*mult)":  (-1, is_area_root),
    }
    rest = []
    seen = set()
    for item, power in factors(term):
        for label, (wanted_power, test) in wanted.items():
            if label not in seen and power == wanted_power and test(item):
                seen.add(label)
                break
        else:
            rest.append((item, power))
    missing = [label for label in wanted if label not in seen]
    if missing:
        raise Failure(f"mismatch term in {what} at {path}:{number} lacks {', '.join(missing)}")
    return sign, product(rest)


def mismatch_gain(folder, device, width, length):
    """Return g, the factor on A/sqrt(W L) for one finger, and where it was read."""
    path = folder / FET_FILE
    subckt = f"sky130_fd_pr__{device}"
    draw = f"sw_mm_vth0_{subckt}"
    lines = subcircuit(path, subckt)
    geometry = {"l": length, "w": width}

    # where the draw is made
    uses = sum(len(re.findall(rf"(?<![\w.]){re.escape(draw)}(?!\w)", joined(segments)[0]))
               for segments in lines)
    if uses != 1:
        raise Failure(f"{draw} used {uses} times in subcircuit {subckt}, not once")
    found = assignment(lines, "delvto", path)
    if found is None:
        raise Failure(f"subcircuit {subckt} in {path} has no delvto")
    text, delvto_line = found
    delvto = parse(text, "delvto", path, delvto_line)

    # draw made inside delvto itself (pfet_01v8)
    # The process terms added to the draw are left out, so the draw's
    # own factors stand in for swx_vth.
    if draw in names(delvto):
        sign, rest = draw_gain(delvto, draw, "delvto", path, delvto_line)
        gain = sign * evaluate(rest, geometry, "delvto", path, delvto_line)
        return gain, f"{FET_FILE}:{delvto_line}"

    # draw made in swx_vth, scaled by delvto (nfet_01v8)
    found = assignment(lines, "swx_vth", path)
    if found is None:
        raise Failure(f"{draw} in subcircuit {subckt} is in neither delvto nor swx_vth")
    text, swx_line = found
    swx_vth = parse(text, "swx_vth", path, swx_line)
    if draw not in names(swx_vth):
        raise Failure(f"{draw} in subcircuit {subckt} is in neither delvto nor swx_vth")
    sign, rest = draw_gain(swx_vth, draw, "swx_vth", path, swx_line)
    inner = sign * evaluate(rest, geometry, "swx_vth", path, swx_line)

    # slope of delvto in swx_vth, checked for a straight line
    points = [evaluate(delvto, {"swx_vth": float(x), **geometry}, "delvto", path, delvto_line)
              for x in (0, 1, 2)]
    slope = points[1] - points[0]
    if not math.isclose(points[2] - points[1], slope, rel_tol=1e-9, abs_tol=1e-12):
        raise Failure(f"delvto at {path}:{delvto_line} is not linear in swx_vth")
    return inner * slope, f"{FET_FILE}:{swx_line} and {delvto_line}"


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="pair_hand.py")
    parser.add_argument("--report", required=True)
    parser.add_argument("--models", required=True)
    parser.add_argument("--device", type=device_name, default="nfet_01v8")
    parser.add_argument("--finger", nargs=2, type=positive_float, default=[2.0, 0.5],
                        metavar=("W", "L"))
    parser.add_argument("--fingers", type=positive_int, default=8, metavar="N")
    parser.add_argument("--figure", default="spec.pair_offset_sigma")
    args = parser.parse_args(argv)

    measured = read_figure(args.report, args.figure)

    # model parameters
    folder   = models_folder(args.models)
    draw     = f"sw_mm_vth0_sky130_fd_pr__{args.device}"
    constant = read_parameter(folder, GLOBAL_FILE, draw)
    factor   = read_parameter(folder, LIBRARY_FILE, "mismatch_factor")
    if constant <= 0:
        raise Failure(f"{draw} is not positive: {constant:g}")
    if factor <= 0:
        raise Failure(f"mismatch_factor is not positive: {factor:g}")
    width, length = args.finger
    gain, source  = mismatch_gain(folder, args.device, width, length)
    if gain == 0:
        raise Failure(f"no mismatch reaches delvto ({source})")

    # hand sigma in mV, one draw a finger
    count    = args.fingers
    plain    = 1000 * math.sqrt(2) * constant * factor / math.sqrt(width * length * count)
    expected = plain * abs(gain)
    ratio    = measured / expected

    print_table([
        (draw,              f"{constant:.6g}", "V um", GLOBAL_FILE),
        ("mismatch_factor", f"{factor:.6g}",   "-",    LIBRARY_FILE),
        ("delvto gain g",   f"{gain:.6g}",     "-",    f"{source}, {width:g} x {length:g} um"),
        ("plain Pelgrom",   f"{plain:.6g}",    "mV",   "pair, without g"),
        ("expected sigma",  f"{expected:.6g}", "mV",   f"pair, {count} fingers a device"),
        ("measured sigma",  f"{measured:.6g}", "mV",   args.figure),
        window_row(ratio),
    ])

    check_window(ratio)
    print("pair_hand: pass")
    return 0


if __name__ == "__main__":
    run("pair_hand", main)
