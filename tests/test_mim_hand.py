#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mim_hand.py  MiM hand check cases run as subprocesses
# ------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from support import assert_hand_outcome

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "mim_hand.py"
CASES  = ROOT / "tests" / "cases" / "mim_hand"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

# kit's sw_mm_cmim over a 3.15 um unit, 8 against 1 units
HAND = 100 * 4.7e-3 / 3.15 * math.sqrt(1 / 8 + 1)

# A number is that multiple of HAND written to a report; None passes.
TABLE = [
    # case              report                   models                    reason
    ("kit_hand",        1.0,                     "kit",                    None),
    ("low_bound",       0.70,                    "kit",                    None),
    ("high_bound",      1.40,                    "kit",                    None),
    ("below_low",       0.69,                    "kit",                    "0.69 outside 0.7 to 1.4"),
    ("above_high",      1.41,                    "kit",                    "1.41 outside 0.7 to 1.4"),
    ("double",          2.0,                     "kit",                    "2 outside 0.7 to 1.4"),
    ("half",            0.5,                     "kit",                    "0.5 outside 0.7 to 1.4"),
    ("run_sample",      "report_run.json",       "kit",                    None),
    ("no_report",       "report_absent.json",    "kit",                    "report_absent.json missing"),
    ("garbled_report",  "report_garbled.json",   "kit",                    "not valid JSON"),
    ("no_figure",       "report_no_figure.json", "kit",                    "spec.mim_ratio_sigma missing"),
    ("figure_string",   "report_string.json",    "kit",                    "not a number"),
    ("figure_zero",     0.0,                     "kit",                    "is not positive: 0.0"),
    ("no_models",       1.0,                     "models_absent",          "models_absent missing"),
    ("no_cmim",         1.0,                     "models_no_cmim",         "sw_mm_cmim not found"),
    ("cmim_twice",      1.0,                     "models_cmim_twice",      "sw_mm_cmim given with different values"),
    ("cmim_repeated",   1.0,                     "models_cmim_repeated",   None),
    ("cmim_expression", 1.0,                     "models_cmim_expression", "is not a plain number"),
]


class MimHandCheck(unittest.TestCase):
    def run_case(self, report, models, reason):
        with tempfile.TemporaryDirectory() as folder:
            if isinstance(report, float):
                path = Path(folder, "report.json")
                path.write_text(json.dumps({"figures": {"spec.mim_ratio_sigma": report * HAND}}))
            else:
                path = CASES / report
            result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(path),
                                     "--models", str(KIT if models == "kit" else CASES / models)],
                                    capture_output=True, text=True, timeout=60)
        assert_hand_outcome(self, result, "mim_hand", HAND, reason)


# one test per case
for name, *case in TABLE:
    setattr(MimHandCheck, f"test_{name}", lambda self, case=case: self.run_case(*case))


if __name__ == "__main__":
    unittest.main()
