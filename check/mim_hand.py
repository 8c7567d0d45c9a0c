#!/usr/bin/env python3
# ------------------------------------------------------------------
# mim_hand.py  MiM ratio sigma against the model's mismatch
# ------------------------------------------------------------------
import argparse
import json
import math
import re
import sys
import traceback
from pathlib import Path

LOW  = 0.7
HIGH = 1.4

GLOBAL_FILE  = "models_global.spice"
NOMINAL_FILE = "parameters_cap_nom.spice"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Only the nominal term counts: a bare number, or a braced one with a
# zero corner shift. The Monte Carlo term after it has zero mean.
VALUE = re.compile(
    rf"(?:(?P<bare>{NUMBER})"
    rf"|\{{\s*(?P<braced>{NUMBER})\s*(?:\+\s*corner_factor\s*\*\s*0+(?:\.0*)?\s*)?\}})"
    rf"\s*(?:\+\s*process_mc_factor\b.*)?")


class Failure(Exception):
    pass


# option types
def positive_float(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number: {text}")
    return value


def positive_int(text):
    value = int(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive count: {text}")
    return value


# measured sigma
def read_figure(path, name):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise Failure(f"report {path} missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"report {path} unreadable ({error})")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise Failure(f"report {path} not valid JSON ({error})")

    if not isinstance(report, dict):
        raise Failure(f"report {path} is not a JSON object")
    figures = report.get("figures")
    if not isinstance(figures, dict):
        raise Failure(f"report {path} has no figures object")
    if name not in figures:
        raise Failure(f"figure {name} missing from {path}")

    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise Failure(f"figure {name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise Failure(f"figure {name} is not finite: {value!r}")
    if value <= 0:
        raise Failure(f"figure {name} is not positive: {value!r}")
    return float(value)


# model parameter
def read_parameter(folder, file, name):
    path = folder / file
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Failure(f"model file {path} missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"model file {path} unreadable ({error})")

    assignment = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*(.*)")
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("*"):
            continue
        match = assignment.search(line)
        if not match:
            continue
        expression = match.group(1).split(";", 1)[0].strip()
        value = VALUE.fullmatch(expression)
        if not value:
            raise Failure(f"{name} in {path}:{number} is not a plain number: {expression!r}")
        parsed = float(value.group("bare") or value.group("braced"))
        if not math.isfinite(parsed):
            raise Failure(f"{name} in {path}:{number} is not finite: {expression!r}")
        found.append((parsed, number))

    if not found:
        raise Failure(f"{name} not found in {path}")
    if len({value for value, _ in found}) > 1:
        listing = ", ".join(f"{value:g} at line {number}" for value, number in found)
        raise Failure(f"{name} given with different values in {path} ({listing})")
    return found[0][0]


def main(argv):
    parser = argparse.ArgumentParser(prog="mim_hand.py")
    parser.add_argument("--report", required=True)
    parser.add_argument("--models", required=True)
    parser.add_argument("--unit", nargs=2, type=positive_float, default=[3.0, 3.0],
                        metavar=("W", "L"))
    parser.add_argument("--groups", nargs=2, type=positive_int, default=[8, 1],
                        metavar=("N", "M"))
    parser.add_argument("--figure", default="spec.mim_ratio_sigma")
    args = parser.parse_args(argv)

    measured = read_figure(args.report, args.figure)

    # model parameters
    folder = Path(args.models)
    if not folder.exists():
        raise Failure(f"models folder {folder} missing")
    if not folder.is_dir():
        raise Failure(f"models path {folder} is not a folder")
    mismatch = read_parameter(folder, GLOBAL_FILE, "sw_mm_cmim")
    shrink   = read_parameter(folder, NOMINAL_FILE, "sw_cap_mim_dw")
    if mismatch <= 0:
        raise Failure(f"sw_mm_cmim is not positive: {mismatch:g}")

    # hand sigma, um and percent
    width  = args.unit[0] + shrink * 1e6
    length = args.unit[1] + shrink * 1e6
    if width <= 0 or length <= 0:
        raise Failure(f"unit {width:g} x {length:g} um after sw_cap_mim_dw is not positive")
    area         = width * length
    unit_sigma   = 100 * mismatch / math.sqrt(area)
    count, other = args.groups
    expected     = unit_sigma * math.sqrt(1 / count + 1 / other)
    ratio        = measured / expected

    # aligned table
    rows = [
        ("sw_mm_cmim",     f"{mismatch:.6g}", "-",   GLOBAL_FILE),
        ("sw_cap_mim_dw",  f"{shrink:.6g}",   "m",   NOMINAL_FILE),
        ("unit area",      f"{area:.6g}",     "um2", f"{width:g} x {length:g} um"),
        ("expected sigma", f"{expected:.6g}", "%",   f"{count} vs {other} units"),
        ("measured sigma", f"{measured:.6g}", "%",   args.figure),
        ("ratio",          f"{ratio:.4g}",    "-",   f"window {LOW:g} to {HIGH:g}"),
    ]
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    for row in rows:
        print("  ".join(field.ljust(size) for field, size in zip(row, widths)) + "  " + row[3])

    # verdict
    if not LOW <= ratio <= HIGH:
        raise Failure(f"measured/expected {ratio:.4g} outside {LOW:g} to {HIGH:g}")
    print("mim_hand: pass")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"mim_hand: FAIL  {failure}")
        sys.exit(1)
    except Exception as error:
        traceback.print_exc()
        print(f"mim_hand: FAIL  internal error: {error!r}")
        sys.exit(1)
