#!/usr/bin/env python3
# ------------------------------------------------------------------
# weights_cross.py  weights bench against the wiring capacitance sums
# ------------------------------------------------------------------
import argparse
import math
import re

import cdac_wiring
from hand import Failure, positive_float, print_columns, read_text, run

TOLERANCE = 0.005
ROUNDING  = 0.5e-6

WEIGHT = re.compile(r"weight\s+(?P<net>\w+)\s+(?P<weight>\S+)\s+error\s+(?P<error>\S+)")


# ------------------------------------------------------------------ bench
def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{where}: {what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise Failure(f"{where}: {what} is not finite: {text!r}")
    return value


def read_bench(path):
    """Each net's weight in LSB from the weights bench's post output."""
    text = read_text(path, "post log")

    weights = {}
    for index, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{index}"
        words = line.split()
        if line.strip().startswith("weights: FAIL"):
            raise Failure(f"{where}: the bench's script failed ({line.strip()})")
        if not words or words[0] != "weight":
            continue
        match = WEIGHT.fullmatch(line.strip())
        if not match:
            raise Failure(f"{where} is not 'weight NET W error E': {line.strip()!r}")
        net = match["net"].lower()
        if net in weights:
            raise Failure(f"{where}: net {net.upper()} weighed twice")
        weight = number(match["weight"], f"weight of {net.upper()}", where)
        number(match["error"], f"error of {net.upper()}", where)
        if weight <= 0:
            raise Failure(f"{where}: weight of {net.upper()} is not positive: {match['weight']}")
        weights[net] = weight

    if not weights:
        raise Failure(f"post log {path} has no weight lines")
    return weights


# ------------------------------------------------------------------ comparison
class Row:
    def __init__(self, net, bench, capacitance):
        self.net         = net
        self.bench       = bench
        self.capacitance = capacitance
        self.difference  = bench - capacitance


def compare(bench, sides):
    """Bench against capacitance weight, net by net in the net list's order."""
    wiring = {net.name: net.weight for side in sides for net in side.nets}
    extra = [net.upper() for net in bench if net not in wiring]
    if extra:
        raise Failure(f"bench nets {' '.join(extra)} are not in the net list")
    missing = [net.upper() for net in wiring if net not in bench]
    if missing:
        raise Failure(f"the bench gives no weight of {' '.join(missing)}")
    return [Row(net, bench[net], weight) for net, weight in wiring.items()]


class Reference:
    def __init__(self, side, bench):
        self.top   = side.top
        self.count = len(side.reference)
        self.ideal = side.reference_ideal
        self.bench = sum(bench[net.name] for net in side.reference)


# The post log rounds each weight to six decimals, so a bench that takes
# its LSB from the same nets sums them to their units within half a
# millionth per net. Twice that is allowed.
def check_normalisation(found):
    for reference in found:
        if abs(reference.bench - reference.ideal) > 2 * ROUNDING * reference.count:
            raise Failure(f"the bench's weights of the {reference.count} reference nets on "
                          f"{reference.top.upper()} sum to {reference.bench:.6f}, not "
                          f"{reference.ideal:g}, so its LSB was not taken from these nets")


def worst(rows):
    return max(rows, key=lambda row: abs(row.difference))


def judge(rows, tolerance):
    largest = worst(rows)
    if abs(largest.difference) > tolerance:
        raise Failure(f"{largest.net.upper()} weighs {largest.bench:.6f} LSB in the bench against "
                      f"{largest.capacitance:.6f} LSB from the capacitance, "
                      f"{largest.difference:+.6f} LSB apart (limit {tolerance:g} LSB)")
    return largest


# ------------------------------------------------------------------ report
def signed(value):
    return f"{round(value, 6) + 0.0:+.6f}"


def print_report(rows, found):
    table = [("net", "bench LSB", "capacitance LSB", "difference LSB")]
    for row in rows:
        table.append((row.net.upper(), f"{row.bench:.6f}", f"{row.capacitance:.6f}",
                      signed(row.difference)))
    print_columns(table)
    for reference in found:
        print(f"{reference.top.upper()} reference: {reference.count} nets of {reference.ideal:g} "
              f"units, bench sum {reference.bench:.6f}")

    largest = worst(rows)
    print(f"worst {largest.net.upper()}: {signed(largest.difference)} LSB")
    cdac_wiring.figure("weight_difference_lsb", abs(largest.difference))


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="weights_cross.py")
    cdac_wiring.arguments(parser)
    parser.add_argument("--post", required=True, help="post log of the weights bench")
    parser.add_argument("--tolerance", type=positive_float, default=TOLERANCE,
                        help="largest difference in LSB")
    args = parser.parse_args(argv)

    bench = read_bench(args.post)
    _, _, _, sides, _ = cdac_wiring.load(args)
    rows  = compare(bench, sides)
    found = [Reference(side, bench) for side in sides]

    print_report(rows, found)
    check_normalisation(found)
    judge(rows, args.tolerance)
    print("weights_cross: pass")
    return 0


if __name__ == "__main__":
    run("weights_cross", main)
