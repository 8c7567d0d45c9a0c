#!/usr/bin/env python3
# ------------------------------------------------------------------
# probit.py  comparator noise from the noise bench's decisions
# ------------------------------------------------------------------
import math
import re
from pathlib import Path

from postlog import Failure, log_path, number, read_log, run

MIN_INPUTS      = 5
MIN_MIXED       = 2
ITERATIONS      = 100
SPLIT_FLOOR     = 1e-5
UNDECIDED_SHARE = 0.01

DECISION = re.compile(r"decision\s+input=(?P<input>\S+)\s+split=(?P<split>\S+)")
SUMMARY  = re.compile(r"probit\s+input=(?P<input>\S+)\s+vin=(?P<vin>\S+)\s+total=(?P<total>\S+)")


# ------------------------------------------------------------------ log
def read_count(text, what, where):
    value = number(text, what, where)
    if value < 0 or value != int(value):
        raise Failure(f"{where}: {what} is not a count: {text!r}")
    return int(value)


def parse(pattern, line, kind, where):
    match = pattern.fullmatch(line.strip())
    if not match:
        raise Failure(f"{where} is not a {kind} line: {line.strip()!r}")
    return match


# A split within SPLIT_FLOOR of zero still counts by its sign. At ss_hot
# the latch's gain from the input is only about 120 at the read time, so
# about 3e-4 of the decisions near the threshold land there, and only a
# share above UNDECIDED_SHARE is taken for a latch that does not regenerate.
def read_decisions(path):
    """(input in V, high decisions, decisions) for each input, and the undecided count."""
    path = Path(path)
    text = read_log(path)

    splits = {}
    first = {}
    points = {}
    undecided = 0
    for row, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{row}"
        if line.startswith("decision"):
            match = parse(DECISION, line, "decision", where)
            index = read_count(match["input"], "input index", where)
            split = number(match["split"], "split", where)
            if index in points:
                raise Failure(f"{where}: decision for input {index} after its probit line")
            splits.setdefault(index, []).append(split)
            first.setdefault(index, where)

        elif line.startswith("probit"):
            match = parse(SUMMARY, line, "probit", where)
            index = read_count(match["input"], "input index", where)
            vin = number(match["vin"], "input", where)
            total = read_count(match["total"], "total", where)
            if index in points:
                raise Failure(f"{where}: input {index} given twice")
            logged = splits.get(index, [])
            if len(logged) != total:
                raise Failure(f"{where}: input {index} at {vin:g} V: {len(logged)} decisions logged, "
                              f"the deck ran {total}")
            if total == 0:
                raise Failure(f"{where}: no decisions at {vin:g} V")
            high = sum(split > 0 for split in logged)
            undecided += sum(abs(split) < SPLIT_FLOOR for split in logged)
            points[index] = (vin, high, total)

    for index, where in first.items():
        if index not in points:
            raise Failure(f"{where}: decision for input {index}, which has no probit line")
    if len(points) < MIN_INPUTS:
        raise Failure(f"log {path} holds {len(points)} probit inputs, fewer than {MIN_INPUTS}")
    decisions = sum(total for _, _, total in points.values())
    if undecided > UNDECIDED_SHARE * decisions:
        raise Failure(f"{undecided} of {decisions} decisions left XN - XP within {1e6 * SPLIT_FLOOR:g} uV "
                      f"of zero, more than {100 * UNDECIDED_SHARE:g} %")
    return sorted(points.values()), undecided


def read_points(path):
    """(input in V, high decisions, decisions) for each input of a log."""
    return read_decisions(path)[0]


# ------------------------------------------------------------------ fit
def cdf(z):
    return 0.5 * math.erfc(-z / math.sqrt(2))


def pdf(z):
    return math.exp(-z * z / 2) / math.sqrt(2 * math.pi)


def likelihood(points, a, b):
    value = 0.0
    for x, high, total in points:
        p = min(max(cdf(a + b * x), 1e-300), 1 - 1e-16)
        value += high * math.log(p) + (total - high) * math.log(1 - p)
    return value


def information(points, a, b):
    """Gradient and Fisher information of the log-likelihood in (a, b)."""
    gradient = [0.0, 0.0]
    matrix = [[0.0, 0.0], [0.0, 0.0]]
    for x, high, total in points:
        z = a + b * x
        p = min(max(cdf(z), 1e-300), 1 - 1e-16)
        density = pdf(z)
        score = density * (high - total * p) / (p * (1 - p))
        weight = total * density * density / (p * (1 - p))
        for i, term in enumerate((1.0, x)):
            gradient[i] += score * term
            for j, other in enumerate((1.0, x)):
                matrix[i][j] += weight * term * other
    return gradient, matrix


def fit(points):
    """Threshold, sigma and sigma's standard error, all in V, by maximum likelihood."""
    points = sorted(points)
    if not any(high for _, high, _ in points):
        raise Failure("no high decision at any input")
    if all(high == total for _, high, total in points):
        raise Failure("no low decision at any input")
    mixed = sum(0 < high < total for _, high, total in points)
    if mixed < MIN_MIXED:
        raise Failure(f"{mixed} inputs with both decisions, fewer than {MIN_MIXED}: sigma is not bounded")

    # inputs scaled to the sweep
    inputs = [x for x, _, _ in points]
    if inputs[0] == inputs[-1]:
        raise Failure(f"every input is at {inputs[0]:g} V")
    centre = (inputs[0] + inputs[-1]) / 2
    scale = (inputs[-1] - inputs[0]) / 2
    scaled = [((x - centre) / scale, high, total) for x, high, total in points]

    a, b = 0.0, 1.0
    value = likelihood(scaled, a, b)
    for _ in range(ITERATIONS):
        gradient, matrix = information(scaled, a, b)
        determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
        if determinant <= 0:
            raise Failure("the fit's information matrix is singular")
        step_a = (matrix[1][1] * gradient[0] - matrix[0][1] * gradient[1]) / determinant
        step_b = (matrix[0][0] * gradient[1] - matrix[1][0] * gradient[0]) / determinant
        length = 1.0
        while True:
            trial = likelihood(scaled, a + length * step_a, b + length * step_b)
            if trial >= value or length < 1e-6:
                break
            length /= 2
        a, b, value = a + length * step_a, b + length * step_b, trial
        if abs(length * step_a) < 1e-12 and abs(length * step_b) < 1e-12:
            break
    else:
        raise Failure(f"the fit did not converge in {ITERATIONS} steps")

    if b <= 0:
        raise Failure("high decisions fall as the input rises")
    _, matrix = information(scaled, a, b)
    determinant = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    variance_b = matrix[0][0] / determinant
    sigma = scale / b
    return centre - a * scale / b, sigma, sigma * math.sqrt(variance_b) / b


# ------------------------------------------------------------------ main
def main(argv):
    points, undecided = read_decisions(log_path(argv, "probit.py"))
    threshold, sigma, error = fit(points)
    print(f"noise_uv = {1e6 * sigma:.6g}")
    print(f"noise_error_uv = {1e6 * error:.6g}")
    print(f"noise_threshold_uv = {1e6 * threshold:.6g}")
    print(f"noise_decisions = {sum(total for _, _, total in points)}")
    print(f"noise_undecided = {undecided}")
    return 0


if __name__ == "__main__":
    run("probit", main)
