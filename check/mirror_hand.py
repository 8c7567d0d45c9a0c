#!/usr/bin/env python3
# ------------------------------------------------------------------
# mirror_hand.py  mirror ratio sigma and Rout against hand values
# ------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from hand import (Failure, check_window, models_folder, print_table, read_figure,
                  read_parameter, read_text, read_value, run, window_row)
from pair_hand import GLOBAL_FILE, LIBRARY_FILE, mismatch_gain

REFERENCE = "R"
OUTPUTS   = {"ratio1": "A", "ratio4": "B"}
CURRENT   = 10e-6
BIAS      = 0.35

FINGER = re.compile(r"X(?P<row>[MC])(?P<letter>[A-Z])(?P<index>\d+)\s+(?P<left>\S+)\s+(?P<gate>\S+)"
                    r"\s+(?P<right>\S+)\s+(?P<bulk>\S+)\s+sky130_fd_pr__(?P<device>\w+)"
                    r"\s+w=(?P<w>\S+)\s+l=(?P<l>\S+)")
PRINTED = re.compile(r"^@m\.xdut\.(?P<name>x\w+)\.m\w+\[(?P<quantity>\w+)\]\s*=\s*(?P<value>\S+)\s*$")
NODE    = re.compile(r"^v\((?P<node>in|out4)\)\s*=\s*(?P<value>\S+)\s*$")
QUANTITIES = ("gm", "gmbs", "gds", "id")


# ------------------------------------------------------------------ netlist
class Row:
    def __init__(self):
        self.fingers = {}
        self.size    = None
        self.device  = None


def read_fingers(path, cell):
    """Fingers of the mirror row M and the cascode row C, by device letter."""
    text = read_text(path, "netlist")

    rows = {"M": Row(), "C": Row()}
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = FINGER.fullmatch(line.strip())
        if not match:
            raise Failure(f"{path}:{number} is not a finger line: {line.strip()!r}")
        if match["letter"] == "D":
            continue
        try:
            size = (float(match["w"]), float(match["l"]))
        except ValueError:
            raise Failure(f"{path}:{number} has a size that is not a number")
        row = rows[match["row"]]
        if row.size not in (None, size) or row.device not in (None, match["device"]):
            raise Failure(f"{path}:{number} differs in device or size from the rest of its row")
        row.size, row.device = size, match["device"]
        row.fingers.setdefault(match["letter"], []).append(f"x{match['row']}{match['letter']}{match['index']}".lower())

    for name, row in rows.items():
        for letter in (REFERENCE, *OUTPUTS.values()):
            if letter not in row.fingers:
                raise Failure(f"cell {cell} in {path} has no finger {name}{letter}")
    if rows["M"].device != rows["C"].device:
        raise Failure(f"cell {cell} in {path} mixes {rows['M'].device} and {rows['C'].device}")
    return rows


# ------------------------------------------------------------------ operating point
# The bench's circuit on the schematic netlist, at tt without mismatch
def deck(models, netlist, cell, polarity, rows):
    combined = models.parent
    header = [f"* {cell} operating point for mirror_hand.py",
              ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                 "models_global", "models_fet"):
        header.append(f".include {models / (name + '.spice')}")
    header += [f".include {combined / 'corners' / 'tt.spice'}", ".temp 27", ".param vdd=1.8",
               f".include {netlist}", ".option num_threads=1 abstol=1e-15"]
    if polarity == "n":
        circuit = [f"Xdut in out1 out4 in c 0 0 {cell}", "Iref vdd in dc 10u",
                   f"Vbias c in dc {BIAS}"]
    else:
        circuit = [f"Xdut in out1 out4 in c vdd vdd {cell}", "Iref in 0 dc 10u",
                   f"Vbias in c dc {BIAS}"]
    circuit += ["Vdd vdd 0 {vdd}", "Vout1 out1 0 {vdd/2}", "Vout4 out4 0 {vdd/2}"]

    model = f"msky130_fd_pr__{rows['M'].device}"
    names = [name for row in rows.values() for fingers in row.fingers.values() for name in fingers]
    prints = [f"print " + " ".join(f"@m.xdut.{name}.{model}[{quantity}]" for quantity in QUANTITIES)
              for name in names]
    prints.append("print v(in) v(out4)")
    return "\n".join(header + circuit + [".control", "op", *prints, ".endc", ".end"]) + "\n"


def read_operating_point(text, rows):
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip()) or NODE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match["value"])
        except ValueError:
            raise Failure(f"ngspice printed a value that is not a number: {line.strip()!r}")
        key = (match["name"], match["quantity"]) if "name" in match.groupdict() else (match["node"], "v")
        values[key] = value
    for node in ("in", "out4"):
        if (node, "v") not in values:
            raise Failure(f"ngspice printed no voltage of {node}")
    for row in rows.values():
        for fingers in row.fingers.values():
            for name in fingers:
                for quantity in QUANTITIES:
                    if (name, quantity) not in values:
                        raise Failure(f"ngspice printed no {quantity} of {name}")
    return values


def simulate(models, netlist, cell, polarity, rows):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice not found")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "op.sp"
        path.write_text(deck(models, netlist, cell, polarity, rows))
        result = subprocess.run([ngspice, "-b", str(path)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "error" in result.stdout.lower():
        tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise Failure(f"ngspice failed (exit {result.returncode}): {' / '.join(tail)}")
    return read_operating_point(result.stdout, rows)


# ------------------------------------------------------------------ hand values
def ratio_sigma(finger_sigma, gm_over_id, reference, output):
    """Percent sigma of an output's ratio from threshold mismatch alone."""
    return 100 * gm_over_id * finger_sigma * math.sqrt(1 / reference + 1 / output)


def output_resistance(values, mirror, cascode):
    """Rout of a cascode branch from its fingers' small-signal values, in ohm."""
    gds_mirror  = sum(values[(name, "gds")] for name in mirror)
    gds_cascode = sum(values[(name, "gds")] for name in cascode)
    gm_cascode  = sum(abs(values[(name, "gm")]) + abs(values[(name, "gmbs")]) for name in cascode)
    if gds_mirror <= 0 or gds_cascode <= 0:
        raise Failure("a branch has no positive output conductance")
    ro_mirror, ro_cascode = 1 / gds_mirror, 1 / gds_cascode
    return ro_cascode + ro_mirror + gm_cascode * ro_cascode * ro_mirror


def ratio_error(values, polarity, output_resistance, current):
    """Percent error of an output whose drain sits away from the reference's."""
    step = values[("out4", "v")] - values[("in", "v")]
    if polarity == "p":
        step = -step
    return 100 * step / (output_resistance * current)


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="mirror_hand.py")
    parser.add_argument("--report", required=True)
    parser.add_argument("--values", required=True)
    parser.add_argument("--models", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--rows", required=True, help="row name prefix, such as mirror_n")
    parser.add_argument("--current", type=float, default=CURRENT, help="reference current in A")
    args = parser.parse_args(argv)

    rows = read_fingers(args.netlist, args.cell)
    device = rows["M"].device
    polarity = {"n": "n", "p": "p"}.get(device[:1])
    if polarity is None:
        raise Failure(f"device {device} is neither an nfet nor a pfet")

    # measured
    measured = {key: read_figure(args.report, f"spec.{args.rows}_{key}_sigma") for key in OUTPUTS}
    measured_rout = read_value(args.values, f"{args.rows}_rout", "tt") * 1e6
    measured_error = read_value(args.values, f"{args.rows}_ratio_error", "tt", signed=True)

    # model mismatch of one mirror finger
    folder   = models_folder(args.models)
    draw     = f"sw_mm_vth0_sky130_fd_pr__{device}"
    constant = read_parameter(folder, GLOBAL_FILE, draw)
    factor   = read_parameter(folder, LIBRARY_FILE, "mismatch_factor")
    width, length = rows["M"].size
    gain, source = mismatch_gain(folder, device, width, length)
    finger_sigma = abs(gain) * constant * factor / math.sqrt(width * length)
    if finger_sigma <= 0:
        raise Failure(f"no threshold mismatch reaches {device} ({source})")

    # second simulation
    values = simulate(folder, Path(args.netlist).resolve(), args.cell, polarity, rows)
    reference = rows["M"].fingers[REFERENCE]
    current = sum(abs(values[(name, "id")]) for name in reference)
    gm = sum(abs(values[(name, "gm")]) for name in reference)
    if current <= 0:
        raise Failure("the reference carries no current")
    gm_over_id = gm / current

    table = [
        (draw,            f"{constant:.6g}",           "V um", GLOBAL_FILE),
        ("delvto gain g", f"{gain:.6g}",               "-",    f"{source}, {width:g} x {length:g} um"),
        ("finger sigma",  f"{1000 * finger_sigma:.6g}", "mV",  "threshold, one mirror finger"),
        ("gm/Id",         f"{gm_over_id:.6g}",         "1/V",  f"reference, {1e6 * current:.4g} uA"),
    ]
    ratios = []
    for key, letter in OUTPUTS.items():
        count = len(rows["M"].fingers[letter])
        expected = ratio_sigma(finger_sigma, gm_over_id, len(reference), count)
        ratios.append((key, measured[key] / expected))
        table.append((f"{key} sigma", f"{expected:.6g}", "%",
                      f"hand, {len(reference)} vs {count} fingers; measured {measured[key]:.6g}"))
        table.append(window_row(measured[key] / expected))

    letter = OUTPUTS["ratio1"]
    expected_rout = output_resistance(values, rows["M"].fingers[letter], rows["C"].fingers[letter])
    ratios.append(("rout", measured_rout / expected_rout))
    table.append(("rout", f"{expected_rout / 1e6:.6g}", "Mohm",
                  f"gm ro ro of the 1:1 branch; measured {measured_rout / 1e6:.6g} at tt"))
    table.append(window_row(measured_rout / expected_rout))

    # The 1:4 output sits at VDD/2 and the reference drain at Vgs, so the
    # branch's own Rout sets the systematic error.
    letter = OUTPUTS["ratio4"]
    rout4 = output_resistance(values, rows["M"].fingers[letter], rows["C"].fingers[letter])
    count = len(rows["M"].fingers[letter]) / len(reference)
    expected_error = ratio_error(values, polarity, rout4, count * args.current)
    ratios.append(("ratio4 error", measured_error / expected_error))
    table.append(("ratio4 error", f"{expected_error:.6g}", "%",
                  f"(V(OUT4) - V(IN)) / (Rout Iout); measured {measured_error:.6g} at tt"))
    table.append(window_row(measured_error / expected_error))
    print_table(table)

    for key, ratio in ratios:
        try:
            check_window(ratio)
        except Failure as failure:
            raise Failure(f"{key}: {failure}")
    print("mirror_hand: pass")
    return 0


if __name__ == "__main__":
    run("mirror_hand", main)
