#!/usr/bin/env python3
# ------------------------------------------------------------------
# offset_cross.py  offset bench against a known input source
# ------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from hand import Failure, models_folder, read_text, run

PIN       = "INP"
NODE      = "inp_cross"
SOURCE    = "Vcross"
ADDED_MV  = (0.0, 3.0, -3.0)
TOLERANCE = 0.2
EDGE_MV   = 1.0
TIMEOUT   = 120

CONTINUOUS = ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom", "models_global",
              "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")
COMBINED   = ("corners/tt.spice", "corners/tt/specialized_cells.spice",
              "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice")

HALF   = re.compile(r"^[ \t]*let[ \t]+half[ \t]*=[ \t]*(?P<value>.*?)[ \t]*$", re.MULTILINE | re.IGNORECASE)
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(?P<value>.*?)\s*$")
ERROR  = re.compile(r"error|aborted|timestep too small", re.IGNORECASE)


# ------------------------------------------------------------------ inputs
def subcircuit_ports(text, cell, path):
    found = [line.split()[2:] for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"
             and line.split()[1].lower() == cell.lower()]
    if not found:
        raise Failure(f"subcircuit {cell} not found in {path}")
    if len(found) > 1:
        raise Failure(f"subcircuit {cell} defined {len(found)} times in {path}")
    ports = [port.upper() for port in found[0]]
    if PIN not in ports:
        raise Failure(f"subcircuit {cell} in {path} has no port {PIN}")
    return ports


def search_range_mv(text, path):
    """Half-width of the bench's bisection range, in mV."""
    found = HALF.findall(text)
    if len(found) != 1:
        raise Failure(f"bench {path} sets the search range 'let half' {len(found)} times, not once")
    try:
        value = 1000 * float(found[0])
    except ValueError:
        raise Failure(f"bench {path} has a search range that is not a number: {found[0]!r}")
    if not math.isfinite(value) or value <= EDGE_MV:
        raise Failure(f"bench {path} has a search range of {found[0]} V")
    return value


# ------------------------------------------------------------------ deck
def header(models, netlist):
    combined = models.parent
    paths = [models / f"{name}.spice" for name in CONTINUOUS] + [combined / name for name in COMBINED]
    for path in paths:
        if not path.is_file():
            raise Failure(f"model file {path} missing")
    return [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1",
            *(f".include {path}" for path in paths),
            ".option seed=1", ".temp 27", ".param vdd=1.8",
            f".include {netlist}", ".option num_threads=1"]


# ngspice reads the first line as the title, so the bench's title line
# gives way to this deck's own and the header follows it.
def deck(bench, path, cell, ports, models, netlist, added_mv):
    lines = bench.splitlines()
    if not lines:
        raise Failure(f"bench {path} is empty")
    if NODE in bench.lower():
        raise Failure(f"bench {path} already uses the node name {NODE}")

    found = [index for index, line in enumerate(lines[1:], 1)
             if line.strip()[:1].lower() == "x" and line.split()[-1].lower() == cell.lower()]
    if len(found) != 1:
        raise Failure(f"bench {path} places {cell} {len(found)} times, not once")
    index = found[0]
    words = lines[index].split()
    nodes = words[1:-1]
    if len(nodes) != len(ports):
        raise Failure(f"bench {path}:{index + 1} connects {len(nodes)} nodes to {cell}'s {len(ports)} ports")

    # source from the bench's input node to the INP pin
    outer = nodes[ports.index(PIN)]
    nodes[ports.index(PIN)] = NODE
    circuit = lines[1:]
    circuit[index - 1] = " ".join([words[0], *nodes, words[-1]])
    circuit.insert(index, f"{SOURCE} {NODE} {outer} dc {added_mv:g}m")

    title = f"* {cell} offset cross-check at tt, 1.8 V, 27 C, {added_mv:+g} mV on {PIN}"
    return "\n".join([title, *header(models, netlist), *circuit]) + "\n"


# ------------------------------------------------------------------ simulation
def simulate(text, ngspice, folder, name, timeout=TIMEOUT):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    try:
        result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True,
                                cwd=folder, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise Failure(f"ngspice run {name} timed out after {timeout} s")
    except OSError as error:
        raise Failure(f"ngspice run {name} did not start ({error})")

    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        tail = " / ".join(log.strip().splitlines()[-3:])
        raise Failure(f"ngspice run {name} failed (exit {result.returncode}): {tail}")
    errors = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if errors:
        raise Failure(f"ngspice run {name} reported {errors[0]!r}")
    return log


# ------------------------------------------------------------------ figures
def read_offset(text, where, range_mv):
    found = [match["value"] for match in map(FIGURE.match, text.splitlines()) if match]
    if not found:
        raise Failure(f"{where} has no offset_mv")
    if len(found) > 1:
        raise Failure(f"{where} gives offset_mv {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise Failure(f"{where} gives an offset_mv that is not a number: {found[0]!r}")
    if not math.isfinite(value):
        raise Failure(f"{where} gives an offset_mv that is not finite: {found[0]!r}")
    if abs(value) >= range_mv - EDGE_MV:
        raise Failure(f"{where} gives offset_mv {value:g}, within {EDGE_MV:g} mV of the "
                      f"search's {range_mv:g} mV edge")
    return value


def read_log(path, range_mv):
    return read_offset(read_text(path, "log"), path, range_mv)


class Shift:
    def __init__(self, added, offset, baseline):
        self.added    = added
        self.offset   = offset
        self.shift    = offset - baseline
        self.expected = -added
        self.error    = self.shift - self.expected


# Vcross raises INP by the added value, so the comparator sees vin plus
# that value and the bench finds the threshold at that much less vin.
# The offset therefore moves by minus the added value.
def judge(runs):
    """Shifts of every run from the 0 mV run, in any order, and the worst."""
    added = [value for value, _ in runs]
    if len(set(added)) != len(added):
        raise Failure(f"runs repeat an added value: {sorted(added)}")
    baseline = [offset for value, offset in runs if value == 0]
    if not baseline:
        raise Failure("no run without an added source")
    shifts = [Shift(value, offset, baseline[0]) for value, offset in sorted(runs) if value != 0]
    if not shifts:
        raise Failure("no run with an added source")
    worst = max(shifts, key=lambda shift: abs(shift.error))
    return shifts, worst


def check(worst):
    if abs(worst.error) <= TOLERANCE:
        return
    reason = (f"{worst.added:+g} mV run shifts the offset by {worst.shift:+.3f} mV, expected "
              f"{worst.expected:+.3f} mV, {abs(worst.error):.3f} mV off (limit {TOLERANCE:g} mV)")
    if worst.shift * worst.expected < 0:
        reason += ", opposite in sign"
    raise Failure(reason)


def print_report(baseline, shifts, worst, times):
    rows = [("added", "offset_mv", "shift", "expected", "error", "time")]
    rows.append(("0 mV", f"{baseline:+.4f}", "-", "-", "-", f"{times[0.0]:.1f} s"))
    for shift in shifts:
        rows.append((f"{shift.added:+g} mV", f"{shift.offset:+.4f}", f"{shift.shift:+.4f}",
                     f"{shift.expected:+.4f}", f"{shift.error:+.4f}", f"{times[shift.added]:.1f} s"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        print("  ".join(field.rjust(size) for field, size in zip(row, widths)))
    print(f"worst {worst.added:+g} mV run, {abs(worst.error):.4f} mV off, limit {TOLERANCE:g} mV")


# ------------------------------------------------------------------ main
def main(argv):
    start = time.monotonic()
    parser = argparse.ArgumentParser(prog="offset_cross.py")
    parser.add_argument("--bench", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--models", required=True, help="continuous model folder")
    parser.add_argument("--cell", default="heida_cmp")
    parser.add_argument("--work", help="folder kept for the decks and logs")
    args = parser.parse_args(argv)

    bench = read_text(args.bench, "bench")
    range_mv = search_range_mv(bench, args.bench)
    netlist = Path(args.netlist).resolve()
    ports = subcircuit_ports(read_text(netlist, "netlist"), args.cell, args.netlist)
    models = models_folder(args.models).resolve()
    decks = {added: deck(bench, args.bench, args.cell, ports, models, netlist, added)
             for added in ADDED_MV}
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice not found")

    # runs
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.work) if args.work else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        offsets, times = {}, {}
        for added, text in decks.items():
            name = f"added_{added:+g}mV".replace("+", "plus").replace("-", "minus")
            began = time.monotonic()
            log = simulate(text, ngspice, folder, name)
            times[added] = time.monotonic() - began
            offsets[added] = read_offset(log, f"ngspice run {name}", range_mv)

    shifts, worst = judge(list(offsets.items()))
    print_report(offsets[0.0], shifts, worst, times)
    print(f"time {time.monotonic() - start:.1f} s")
    check(worst)
    print("offset_cross: pass")
    return 0


if __name__ == "__main__":
    run("offset_cross", main)
