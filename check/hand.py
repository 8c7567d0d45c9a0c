# ------------------------------------------------------------------
# hand.py  shared parts of the hand checks
# ------------------------------------------------------------------
import argparse
import ast
import csv
import json
import math
import operator
import re
import sys
import traceback
from pathlib import Path

LOW  = 0.7
HIGH = 1.4

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Only the nominal term counts: a bare number, or a braced one with a
# zero corner shift. The Monte Carlo term after it has zero mean.
VALUE = re.compile(
    rf"(?:(?P<bare>{NUMBER})"
    rf"|\{{\s*(?P<braced>{NUMBER})\s*(?:\+\s*corner_factor\s*\*\s*0+(?:\.0*)?\s*)?\}})"
    rf"\s*(?:\+\s*process_mc_factor\b.*)?")


# arithmetic that the model expressions may use
OPERATORS = {
    ast.Add:  operator.add,
    ast.Sub:  operator.sub,
    ast.Mult: operator.mul,
    ast.Div:  operator.truediv,
    ast.Pow:  operator.pow,
    ast.USub: operator.neg,
    ast.UAdd: operator.pos,
}


class Failure(Exception):
    pass


# option types
def positive_float(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive number: {text}")
    return value


def device_name(text):
    if not re.fullmatch(r"[A-Za-z0-9_]+", text):
        raise argparse.ArgumentTypeError(f"not a device name: {text}")
    return text.lower()


def positive_int(text):
    value = int(text)
    if value <= 0:
        raise argparse.ArgumentTypeError(f"not a positive count: {text}")
    return value


# a file's text, or a failure that names it
def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise Failure(f"{what} {path} missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"{what} {path} unreadable ({error})")


# measured figure
def read_figure(path, name):
    text = read_text(path, "report")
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


# one corner's value of a row, from signoff's spec/values.csv
def read_value(path, row, where, signed=False):
    text = read_text(path, "values")

    records = list(csv.reader(text.splitlines()))
    if not records or records[0][:3] != ["row", "where", "value"]:
        raise Failure(f"values {path} does not start with row,where,value")
    found = [record for record in records[1:] if record[:2] == [row, where]]
    if not found:
        raise Failure(f"row {row} at {where} missing from {path}")
    if len(found) > 1:
        raise Failure(f"row {row} at {where} given {len(found)} times in {path}")
    try:
        value = float(found[0][2])
    except (IndexError, ValueError):
        raise Failure(f"row {row} at {where} in {path} is not a number: {found[0][2:3]}")
    if not math.isfinite(value):
        raise Failure(f"row {row} at {where} in {path} is not finite: {value!r}")
    if not signed and value <= 0:
        raise Failure(f"row {row} at {where} in {path} is not positive: {value!r}")
    if signed and value == 0:
        raise Failure(f"row {row} at {where} in {path} is exactly zero, so no sign can be compared")
    return value


# model files
def models_folder(path):
    folder = Path(path)
    if not folder.exists():
        raise Failure(f"models folder {folder} missing")
    if not folder.is_dir():
        raise Failure(f"models path {folder} is not a folder")
    return folder


def read_model(path):
    return read_text(path, "model file")


def read_parameter(folder, file, name):
    path = folder / file
    text = read_model(path)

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


# table and verdict
def print_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(3)]
    for row in rows:
        print("  ".join(field.ljust(size) for field, size in zip(row, widths)) + "  " + row[3])


# A table with its names on the left and its numbers right-aligned
def print_columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join([row[0].ljust(widths[0])] +
                        [field.rjust(size) for field, size in zip(row[1:], widths[1:])]))


def window_row(ratio):
    return ("ratio", f"{ratio:.4g}", "-", f"window {LOW:g} to {HIGH:g}")


def check_window(ratio):
    if not LOW <= ratio <= HIGH:
        raise Failure(f"measured/expected {ratio:.4g} outside {LOW:g} to {HIGH:g}")


# entry point
def run(name, main):
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"{name}: FAIL  {failure}")
        sys.exit(1)
    except Exception as error:
        traceback.print_exc()
        print(f"{name}: FAIL  internal error: {error!r}")
        sys.exit(1)
