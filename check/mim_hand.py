#!/usr/bin/env python3
# ------------------------------------------------------------------
# mim_hand.py  MiM ratio sigma against the model's mismatch
# ------------------------------------------------------------------
import argparse
import math

from hand import (Failure, check_window, models_folder, positive_float, positive_int,
                  print_table, read_figure, read_parameter, run, window_row)

GLOBAL_FILE  = "models_global.spice"
NOMINAL_FILE = "parameters_cap_nom.spice"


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
    folder   = models_folder(args.models)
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

    print_table([
        ("sw_mm_cmim",     f"{mismatch:.6g}", "-",   GLOBAL_FILE),
        ("sw_cap_mim_dw",  f"{shrink:.6g}",   "m",   NOMINAL_FILE),
        ("unit area",      f"{area:.6g}",     "um2", f"{width:g} x {length:g} um"),
        ("expected sigma", f"{expected:.6g}", "%",   f"{count} vs {other} units"),
        ("measured sigma", f"{measured:.6g}", "%",   args.figure),
        window_row(ratio),
    ])

    check_window(ratio)
    print("mim_hand: pass")
    return 0


if __name__ == "__main__":
    run("mim_hand", main)
