#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_layout_check.py  guard ring, dummy ring and centroid cases
# ------------------------------------------------------------------
import copy
import json
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "layout.py"
CASES  = ROOT / "tests" / "cases" / "layout"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")

LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "polyrs": (66, 13),
    "licon":  (66, 44),
    "li":     (67, 20),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "urpm":   (79, 20),
    "dnwell": (64, 18),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "nwell":  (64, 20),
    "pnpid":  (82, 44),
}
LABEL_DATATYPE = 5

# A case file holds cells of boxes in um, instances (arrayed when seven
# numbers are given), top-level boxes and labels, an optional grid of unit
# instances with one label each, and the descriptor. A grid name listed
# under kinds places that cell with that label, any other name places the
# grid's cell labelled with the name. A trailing string on a top-level
# row is its tag, and grid positions are tagged "column,row" from the
# lower left. Edits drop, move or relabel tagged rows, add boxes or
# labels, override the grid pitch or rows, reverse the order in which
# shapes, labels, instances and descriptor groups are listed, and set,
# copy, delete or swap descriptor entries by path.

SINGLES = ["3,1", "4,1", "5,1", "6,1", "3,2", "4,2", "5,2", "6,2"]
RING_BOUNDARY = "D D D D D D"
RING_SPARE    = "D D D D D D"
RING_CORE     = ["D A B B A D",
                 "D B A A B D"]
EMITTER = ["emitter", "emitter_psdm", "emitter_licon", "emitter_li", "emitter_label"]
COLLECTOR = ["collector_bottom", "collector_top", "collector_left", "collector_right",
             "collector_psdm_bottom", "collector_psdm_top", "collector_psdm_left",
             "collector_psdm_right", "collector_licon", "collector_li", "collector_label"]

TABLE = [
    # case                 file            edits                                                     outcome  messages
    ("ring_closed",        "abba_ring",    {},                                                       "pass",  ["ring guard closed, 6 devices inside"]),
    ("ring_open",          "abba_ring",    {"drop": ["ring_left"]},                                  "fail",  ["ring guard is not closed"]),
    ("ring_part",          "ring_part",    {},                                                       "pass",  ["ring guard closed, 6 devices inside"]),
    ("ring_part_outside",  "ring_part",    {"set": {"rings/0/guards": ["row.A", "side.C"]}},         "fail",  ["ring guard does not enclose side.C"]),
    ("ring_wrong_net",     "abba_ring",    {"relabel": {"ring_label": "SUB"}},                       "fail",  ["ring guard is not closed", "is on SUB, not VSS"]),
    ("ring_no_label",      "abba_ring",    {"drop": ["ring_label"]},                                 "fail",  ["ring guard is not closed", "carries no label"]),
    ("ring_no_tap",        "abba_ring",    {"set": {"rings/0/kind": "ntap"}},                        "fail",  ["ring guard has no ntap tap"]),
    ("ring_no_dnwell",     "abba_ring",    {"set": {"rings/0/dnwell": True}},                        "fail",  ["ring guard has no dnwell"]),
    ("ring_dnwell",        "abba_ring",    {"set": {"rings/0/dnwell": True},
                                            "add": [["dnwell", -0.9, -0.9, 5.3, 2.4]]},              "pass",  ["ring guard closed"]),
    ("ring_dnwell_wide",   "abba_ring",    {"set": {"rings/0/dnwell": True},
                                            "add": [["dnwell", -0.9, -0.9, 6.0, 2.4]]},              "fail",  ["dnwell reaches past the outer edge"]),
    ("no_implant",         "abba_ring",    {"drop": ["implant"]},                                    "fail",  ["is not covered by exactly one of nsdm and psdm"]),
    ("two_arrays",         "abba_ring",    {"copy": {"arrays/1": "arrays/0"},
                                            "set": {"arrays/1/name": "copy"}},                       "fail",  ["matches row.A and copy.A"]),
    ("split_gate",         "abba_ring",    {"add": [["poly", 4.3, 0.1, 4.35, 0.2]]},                 "fail",  ["gate at (4.325, 0.150) um touches 1 source or drain regions, not 2"]),
    ("row_singles",        "abba_ring",    {"relabel": {"gate_2": "GB1", "gate_3": "GB2"},
                                            "set": {"arrays/0/groups/1/name": "B1",
                                                    "arrays/0/groups/1/units": 1,
                                                    "arrays/0/groups/1/nets/g": "GB1",
                                                    "arrays/0/groups/3": {"name": "B2", "device": "nfet_01v8",
                                                                          "nets": {"d": "DB", "g": "GB2", "s": "S"},
                                                                          "units": 1, "matched": True},
                                                    "rings/0/guards": ["row.A", "row.B1", "row.B2"]}},
                                                                                                     "pass",  ["0.5000 pitches out, partner off 0.0000 um"]),
    ("stray_label",        "abba_ring",    {"label": [["li", "DX", 2.2, 2.2]]},                      "fail",  ["label DX at (2.200, 2.200) um touches no li"]),
    ("short",              "abba_ring",    {"label": [["li", "VDD", 2.3, -1.15]]},                   "fail",  ["labels VSS and VDD name one net"]),

    ("mim_centred",        "mim_cc",       {},                                                       "pass",  ["worst group cc.C8 0.0000 um"]),
    ("mim_off_0005",       "mim_cc",       {"move": {"2,1": [0.01, 0]}},                             "pass",  ["worst group cc.C2 0.0050 um"]),
    ("mim_off_0010",       "mim_cc",       {"move": {"2,1": [0.02, 0]}},                             "pass",  ["worst group cc.C2 0.0100 um"]),
    ("mim_off_0015",       "mim_cc",       {"move": {"2,1": [0.03, 0]}},                             "fail",  ["group cc.C2 centroid 0.0150 um from the array centroid (limit 0.01 um)"]),
    ("mim_off_0015_y",     "mim_cc",       {"move": {"2,1": [0, -0.03]}},                            "fail",  ["group cc.C2 centroid 0.0150 um"]),
    ("worst_c8_first",     "mim_cc",       {"move": {"1,0": [0.16, 0], "2,1": [0.03, 0]}},           "fail",  ["worst group cc.C8 0.0200 um", "group cc.C8 centroid 0.0200 um",
                                                                                                                "group cc.C2 centroid 0.0150 um"]),
    ("worst_c2_first",     "mim_cc",       {"move": {"1,0": [0.16, 0], "2,1": [0.03, 0]},
                                            "swap": ["arrays/0/groups", 0, 2]},                      "fail",  ["worst group cc.C8 0.0200 um", "group cc.C8 centroid 0.0200 um",
                                                                                                                "group cc.C2 centroid 0.0150 um"]),
    ("worst_pass_c8",      "mim_cc",       {"move": {"1,0": [0.04, 0], "2,1": [0.005, 0]}},          "pass",  ["worst group cc.C8 0.0050 um"]),
    ("worst_pass_c2",      "mim_cc",       {"move": {"1,0": [0.04, 0], "2,1": [0.005, 0]},
                                            "swap": ["arrays/0/groups", 0, 2]},                      "pass",  ["worst group cc.C8 0.0050 um"]),
    ("worst_low_c8",       "mim_cc",       {"move": {"1,0": [0.02, 0], "2,1": [0.01, 0]}},           "pass",  ["worst group cc.C2 0.0050 um"]),
    ("worst_low_c2",       "mim_cc",       {"move": {"1,0": [0.02, 0], "2,1": [0.01, 0]},
                                            "swap": ["arrays/0/groups", 0, 2]},                      "pass",  ["worst group cc.C2 0.0050 um"]),
    ("worst_tie_c8",       "mim_cc",       {"move": {"1,0": [0.12, 0], "2,1": [0.03, 0]}},           "fail",  ["worst group cc.C8 0.0150 um"]),
    ("worst_tie_c2",       "mim_cc",       {"move": {"1,0": [0.12, 0], "2,1": [0.03, 0]},
                                            "swap": ["arrays/0/groups", 0, 2]},                      "fail",  ["worst group cc.C2 0.0150 um"]),
    ("group_not_drawn",    "mim_cc",       {"set": {"arrays/0/groups/5": {"name": "C16", "device": "cap_mim_m3_1",
                                                                          "nets": {"top": "TOP", "bottom": "C16"},
                                                                          "units": 16, "matched": True}}},
                                                                                                     "fail",  ["group cc.C16 named by the dictionary is not drawn"]),
    ("unit_count",         "mim_cc",       {"set": {"arrays/0/groups/1/units": 3}},                  "fail",  ["group cc.C4 has 4 units drawn, the dictionary gives 3"]),
    ("missing_key",        "mim_cc",       {"delete": ["arrays/0/groups/0/units"]},                  "fail",  ["arrays[0].groups[0] has no key units"]),
    ("unknown_kind",       "mim_cc",       {"set": {"arrays/0/kind": "fuse"}},                       "fail",  ["arrays[0].kind is \"fuse\", not one of mos, mim, res, pnp"]),
    ("units_text",         "mim_cc",       {"set": {"arrays/0/groups/0/units": "8"}},                "fail",  ["arrays[0].groups[0].units is not a positive integer"]),
    ("no_arrays",          "mim_cc",       {"set": {"arrays": []}},                                  "fail",  ["arrays is empty"]),
    ("lone_unit",          "mim_cc",       {"drop": ["0,0", "1,0", "2,0", "3,0", "0,1", "2,1", "3,1",
                                                     "0,2", "1,2", "2,2", "3,2", "0,3", "1,3", "2,3", "3,3"],
                                            "label": [["met4", "TOP", 6.0, 5.0]],
                                            "set": {"arrays/0/groups": [{"name": "C1A", "device": "cap_mim_m3_1",
                                                                         "nets": {"top": "TOP", "bottom": "C1A"},
                                                                         "units": 1, "matched": True}]}},
                                                                                                     "pass",  ["0.0000 pitches out, partner off 0.0000 um"]),
    ("unknown_guard",      "abba_ring",    {"set": {"rings/0/guards": ["row.A", "row.Z"]}},          "fail",  ["names \"row.Z\", which is no ARRAY.GROUP"]),

    ("size_given",         "abba_ring",    {"set": {"arrays/0/groups/0/w": 1.0, "arrays/0/groups/0/l": 0.15,
                                                    "arrays/0/groups/1/w": 1.0, "arrays/0/groups/1/l": 0.15}},
                                                                                                     "pass",  ["group row.A  2 units  centroid error 0.0000 um"]),
    ("size_wide",          "abba_ring",    {"set": {"arrays/0/groups/0/w": 1.005, "arrays/0/groups/0/l": 0.15}},
                                                                                                     "fail",  ["group row.A named by the dictionary is not drawn"]),
    ("size_short",         "abba_ring",    {"set": {"arrays/0/groups/0/w": 1.0, "arrays/0/groups/0/l": 0.145}},
                                                                                                     "fail",  ["group row.A named by the dictionary is not drawn"]),
    ("size_w_alone",       "abba_ring",    {"set": {"arrays/0/groups/0/w": 1.0}},                    "fail",  ["arrays[0].groups[0] gives w without l"]),
    ("size_text",          "abba_ring",    {"set": {"arrays/0/groups/0/w": "1.0",
                                                    "arrays/0/groups/0/l": 0.15}},                   "fail",  ["arrays[0].groups[0].w is not a positive number"]),
    ("size_on_mim",        "mim_cc",       {"set": {"arrays/0/groups/0/w": 3.0,
                                                    "arrays/0/groups/0/l": 3.0}},                    "fail",  ["gives w and l, which only a mos group may"]),
    ("size_two_arrays",    "abba_ring",    {"copy": {"arrays/1": "arrays/0"},
                                            "set": {"arrays/1/name": "copy",
                                                    **{f"arrays/{a}/groups/{g}/{k}": v
                                                       for a, w in ((0, 1.0), (1, 2.0)) for g in range(3)
                                                       for k, v in (("w", w), ("l", 0.15))}}},  "fail",  ["group copy.A named by the dictionary is not drawn",
                                                                                                                "group copy.dummy named by the dictionary is not drawn"]),

    ("cdac_set",           "cdac_singles", {},                                                       "pass",  ["set centroid error 0.0000 um", "worst group cdac.B 0.0000 um"]),
    ("cdac_pair_inside",   "cdac_singles", {"move": {"3,1": [-0.085, 0], "6,2": [0.085, 0]}},        "pass",  ["1.5991 pitches out"]),
    ("cdac_pair_past",     "cdac_singles", {"move": {"3,1": [-0.1, 0], "6,2": [0.1, 0]}},            "fail",  ["single units of cdac: cdac.S5 is 1.6022 pitches from the centre (limit 1.6)",
                                                                                                                "single units of cdac: cdac.S6 is 1.6022 pitches from the centre (limit 1.6)"]),
    ("cdac_pitch_down",    "cdac_singles", {"pitch": [4.502, 4.5],
                                            "move": {"3,1": [-0.088, 0], "6,2": [0.088, 0]}},        "fail",  ["single units of cdac: cdac.S5 is 1.6003 pitches from the centre (limit 1.6)"]),
    ("cdac_pitch_up",      "cdac_singles", {"pitch": [4.498, 4.5],
                                            "move": {"3,1": [-0.091, 0], "6,2": [0.091, 0]}},        "pass",  ["1.5997 pitches out"]),
    ("cdac_one_out",       "cdac_singles", {"move": {"3,1": [-0.1, 0]}},                             "fail",  ["single units of cdac: cdac.S5 is 1.6022 pitches from the centre (limit 1.6)"]),
    ("cdac_partner_0010",  "cdac_singles", {"move": {"5,2": [0.01, 0]}},                             "pass",  ["partner off 0.0100 um"]),
    ("cdac_partner_0015",  "cdac_singles", {"move": {"5,2": [0.015, 0]}},                            "fail",  ["single units of cdac: cdac.S2 has no point-symmetric partner",
                                                                                                                "single units of cdac: cdac.S1 has no point-symmetric partner"]),
    ("cdac_shift_0005",    "cdac_singles", {"move": {tag: [0.005, 0] for tag in SINGLES}},           "pass",  ["set centroid error 0.0050 um"]),
    ("cdac_shift_0015",    "cdac_singles", {"move": {tag: [0.015, 0] for tag in SINGLES}},           "fail",  ["single units of cdac: set centroid 0.0150 um from the array centroid (limit 0.01 um)"]),

    ("pnp_closed",         "pnp_rings",    {},                                                       "pass",  ["ring base closed, 1 devices inside",
                                                                                                                "ring collector closed, 1 devices inside"]),
    ("pnp_base_open",      "pnp_rings",    {"drop": ["base_right"]},                                 "fail",  ["ring base is not closed"]),
    ("pnp_collector_open", "pnp_rings",    {"drop": ["collector_top"]},                              "fail",  ["ring collector is not closed"]),
    ("pnp_outside_base",   "pnp_rings",    {"move": {tag: [2.5, 0] for tag in EMITTER}},             "fail",  ["ring base does not enclose pnp.Q"]),
    ("pnp_outside_ring",   "pnp_rings",    {"move": {tag: [7.0, 0] for tag in COLLECTOR}},           "fail",  ["ring collector does not enclose pnp.Q"]),
    ("pnp_wide_emitter",   "pnp_rings",    {"add": [["diff", 0.68, 0, 0.685, 0.68]]},                "fail",  ["group pnp.Q named by the dictionary is not drawn"]),
    ("pnp_tall_emitter",   "pnp_rings",    {"add": [["diff", 0, 0.68, 0.68, 0.685]]},                "fail",  ["group pnp.Q named by the dictionary is not drawn"]),
    ("pnp_other_size",     "pnp_rings",    {"set": {"arrays/0/groups/0/device": "pnp_05v5_W3p40L3p40"}},
                                                                                                     "fail",  ["group pnp.Q named by the dictionary is not drawn"]),
    ("pnp_no_marker",      "pnp_rings",    {"drop": ["marker"]},                                     "fail",  ["group pnp.Q named by the dictionary is not drawn"]),
    ("pnp_base_no_label",  "pnp_rings",    {"drop": ["base_label"]},                                 "fail",  ["has base taps on no label and substrate taps on C"]),
    ("pnp_no_substrate",   "pnp_rings",    {"drop": ["collector_label"]},                            "fail",  ["has base taps on B and substrate taps on no label"]),
    ("pnp_two_bases",      "pnp_rings",    {"add": [["tap", 2.0, 0, 2.3, 0.3], ["nsdm", 1.875, -0.125, 2.425, 0.425],
                                                    ["licon", 2.065, 0.065, 2.235, 0.235], ["li", 2.0, 0, 2.3, 0.3]],
                                            "label": [["li", "B2", 2.15, 0.15]]},                    "fail",  ["not one net of each"]),
    ("pnp_device_garbled", "pnp_rings",    {"set": {"arrays/0/groups/0/device": "pnp_05v5"}},       "fail",  ["arrays[0].groups[0].device pnp_05v5 is not pnp_05v5_WxpxxLxpxx"]),
    ("pnp_no_base_net",    "pnp_rings",    {"delete": ["arrays/0/groups/0/nets/b"]},                 "fail",  ["arrays[0].groups[0].nets has no key b"]),
    ("pnp_emitter_number", "pnp_rings",    {"set": {"arrays/0/groups/0/nets/e": 5}},                 "fail",  ["arrays[0].groups[0].nets.e is not a non-empty string"]),
    ("pnp_gate_terminal",  "pnp_rings",    {"set": {"arrays/0/groups/0/nets/g": "G"}},               "fail",  ["arrays[0].groups[0].nets has terminal g, not one of e, b, c"]),
    ("pnp_ring_no_net",    "pnp_rings",    {"delete": ["rings/1/net"]},                              "fail",  ["rings[1] has no key net"]),

    ("res_ring_closed",    "ladder_ring",  {},                                                       "pass",  ["ring guard closed, 4 devices inside"]),
    ("res_ring_open",      "ladder_ring",  {"drop": ["ring_left"]},                                  "fail",  ["ring guard is not closed"]),
    ("res_outside",        "ladder_ring",  {"move": {"s1": [12.0, 0]},
                                            "add": [["urpm", 16.8, -1.2, 18.61, 5.2]]},              "fail",  ["ring guard does not enclose ladder.S1"]),
    ("res_dummy_outside",  "ladder_ring",  {"move": {"d1": [0, 9.0]},
                                            "add": [["urpm", 7.3, 7.8, 9.11, 14.2]]},                "fail",  ["ring guard does not enclose ladder.dummy"]),
    ("res_no_urpm",        "ladder_ring",  {"drop": ["urpm"]},                                       "fail",  ["resistor at (3.205, 2.000) um is not covered by urpm"]),
    ("res_one_head",       "ladder_ring",  {"add": [["polyrs", 2.5, 4.0, 3.91, 5.0]]},               "fail",  ["resistor at (3.205, 2.460) um touches 1 heads, not 2"]),
    ("res_uneven_heads",   "ladder_ring",  {"add": [["polyrs", 2.5, 4.0, 3.0, 5.0]]},                "fail",  ["has heads of unequal width"]),
    ("res_wrong_width",    "ladder_ring",  {"set": {"arrays/0/groups/0/device": "res_xhigh_po_5p73"}},
                                                                                                     "fail",  ["group ladder.S0 named by the dictionary is not drawn"]),
    ("res_swapped_ends",   "ladder_ring",  {"set": {"arrays/0/groups/1/nets": {"r0": "T2", "r1": "T1"}}},
                                                                                                     "pass",  ["ring guard closed, 4 devices inside"]),
    ("res_no_r1",          "ladder_ring",  {"delete": ["arrays/0/groups/0/nets/r1"]},                "fail",  ["arrays[0].groups[0].nets has no key r1"]),
    ("res_bad_terminal",   "ladder_ring",  {"set": {"arrays/0/groups/0/nets": {"r0": "T0", "d": "T1"}}},
                                                                                                     "fail",  ["arrays[0].groups[0].nets has terminal d, not one of r0, r1"]),
    ("res_garbled_device", "ladder_ring",  {"set": {"arrays/0/groups/0/device": "res_xhigh_po"}},    "fail",  ["arrays[0].groups[0].device is res_xhigh_po, not res_xhigh_po_W"]),
    ("res_high_po",        "ladder_ring",  {"set": {"arrays/0/groups/0/device": "res_high_po_1p41"}},
                                                                                                     "fail",  ["arrays[0].groups[0].device is res_high_po_1p41, not res_xhigh_po_W"]),

    ("mim_ring_closed",    "mim_ring",     {},                                                       "pass",  ["dummy ring of cdac closed, 24 boundary positions on the 6 by 8 grid, "
                                                                                                                "9 active units checked, fewest full-size neighbours 4 (cdac.H at column 2, row 1)"]),
    ("mim_ring_gap",       "mim_ring",     {"drop": ["0,3"], "set": {"arrays/0/groups/3/units": 38}},
                                                                                                     "fail",  ["dummy ring of cdac is open at column 0, row 3 (no unit there)",
                                                                                                                "dummy ring of cdac: cdac.B at column 1, row 3 has no unit to its left",
                                                                                                                "dummy ring of cdac open at 1, 24 boundary positions"]),
    ("mim_ring_corner",    "mim_ring",     {"drop": ["5,7"], "set": {"arrays/0/groups/3/units": 38}},
                                                                                                     "fail",  ["dummy ring of cdac is open at column 5, row 7 (no unit there)"]),
    ("mim_ring_active",    "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, RING_SPARE, "A D B B D A",
                                                     RING_CORE[1], RING_SPARE, "D D H D D D", RING_BOUNDARY]},
                                                                                                     "fail",  ["dummy ring of cdac is open at column 0, row 4 (active unit cdac.A there)",
                                                                                                                "dummy ring of cdac is open at column 5, row 4 (active unit cdac.A there)",
                                                                                                                "dummy ring of cdac: cdac.A at column 0, row 4 has no unit to its left",
                                                                                                                "dummy ring of cdac: cdac.A at column 5, row 4 has no unit to its right"]),
    ("mim_half_below",     "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, RING_SPARE, *RING_CORE,
                                                     "D D H D D D", RING_SPARE, RING_BOUNDARY]},    "fail",  ["dummy ring of cdac: cdac.A at column 2, row 3 has cdac.H of 3.000 x 1.425 um below it",
                                                                                                                "fewest full-size neighbours 3 (cdac.A at column 2, row 3)"]),
    ("mim_half_above",     "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, "D D D H D D", *RING_CORE,
                                                     RING_SPARE, RING_SPARE, RING_BOUNDARY]},       "fail",  ["dummy ring of cdac: cdac.B at column 3, row 4 has cdac.H of 3.000 x 1.425 um above it"]),
    ("mim_fewest_left",    "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, RING_SPARE, "D A B B A D",
                                                     "D B H A B D", "D d D D D D", RING_SPARE, RING_BOUNDARY],
                                            "set": {"arrays/0/groups/0/units": 3, "arrays/0/groups/0/matched": False,
                                                    "arrays/0/groups/3/units": 40}},                "fail",  ["dummy ring of cdac: cdac.B at column 1, row 3 has cdac.H of 3.000 x 1.425 um to its right",
                                                                                                                "dummy ring of cdac: cdac.B at column 1, row 3 has cdac.dummy of 3.000 x 1.425 um below it",
                                                                                                                "dummy ring of cdac: cdac.A at column 3, row 3 has cdac.H of 3.000 x 1.425 um to its left",
                                                                                                                "fewest full-size neighbours 2 (cdac.B at column 1, row 3)"]),
    ("mim_fewest_right",   "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, RING_SPARE, "D A B B A D",
                                                     "D B A H B D", "D D D D d D", RING_SPARE, RING_BOUNDARY],
                                            "set": {"arrays/0/groups/0/units": 3, "arrays/0/groups/0/matched": False,
                                                    "arrays/0/groups/3/units": 40}},                "fail",  ["dummy ring of cdac: cdac.B at column 4, row 3 has cdac.H of 3.000 x 1.425 um to its left",
                                                                                                                "dummy ring of cdac: cdac.B at column 4, row 3 has cdac.dummy of 3.000 x 1.425 um below it",
                                                                                                                "dummy ring of cdac: cdac.A at column 2, row 3 has cdac.H of 3.000 x 1.425 um to its right",
                                                                                                                "fewest full-size neighbours 2 (cdac.B at column 4, row 3)"]),
    ("mim_half_on_ring",   "mim_ring",     {"rows": [RING_BOUNDARY, RING_SPARE, RING_SPARE, *RING_CORE,
                                                     RING_SPARE, RING_SPARE, "D D D d D D"],
                                            "set": {"arrays/0/groups/3/units": 40},
                                            "delete": ["arrays/0/groups/2"]},                       "fail",  ["dummy ring of cdac is open at column 3, row 0 (a dummy of 3.000 x 1.425 um there, "
                                                                                                                "not of 3.000 x 3.000 um)"]),
    ("mim_off_grid_x",     "mim_ring",     {"move": {"3,0": [0.001, 0]}},                            "fail",  ["dummy ring of cdac: cdac.dummy with its corner at (13.501, 0.000) um is 0.0010 um "
                                                                                                                "off the grid of 4.500 by 4.750 um"]),
    ("mim_off_grid_y",     "mim_ring",     {"move": {"2,3": [0, -0.001]}},                           "fail",  ["dummy ring of cdac: cdac.A with its corner at (9.000, 14.249) um is 0.0010 um off the grid"]),
    ("mim_off_grid_half",  "mim_ring",     {"move": {"2,1": [-0.003, 0.004]}},                       "fail",  ["dummy ring of cdac: cdac.H with its corner at (8.997, 4.754) um is 0.0050 um off the grid"]),
    ("mim_off_grid_far",   "mim_ring",     {"move": {"0,0": [0, -2.0]}},                             "fail",  ["dummy ring of cdac: cdac.dummy with its corner at (0.000, -2.000) um is 2.0000 um off the grid"]),
    ("mim_shared_place",   "mim_ring",     {"add": [["met3", -1.64, -2.9, -0.36, -0.86], ["capm", -1.5, -2.0, -0.5, -1.0],
                                                    ["via3", -1.1, -1.6, -0.9, -1.4], ["met4", -1.5, -2.8, -0.5, -1.0],
                                                    ["via3", -1.1, -2.7, -0.9, -2.5]],
                                            "label": [["met3", "VSS", -1.0, -2.8]],
                                            "set": {"arrays/0/groups/3/units": 40}},                "fail",  ["dummy ring of cdac: cdac.dummy with its corner at (-1.500, -2.000) um is 2.5000 um off the grid",
                                                                                                                "dummy ring of cdac: 2 units share column 0, row 0 (cdac.dummy and cdac.dummy)"]),
    ("mim_size_tie",       "mim_ring",     {"rows": ["d A", "A d"],
                                            "set": {"arrays/0/groups": [
                                                {"name": "A", "device": "cap_mim_m3_1", "nets": {"top": "TOP", "bottom": "A"},
                                                 "units": 2, "matched": True},
                                                {"name": "dummy", "device": "cap_mim_m3_1", "nets": {"top": "VSS", "bottom": "VSS"},
                                                 "units": 2, "matched": False}]}},                  "fail",  ["dummy ring of cdac: no unit size is the most common "
                                                                                                                "(2 of 3.000 x 3.000 um and 2 of 3.000 x 1.425 um)"]),
    ("mim_one_column",     "mim_ring",     {"rows": ["D", "D", "D"],
                                            "set": {"arrays/0/groups": [
                                                {"name": "dummy", "device": "cap_mim_m3_1", "nets": {"top": "VSS", "bottom": "VSS"},
                                                 "units": 3, "matched": False}]}},                  "fail",  ["dummy ring of cdac: the full-size units stand in one column, "
                                                                                                                "so its pitch cannot be measured"]),
    ("mim_dummy_nets",     "mim_ring",     {"set": {"arrays/0/groups/3/nets": {"top": "VDD", "bottom": "VDD"}}},
                                                                                                     "fail",  ["group cdac.dummy named by the dictionary is not drawn",
                                                                                                                "dummy ring of cdac is open at column 0, row 3 (active unit cdac.A there)"]),
    ("mim_no_dummy_group", "mim_cc",       {},                                                       "pass",  ["dummy ring of cc not checked (no group named dummy)"]),
    ("mos_no_dummy_ring",  "abba_ring",    {},                                                       "pass",  ["dummy ring of row not checked (kind mos, not mim)"]),
]

# These are drawn again with every shape, label, instance and group listed
# in the other order, and must report the same dummy ring lines.
REORDERED = ["mim_ring_closed", "mim_ring_gap", "mim_ring_active", "mim_half_below", "mim_fewest_right",
             "mim_off_grid_x", "mim_shared_place", "mim_size_tie"]

# cases on the command line or the input files themselves
SPECIAL = [
    # case                 file            how                  messages
    ("no_gds",             "mim_cc",       "no_gds",            ["no GDS at"]),
    ("garbled_gds",        "mim_cc",       "garbled_gds",       ["cannot read GDS"]),
    ("no_descriptor",      "mim_cc",       "no_descriptor",     ["no descriptor at"]),
    ("garbled_descriptor", "mim_cc",       "garbled_descriptor", ["cannot read descriptor"]),
    ("wrong_top_cell",     "mim_cc",       "wrong_cell",        ["top cell of", "is case_mim, not prim_other",
                                                                 "cell is case_mim, not prim_other"]),
    ("no_klayout",         "mim_cc",       "no_klayout",        ["cannot import klayout.db"]),
    ("no_argument",        "mim_cc",       "no_argument",       ["usage: layout.py"]),
]


# ================================================================ case files

def walk(record, path):
    keys = [int(key) if key.isdigit() else key for key in path.split("/")]
    for key in keys[:-1]:
        record = record[key]
    return record, keys[-1]


def tagged(row, size):
    if len(row) == size + 1 and isinstance(row[-1], str):
        return row[:-1], row[-1]
    return row, None


def expand(case, edits):
    case = copy.deepcopy(case)
    shapes = [tagged(row, 5) for row in case.get("shapes", [])]
    labels = [tagged(row, 4) for row in case.get("labels", [])]
    instances = []
    for row in case.get("instances", []):
        row, tag = tagged(row, 7) if len(row) > 4 else tagged(row, 3)
        instances.append((row, tag))

    # grid of units
    grid = case.get("grid")
    if grid:
        (origin_x, origin_y), (pitch_x, pitch_y) = grid["origin"], edits.get("pitch", grid["pitch"])
        layer, offset_x, offset_y = grid["label"]
        kinds = grid.get("kinds", {})
        rows = edits.get("rows", grid["rows"])
        for index, text in enumerate(rows):
            row = len(rows) - 1 - index
            for column, name in enumerate(text.split()):
                if name == ".":
                    continue
                cell, label = kinds.get(name, (grid["cell"], name))
                x, y = origin_x + column * pitch_x, origin_y + row * pitch_y
                tag = f"{column},{row}"
                instances.append(([cell, x, y], tag))
                labels.append(([layer, label, x + offset_x, y + offset_y], tag))

    # geometry edits
    dropped = set(edits.get("drop", []))
    moves = edits.get("move", {})
    names = edits.get("relabel", {})

    def shift(row, tag, columns):
        dx, dy = moves.get(tag, (0, 0))
        row = list(row)
        for column in columns:
            row[column] += dx
            row[column + 1] += dy
        return row

    # Only placed cells are written, because any other would be a second top cell.
    spec = {
        "cell": case["cell"],
        "cells": {name: rows for name, rows in case.get("cells", {}).items()
                  if any(row[0] == name for row, tag in instances if tag not in dropped)},
        "shapes": [shift(row, tag, (1, 3)) for row, tag in shapes if tag not in dropped]
                  + edits.get("add", []),
        "labels": [shift([row[0], names.get(tag, row[1]), *row[2:]], tag, (2,))
                   for row, tag in labels if tag not in dropped] + edits.get("label", []),
        "instances": [shift(row, tag, (1,)) for row, tag in instances if tag not in dropped],
    }
    if edits.get("reverse"):
        for key in ("shapes", "labels", "instances"):
            spec[key].reverse()

    # descriptor edits
    describe = copy.deepcopy(case["describe"])
    for target, source in edits.get("copy", {}).items():
        record, key = walk(describe, source)
        value = copy.deepcopy(record[key])
        record, key = walk(describe, target)
        record.insert(key, value)
    for path, value in edits.get("set", {}).items():
        record, key = walk(describe, path)
        if isinstance(record, list) and key == len(record):
            record.append(value)
        else:
            record[key] = value
    for path in edits.get("delete", []):
        record, key = walk(describe, path)
        del record[key]
    if "swap" in edits:
        path, first, second = edits["swap"]
        record, key = walk(describe, path)
        items = record[key]
        items[first], items[second] = items[second], items[first]
    if edits.get("reverse_groups"):
        for array in describe["arrays"]:
            array["groups"].reverse()
    return spec, describe


# runs under PYTHON, which has klayout
def build_all(listing):
    import klayout.db as db

    for spec_path, gds_path in json.loads(Path(listing).read_text()):
        spec = json.loads(Path(spec_path).read_text())
        layout = db.Layout()
        layout.dbu = 0.001

        def box(x1, y1, x2, y2):
            return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))

        def layer(name, datatype=None):
            number, drawing = LAYERS[name]
            return layout.layer(number, drawing if datatype is None else datatype)

        top = layout.create_cell(spec["cell"])
        cells = {}
        for name, rows in spec["cells"].items():
            cells[name] = layout.create_cell(name)
            for layer_name, *corners in rows:
                cells[name].shapes(layer(layer_name)).insert(box(*corners))
        for name, *corners in spec["shapes"]:
            top.shapes(layer(name)).insert(box(*corners))
        for name, text, x, y in spec["labels"]:
            point = db.Trans(round(x * 1000), round(y * 1000))
            top.shapes(layer(name, LABEL_DATATYPE)).insert(db.Text(text, point))
        for name, x, y, *array in spec["instances"]:
            place = db.Trans(round(x * 1000), round(y * 1000))
            index = cells[name].cell_index()
            if array:
                columns, rows, step_x, step_y = array
                top.insert(db.CellInstArray(index, place, db.Vector(round(step_x * 1000), 0),
                                            db.Vector(0, round(step_y * 1000)), columns, rows))
            else:
                top.insert(db.CellInstArray(index, place))
        layout.write(gds_path)


# Every (spec, GDS) pair of a listing drawn in one klayout run
def build_gds(path, listing):
    path.write_text(json.dumps(listing))
    code = "import sys; sys.path.insert(0, sys.argv[1]); import test_layout_check; " \
           "test_layout_check.build_all(sys.argv[2])"
    result = subprocess.run([PYTHON, "-c", code, str(Path(__file__).parent), str(path)],
                            capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise RuntimeError(f"case GDS not built:\n{result.stdout}{result.stderr}")


# ================================================================ tests

class LayoutCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        cls.files = {}
        listing = []
        cases = {name: json.loads((CASES / f"{name}.json").read_text())
                 for name in {row[1] for row in TABLE + SPECIAL}}

        # every variant drawn in one klayout run
        variants = [(name, file, edits) for name, file, edits, *_ in TABLE]
        variants += [(f"{name}_reordered", file, {**edits, "reverse": True, "reverse_groups": True})
                     for name, file, edits, *_ in TABLE if name in REORDERED]
        variants += [(name, file, {}) for name, file, *_ in SPECIAL]
        for name, file, edits in variants:
            spec, describe = expand(cases[file], edits)
            spec_path = folder / f"{name}.spec.json"
            spec_path.write_text(json.dumps(spec))
            (folder / f"{name}.json").write_text(json.dumps(describe, indent=1))
            listing.append((str(spec_path), str(folder / f"{name}.gds")))
            cls.files[name] = (spec["cell"], folder / f"{name}.gds", folder / f"{name}.json")
        build_gds(folder / "listing.json", listing)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_check(self, cell, gds, describe, python=(PYTHON,), arguments=None):
        if arguments is None:
            arguments = [cell, "--gds", str(gds), "--describe", str(describe)]
        result = subprocess.run([*python, str(SCRIPT), *arguments],
                                capture_output=True, text=True, timeout=60)
        return result, result.stdout + result.stderr

    def assert_outcome(self, result, output, cell, outcome, messages):
        lines = result.stdout.splitlines()
        last = lines[-1] if lines else ""
        if outcome == "pass":
            self.assertEqual(result.returncode, 0, output)
            self.assertEqual(last, f"layout: {cell} pass", output)
            self.assertNotIn(" FAIL ", result.stdout, output)
            for message in messages:
                self.assertTrue(any(message in line for line in lines), f"{message!r} not in\n{output}")
            return
        self.assertEqual(result.returncode, 1, output)
        self.assertRegex(last, rf"^layout: {re.escape(cell)} FAIL \(\d+ problems?\)$", output)
        count = int(re.search(r"\((\d+) problems?\)", last).group(1))
        problems = [line for line in lines[:-1] if line.startswith(f"layout: {cell} FAIL ")]
        self.assertEqual(len(problems), count, output)
        self.assertNotIn("internal error", output)
        for message in messages:
            found = any(message in line for line in problems) or \
                any(message in line for line in lines if line.startswith(f"layout: {cell} worst group")) or \
                any(message in line for line in lines if line.startswith(f"layout: {cell} dummy ring of"))
            self.assertTrue(found, f"{message!r} not in\n{output}")

    def run_case(self, name, outcome, messages):
        cell, gds, describe = self.files[name]
        result, output = self.run_check(cell, gds, describe)
        self.assert_outcome(result, output, cell, outcome, messages)

    def run_reordered(self, name, outcome, messages):
        rings = []
        for variant in (name, f"{name}_reordered"):
            cell, gds, describe = self.files[variant]
            result, output = self.run_check(cell, gds, describe)
            self.assert_outcome(result, output, cell, outcome, messages)
            rings.append([line for line in result.stdout.splitlines() if "dummy ring of" in line])
        self.assertTrue(rings[0], f"no dummy ring line for {name}")
        self.assertEqual(rings[0], rings[1])

    def run_special(self, name, how, messages):
        cell, gds, describe = self.files[name]
        python = (PYTHON,)
        arguments = None
        if how == "no_gds":
            gds = gds.with_name("absent.gds")
        elif how == "garbled_gds":
            gds.write_bytes(random.Random(130).randbytes(4096))
        elif how == "no_descriptor":
            describe = describe.with_name("absent.json")
        elif how == "garbled_descriptor":
            describe = CASES / "garbled_describe.json"
        elif how == "wrong_cell":
            cell = "prim_other"
        elif how == "no_klayout":
            python = (PYTHON, "-S")
        elif how == "no_argument":
            arguments = [cell, "--gds", str(gds)]
        result, output = self.run_check(cell, gds, describe, python, arguments)
        self.assert_outcome(result, output, cell, "fail", messages)


# one test per case
for name, _, _, outcome, messages in TABLE:
    setattr(LayoutCheck, f"test_{name}",
            lambda self, name=name, outcome=outcome, messages=messages: self.run_case(name, outcome, messages))
for name, _, _, outcome, messages in TABLE:
    if name in REORDERED:
        setattr(LayoutCheck, f"test_{name}_reordered",
                lambda self, name=name, outcome=outcome, messages=messages: self.run_reordered(name, outcome, messages))
for name, _, how, messages in SPECIAL:
    setattr(LayoutCheck, f"test_{name}",
            lambda self, name=name, how=how, messages=messages: self.run_special(name, how, messages))


if __name__ == "__main__":
    unittest.main()
