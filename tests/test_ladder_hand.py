#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_ladder_hand.py  ladder hand check cases run as subprocesses
# ------------------------------------------------------------------
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from support import assert_hand_outcome

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "ladder_hand.py"
CASES  = ROOT / "tests" / "cases" / "ladder_hand"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


# hand values in percent, written out from the kit's draw
def hand(draw, width, length, tap, count):
    return 100 * draw / math.sqrt(width * length) * math.sqrt((count - tap) / (tap * count))


SETS = {
    "middle":  ([],                               hand(4.64e-2, 5.73, 20, 4, 8)),
    "quarter": (["--tap", "2"],                   hand(4.64e-2, 5.73, 20, 2, 8)),
    "eighth":  (["--tap", "1"],                   hand(4.64e-2, 5.73, 20, 1, 8)),
    "narrow":  (["--segment", "0.35", "10",
                 "--segments", "4", "--tap", "1"], hand(4.64e-2, 0.35, 10, 1, 4)),
    "small":   ([],                               hand(2.32e-2, 5.73, 20, 4, 8)),
    "end_tap": (["--tap", "8"],                   1.0),
    "zero":    (["--tap", "0"],                   1.0),
}

# Models are the kit's, the small set, or the small set with one case
# folder's files laid over it; a file name after a minus is removed. A
# number is that multiple of the set's hand value written to a report,
# and None passes.
TABLE = [
    # case              report                   models                          set        reason
    ("kit_hand",        1.0,                     "kit",                          "middle",  None),
    ("inside_low",      0.701,                   "kit",                          "middle",  None),
    ("inside_high",     1.399,                   "kit",                          "middle",  None),
    ("below_low",       0.699,                   "kit",                          "middle",  "0.699 outside 0.7 to 1.4"),
    ("above_high",      1.401,                   "kit",                          "middle",  "1.401 outside 0.7 to 1.4"),
    ("double",          2.0,                     "kit",                          "middle",  "2 outside 0.7 to 1.4"),
    ("half",            0.5,                     "kit",                          "middle",  "0.5 outside 0.7 to 1.4"),
    ("quarter_tap",     1.0,                     "kit",                          "quarter", None),
    ("quarter_low",     0.699,                   "kit",                          "quarter", "0.699 outside 0.7 to 1.4"),
    ("eighth_tap",      1.0,                     "kit",                          "eighth",  None),
    ("eighth_high",     1.401,                   "kit",                          "eighth",  "1.401 outside 0.7 to 1.4"),
    ("narrow_segment",  1.0,                     "kit",                          "narrow",  None),
    ("small_models",    1.0,                     "small",                        "small",   None),
    ("small_as_kit",    2.0,                     "small",                        "small",   "2 outside 0.7 to 1.4"),
    ("tap_at_end",      1.0,                     "kit",                          "end_tap", "tap 8 is not between the ends of 8 segments"),
    ("tap_zero",        1.0,                     "kit",                          "zero",    "not a positive count: 0"),
    ("no_report",       "report_absent.json",    "kit",                          "middle",  "report_absent.json missing"),
    ("garbled_report",  "report_garbled.json",   "kit",                          "middle",  "not valid JSON"),
    ("no_figure",       "report_no_figure.json", "kit",                          "middle",  "spec.ladder_ratio_sigma missing"),
    ("figure_string",   "report_string.json",    "kit",                          "middle",  "not a number"),
    ("figure_zero",     0.0,                     "kit",                          "middle",  "is not positive: 0.0"),
    ("no_models",       1.0,                     "models_absent",                "middle",  "models_absent missing"),
    ("garbled_draw",    1.0,                     "models_garbled",               "small",   "is not a plain number: '2.320e-02x'"),
    ("no_draw",         1.0,                     "models_no_draw",               "small",   "sw_mm_sky130_fd_pr__res_xhigh_po not found"),
    ("draw_twice",      1.0,                     "models_draw_twice",            "small",   "given with different values"),
    ("no_factor",       1.0,                     "models_no_factor",             "small",   "mismatch_factor not found"),
    ("rbody_garbled",   1.0,                     "models_rbody_garbled",         "small",   "does not parse"),
    ("no_area",         1.0,                     "models_no_area",               "small",   "lacks sqrt(l*w*mult)"),
    ("no_subckt",       1.0,                     "models_no_subckt",             "small",   "subcircuit sky130_fd_pr__res_xhigh_po not found"),
    ("head_only",       1.0,                     "models_head_only",             "small",   "not a product with one factor holding"),
    ("no_nominal",      1.0,                     "models_no_nominal",            "small",   "has no positive nominal part"),
    ("no_resistors",    1.0,                     "-models_resistors.spice",      "small",   "models_resistors.spice missing"),
]


class LadderHandCheck(unittest.TestCase):
    def models(self, name, folder):
        if name == "kit":
            return KIT
        if name == "models_absent":
            return CASES / name
        target = Path(folder, "models")
        shutil.copytree(CASES / "models_small", target)
        if name.startswith("-"):
            (target / name[1:]).unlink()
        elif name != "small":
            for source in (CASES / name).iterdir():
                shutil.copy(source, target / source.name)
        return target

    def run_case(self, report, models, set_name, reason):
        options, value = SETS[set_name]
        with tempfile.TemporaryDirectory() as folder:
            if isinstance(report, float):
                path = Path(folder, "report.json")
                path.write_text(json.dumps({"figures": {"spec.ladder_ratio_sigma": report * value}}))
            else:
                path = CASES / report
            result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(path),
                                     "--models", str(self.models(models, folder)), *options],
                                    capture_output=True, text=True, timeout=60)
        if reason is not None and result.returncode == 2:
            self.assertIn(reason, result.stderr, result.stdout + result.stderr)
        else:
            assert_hand_outcome(self, result, "ladder_hand", value, reason)


# one test per case
for name, *case in TABLE:
    setattr(LadderHandCheck, f"test_{name}", lambda self, case=case: self.run_case(*case))


if __name__ == "__main__":
    unittest.main()
