#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_pair_hand.py  pair hand check cases run as subprocesses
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
SCRIPT = ROOT / "check" / "pair_hand.py"
CASES  = ROOT / "tests" / "cases" / "pair_hand"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"


# hand values in mV, written out from the kit's lines
def nfet_hand(width, length, count):
    gain = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965)
            * (0.001 * 56 / (width * length) + 0.999))
    return 1000 * math.sqrt(2) * 3.356e-3 * gain / math.sqrt(width * length * count)


def pfet_hand(width, length, count):
    return 1000 * math.sqrt(2) * 5.856e-3 / math.sqrt(width * length * count)


# device, finger W and L, fingers a device, hand value
SETS = {
    "n":    ("nfet_01v8", 2.0, 0.5, 8, nfet_hand(2.0, 0.5, 8)),
    "p":    ("pfet_01v8", 2.0, 0.5, 8, pfet_hand(2.0, 0.5, 8)),
    "n_4":  ("nfet_01v8", 4.0, 1.0, 2, nfet_hand(4.0, 1.0, 2)),
    "p_4":  ("pfet_01v8", 4.0, 1.0, 2, pfet_hand(4.0, 1.0, 2)),
    "none": ("nokit",     2.0, 0.5, 8, 1.0),
}

# A number is that multiple of the set's hand value written to a
# report; None passes.
TABLE = [
    # case              report                   models                  set     reason
    ("kit_hand",        1.0,                     "kit",                  "n",    None),
    ("low_bound",       0.70,                    "kit",                  "n",    None),
    ("high_bound",      1.40,                    "kit",                  "n",    None),
    ("below_low",       0.69,                    "kit",                  "n",    "0.69 outside 0.7 to 1.4"),
    ("above_high",      1.41,                    "kit",                  "n",    "1.41 outside 0.7 to 1.4"),
    ("double",          2.0,                     "kit",                  "n",    "2 outside 0.7 to 1.4"),
    ("half",            0.5,                     "kit",                  "n",    "0.5 outside 0.7 to 1.4"),
    ("other_finger",    1.0,                     "kit",                  "n_4",  None),
    ("pfet_hand",       1.0,                     "kit",                  "p",    None),
    ("pfet_low_bound",  0.70,                    "kit",                  "p",    None),
    ("pfet_high_bound", 1.40,                    "kit",                  "p",    None),
    ("pfet_below_low",  0.69,                    "kit",                  "p",    "0.69 outside 0.7 to 1.4"),
    ("pfet_above_high", 1.41,                    "kit",                  "p",    "1.41 outside 0.7 to 1.4"),
    ("pfet_other",      1.0,                     "kit",                  "p_4",  None),
    ("small_models",    1.0,                     "models_small",         "n",    None),
    ("small_pfet",      1.0,                     "models_small",         "p",    None),
    ("no_report",       "report_absent.json",    "kit",                  "n",    "report_absent.json missing"),
    ("garbled_report",  "report_garbled.json",   "kit",                  "n",    "not valid JSON"),
    ("no_figure",       "report_no_figure.json", "kit",                  "n",    "spec.pair_offset_sigma missing"),
    ("figure_string",   "report_string.json",    "kit",                  "n",    "not a number"),
    ("figure_zero",     0.0,                     "kit",                  "n",    "is not positive: 0.0"),
    ("no_models",       1.0,                     "models_absent",        "n",    "models_absent missing"),
    ("no_device",       1.0,                     "kit",                  "none", "sw_mm_vth0_sky130_fd_pr__nokit not found"),
    ("no_vth0",         1.0,                     "models_no_vth0",       "n",    "sw_mm_vth0_sky130_fd_pr__nfet_01v8 not found"),
    ("vth0_twice",      1.0,                     "models_vth0_twice",    "n",    "given with different values"),
    ("no_factor",       1.0,                     "models_no_factor",     "n",    "mismatch_factor not found"),
    ("no_fet_file",     1.0,                     "models_no_fet",        "n",    "models_fet.spice missing"),
    ("no_subckt",       1.0,                     "models_no_subckt",     "n",    "subcircuit sky130_fd_pr__nfet_01v8 not found"),
    ("no_delvto",       1.0,                     "models_no_delvto",     "n",    "has no delvto"),
    ("delvto_name",     1.0,                     "models_delvto_name",   "n",    "models_fet.spice:6 uses name nf"),
    ("delvto_brace",    1.0,                     "models_delvto_brace",  "n",    "models_fet.spice:6 has an unclosed brace"),
    ("delvto_square",   1.0,                     "models_delvto_square", "n",    "not linear in swx_vth"),
    ("second_draw",     1.0,                     "models_second_draw",   "n",    "second AGAUSS draw"),
    ("draw_form",       1.0,                     "models_draw_form",     "n",    "lacks sqrt(l*w*mult)"),
    ("draw_twice",      1.0,                     "models_draw_twice",    "n",    "used 2 times"),
]


class PairHandCheck(unittest.TestCase):
    def run_case(self, report, models, key, reason):
        device, width, length, count, hand = SETS[key]
        with tempfile.TemporaryDirectory() as folder:
            if isinstance(report, float):
                path = Path(folder, "report.json")
                path.write_text(json.dumps({"figures": {"spec.pair_offset_sigma": report * hand}}))
            else:
                path = CASES / report
            result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(path),
                                     "--models", str(KIT if models == "kit" else CASES / models),
                                     "--device", device, "--finger", str(width), str(length),
                                     "--fingers", str(count)],
                                    capture_output=True, text=True, timeout=60)
        assert_hand_outcome(self, result, "pair_hand", hand, reason)

    def test_bad_options(self):
        for options in (["--fingers", "0"], ["--finger", "2", "-0.5"], ["--device", "nfet;01v8"]):
            with self.subTest(options=options):
                result = subprocess.run([sys.executable, str(SCRIPT), "--report", "report.json",
                                         "--models", str(KIT), *options],
                                        capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


# one test per case
for name, *case in TABLE:
    setattr(PairHandCheck, f"test_{name}", lambda self, case=case: self.run_case(*case))


if __name__ == "__main__":
    unittest.main()
