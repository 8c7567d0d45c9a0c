#!/usr/bin/env python3
# ------------------------------------------------------------------
# ladder_hand.py  ladder tap sigma against the model's mismatch
# ------------------------------------------------------------------
import argparse
import math
import re

from hand import (Failure, check_window, models_folder, positive_float, positive_int,
                  print_table, read_figure, read_parameter, run, window_row)
from pair_hand import (assignment, draw_gain, evaluate, factors, joined, names, parse,
                       subcircuit, terms)

GLOBAL_FILE   = "models_global.spice"
RESISTOR_FILE = "models_resistors.spice"
LIBRARY_FILE  = "sky130.lib.spice"
SUBCIRCUIT    = "sky130_fd_pr__res_xhigh_po"
DRAW          = f"sw_mm_{SUBCIRCUIT}"


# ------------------------------------------------------------------ body mismatch
# The heads carry a draw of their own, left out here: at 5.73 um by
# 20 um they are under 1 % of the segment and add about 0.1 % to its
# variance.
def body_gain(folder, width, length):
    """Relative change of rbody for one unit of DRAW/sqrt(w l mult), and where it was read."""
    path = folder / RESISTOR_FILE
    lines = subcircuit(path, SUBCIRCUIT)

    uses = sum(len(re.findall(rf"(?<![\w.]){re.escape(DRAW)}(?!\w)", joined(segments)[0]))
               for segments in lines)
    if uses != 1:
        raise Failure(f"{DRAW} used {uses} times in subcircuit {SUBCIRCUIT}, not once")
    found = assignment(lines, "rbody", path)
    if found is None:
        raise Failure(f"subcircuit {SUBCIRCUIT} in {path} has no rbody")
    text, number = found
    rbody = parse(text, "rbody", path, number)

    # rbody = rbody0 * (1 + draw term)
    carriers = [(item, power) for item, power in factors(rbody) if DRAW in names(item)]
    if len(carriers) != 1 or carriers[0][1] != 1:
        raise Failure(f"rbody at {path}:{number} is not a product with one factor holding {DRAW}")
    factor = carriers[0][0]
    sign, rest = draw_gain(factor, DRAW, "rbody", path, number)
    geometry = {"l": length, "w": width}
    gain = sign * evaluate(rest, geometry, "rbody", path, number)
    base = sum(term_sign * evaluate(term, geometry, "rbody", path, number)
               for term_sign, term in terms(factor) if DRAW not in names(term))
    if base <= 0:
        raise Failure(f"rbody at {path}:{number} has no positive nominal part beside {DRAW}")
    return gain / base, f"{RESISTOR_FILE}:{number}"


# ------------------------------------------------------------------ tap
def tap_factor(tap, count):
    """Sigma of the tap's ratio error in units of one segment's sigma."""
    return math.sqrt((count - tap) / (tap * count))


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="ladder_hand.py")
    parser.add_argument("--report", required=True)
    parser.add_argument("--models", required=True)
    parser.add_argument("--segment", nargs=2, type=positive_float, default=[5.73, 20.0],
                        metavar=("W", "L"))
    parser.add_argument("--segments", type=positive_int, default=8, metavar="N")
    parser.add_argument("--tap", type=positive_int, default=4, metavar="K")
    parser.add_argument("--figure", default="spec.ladder_ratio_sigma")
    args = parser.parse_args(argv)

    if args.tap >= args.segments:
        raise Failure(f"tap {args.tap} is not between the ends of {args.segments} segments")
    measured = read_figure(args.report, args.figure)

    # model parameters
    folder   = models_folder(args.models)
    constant = read_parameter(folder, GLOBAL_FILE, DRAW)
    factor   = read_parameter(folder, LIBRARY_FILE, "mismatch_factor")
    if constant <= 0:
        raise Failure(f"{DRAW} is not positive: {constant:g}")
    if factor <= 0:
        raise Failure(f"mismatch_factor is not positive: {factor:g}")
    width, length = args.segment
    gain, source  = body_gain(folder, width, length)
    if gain == 0:
        raise Failure(f"no mismatch reaches rbody ({source})")

    # hand sigma in percent
    segment  = 100 * constant * factor * abs(gain) / math.sqrt(width * length)
    spread   = tap_factor(args.tap, args.segments)
    expected = segment * spread
    ratio    = measured / expected

    print_table([
        (DRAW,              f"{constant:.6g}", "-", GLOBAL_FILE),
        ("mismatch_factor", f"{factor:.6g}",   "-", LIBRARY_FILE),
        ("rbody gain",      f"{gain:.6g}",     "-", source),
        ("segment sigma",   f"{segment:.6g}",  "%", f"{width:g} x {length:g} um"),
        ("tap spread",      f"{spread:.6g}",   "-", f"tap {args.tap} of {args.segments}"),
        ("expected sigma",  f"{expected:.6g}", "%", "tap ratio error"),
        ("measured sigma",  f"{measured:.6g}", "%", args.figure),
        window_row(ratio),
    ])

    check_window(ratio)
    print("ladder_hand: pass")
    return 0


if __name__ == "__main__":
    run("ladder_hand", main)
