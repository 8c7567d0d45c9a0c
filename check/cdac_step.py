#!/usr/bin/env python3
# ------------------------------------------------------------------
# cdac_step.py  CDAC weights from simulated top-plate charge steps
# ------------------------------------------------------------------
import argparse
import math
import re
import shutil
import tempfile
from pathlib import Path

import cdac_wiring
from hand import NUMBER, Failure, positive_float, print_columns, run
from offset_cross import header, simulate

TOLERANCE = 0.002
FLOAT     = "1e12"
GROUND    = {"0", "gnd"}
PREFIX    = "cdacstep"
BEFORE    = "0.9n"
AFTER     = "2n"
STEP      = "pwl(0 0 1n 0 1.1n 1)"
TIMEOUT   = 120

MEASURE = re.compile(rf"^\s*(?P<name>{PREFIX}_\w+)\s*=\s*(?P<value>\S+)", re.MULTILINE | re.IGNORECASE)


# ------------------------------------------------------------------ deck
def body(netlist):
    """The cell's MiM devices, capacitors and resistors, flattened."""
    taken = [line.split()[0] for line in netlist.kept if line.split()[0][1:].startswith(PREFIX)]
    if taken:
        raise Failure(f"netlist {netlist.path} already uses the element name {taken[0]}")
    return [f"* {netlist.cell} flattened, {netlist.dropped} MOS devices dropped",
            *netlist.kept]


# Every net but the top plates is held by a source, as the drivers and
# supplies hold them, and each top plate floats on 1e12 ohm for its DC.
def deck(netlist, models, path, tops, stepped, title):
    tops   = [top.lower() for top in tops]
    held   = sorted(netlist.nets - set(tops) - GROUND)
    absent = [net for net in stepped if net not in held]
    if absent:
        raise Failure(f"stepped net {absent[0].upper()} is not in {netlist.path}")

    lines = [f"* {title}", *header(models, path), "", "* top plates floating"]
    for index, top in enumerate(tops):
        lines.append(f"R{PREFIX}{index} {top} 0 {FLOAT}")
    lines += ["", "* every other net held, the stepped ones rising by 1 V at 1 ns"]
    for index, net in enumerate(held):
        lines.append(f"V{PREFIX}{index} {net} 0 {STEP if net in stepped else 0}")
    lines += ["", f".tran 50p {AFTER}"]
    for index, top in enumerate(tops):
        lines.append(f".meas tran {PREFIX}_before{index} find v({top}) at={BEFORE}")
        lines.append(f".meas tran {PREFIX}_after{index} find v({top}) at={AFTER}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ steps
def read_steps(log, where, count):
    found = {}
    for match in MEASURE.finditer(log):
        name = match["name"].lower()
        if name in found:
            raise Failure(f"{where} gives {name} twice")
        found[name] = match["value"]

    steps = []
    for index in range(count):
        values = []
        for moment in ("before", "after"):
            name = f"{PREFIX}_{moment}{index}"
            if name not in found:
                raise Failure(f"{where} has no {name}")
            if not re.fullmatch(NUMBER, found[name]):
                raise Failure(f"{where} gives a {name} that is not a number: {found[name]!r}")
            values.append(float(found[name]))
            if not math.isfinite(values[-1]):
                raise Failure(f"{where} gives a {name} that is not finite: {found[name]!r}")
        steps.append(values[1] - values[0])
    return steps


class Total:
    def __init__(self, top, steps, own):
        self.top   = top
        self.own   = own
        self.steps = steps
        self.step  = steps[own] - steps[1 - own]
        if self.step == 0:
            raise Failure(f"stepping the reference nets on {top.upper()} moves neither "
                          f"top plate apart")


class Result:
    def __init__(self, net, steps, total, ideal):
        self.net       = net
        self.steps     = steps
        self.step      = steps[total.own] - steps[1 - total.own]
        self.simulated = self.step / total.step * ideal
        self.expected  = net.weight
        self.error     = self.simulated - self.expected


def judge(results, tolerance):
    """The result furthest from the wiring script's weight, in any order."""
    if not results:
        raise Failure("no net was stepped")
    worst = max(results, key=lambda result: abs(result.error))
    if abs(worst.error) > tolerance:
        raise Failure(f"{worst.net.name.upper()} simulates to {worst.simulated:.6f} LSB against "
                      f"cdac_wiring's {worst.expected:.6f} LSB, {worst.error:+.6f} LSB off "
                      f"(limit {tolerance:g} LSB)")
    return worst


def print_report(tops, totals, results, worst):
    for total in totals.values():
        print(f"reference nets on {total.top.upper()}: " +
              ", ".join(f"{top.upper()} {step * 1e3:+.4f} mV" for top, step in zip(tops, total.steps)))
    rows = [("net", "top", "ideal", *(f"{top.upper()} mV" for top in tops),
             "cdac_wiring LSB", "simulated LSB", "difference")]
    for result in results:
        rows.append((result.net.name.upper(), result.net.top.upper(), f"{result.net.ideal:.4f}",
                     *(f"{step * 1e3:+.4f}" for step in result.steps),
                     f"{result.expected:.6f}", f"{result.simulated:.6f}", f"{result.error:+.6f}"))
    print_columns(rows)
    print(f"worst {worst.net.name.upper()}, {abs(worst.error):.6f} LSB off")


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="cdac_step.py")
    cdac_wiring.arguments(parser)
    parser.add_argument("--net", nargs="+", default=["P64A"], help="nets stepped one at a time")
    parser.add_argument("--tolerance", type=positive_float, default=TOLERANCE)
    parser.add_argument("--work", help="folder kept for the decks and logs")
    args = parser.parse_args(argv)

    netlist, model, _, sides, _ = cdac_wiring.load(args)
    models = Path(args.models).resolve()
    tops   = [top.lower() for top in args.tops]
    byname = {net.name: net for side in sides for net in side.nets}
    chosen = []
    for name in args.net:
        if name.lower() not in byname:
            raise Failure(f"stepped net {name.upper()} is not in the net list")
        chosen.append(byname[name.lower()])
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice not found")

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.work) if args.work else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        path = (folder / f"{netlist.cell}_flat.spice").resolve()
        path.write_text("\n".join(body(netlist)) + "\n")

        def steps(stepped, name, title):
            text = deck(netlist, models, path, tops, stepped, title)
            log  = simulate(text, ngspice, folder, name, TIMEOUT)
            return read_steps(log, f"ngspice run {name}", len(tops))

        # reference nets of each side, then each chosen net
        totals = {}
        for side in sides:
            if any(net.top == side.top for net in chosen):
                stepped = {net.name for net in side.reference}
                totals[side.top] = Total(side.top, steps(stepped, f"reference_{side.top}",
                                                         f"{netlist.cell}, reference nets on "
                                                         f"{side.top.upper()} stepped, tt"),
                                         tops.index(side.top))
        ideals  = {side.top: side.reference_ideal for side in sides}
        results = [Result(net, steps({net.name}, f"step_{net.name}",
                                     f"{netlist.cell}, {net.name.upper()} stepped, tt"),
                          totals[net.top], ideals[net.top])
                   for net in chosen]

    worst = max(results, key=lambda result: abs(result.error))
    print_report(tops, totals, results, worst)
    judge(results, args.tolerance)
    print("cdac_step: pass")
    return 0


if __name__ == "__main__":
    run("cdac_step", main)
