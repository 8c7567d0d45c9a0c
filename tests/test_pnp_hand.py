#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_pnp_hand.py  pnp hand check cases run as subprocesses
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
SCRIPT = ROOT / "check" / "pnp_hand.py"
CASES  = ROOT / "tests" / "cases" / "pnp_hand"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

VT        = 1.38064852e-23 * 300.15 / 1.6021766208e-19
TOLERANCE = 2.0      # mV
LN2_MV    = 1000 * VT * math.log(2)


# Gummel-Poon with base and collector at 0 V, solved by Newton steps
def solve(card, current=1e-6):
    ratio = 300.15 / (card["tref"] + 273.15)
    factlog = (ratio - 1) * card["eg"] / VT + card["xti"] * math.log(ratio)
    saturation = card["is"] * math.exp(factlog)
    gain = card["bf"] * ratio ** card["xtb"]
    leakage = card["ise"] * math.exp(factlog / card["ne"]) / ratio ** card["xtb"]

    def total(vbe):
        forward = saturation * math.expm1(vbe / (card["nf"] * VT))
        charge = (1 / (1 - vbe / card["var"]) if card["var"] else 1.0) \
            * (1 + math.sqrt(1 + 4 * forward / card["ikf"] if card["ikf"] else 1.0)) / 2
        base = forward / gain + leakage * math.expm1(vbe / (card["ne"] * VT))
        return forward / charge + base, base

    vbe = card["nf"] * VT * math.log(current / saturation)
    for _ in range(100):
        value, _ = total(vbe)
        slope = (total(vbe + 1e-6)[0] - value) / 1e-6
        vbe -= (value - current) / slope
    _, base = total(vbe)
    return 1000 * (vbe + current * card["re"] + base * card["rb"])


# hand values in mV, written out from the kit's lines
KIT_CARD = {
    "is": 1.5075e-18 * 9.2840e-01 / (197.0 / 197), "nf": 1.028,
    "bf": 19.35 * 9.5154e-01 * 1.0 ** 0.75, "ise": 9.4936e-17, "ne": 1.6444,
    "var": 4.3, "ikf": 3.3057e-05, "re": 219, "rb": 316.21,
    "tref": 30, "eg": 1.2, "xti": 1.1, "xtb": 2.2132,
}
SMALL_HAND = 1000 * VT * math.log1p(1e-6 / 1e-16)
HAND = {"kit": solve(KIT_CARD), "small": SMALL_HAND}

LOG = """Circuit: * run at tt, 1.8 v, {temp} c
Doing analysis at TEMP = {temp:.6f} and TNOM = 27.000000
No. of Data Rows : 1
{figures}dvbe_mv = 7.028478e+01
Note: Simulation executed from .control section
"""

# models: "kit", or the small set with (file, old, new) edits.
# log: an offset in mV from the hand value, or a named log fault.
TABLE = [
    # case              report                   log               models                                                                    reason
    ("kit_hand",        "write",                 0.0,              "kit",                                                                    None),
    ("inside_low",      "write",                 -1.99,            "kit",                                                                    None),
    ("inside_high",     "write",                 1.99,             "kit",                                                                    None),
    ("outside_low",     "write",                 -2.01,            "kit",                                                                    "-2.01 mV from the hand"),
    ("outside_high",    "write",                 2.01,             "kit",                                                                    "+2.01 mV from the hand"),
    ("double_current",  "write",                 LN2_MV,           "kit",                                                                    "mV from the hand"),
    ("half_current",    "write",                 -LN2_MV,          "kit",                                                                    "mV from the hand"),
    ("small_hand",      "write",                 0.0,              [],                                                                       None),
    ("small_low",       "write",                 -2.01,            [],                                                                       "-2.01 mV from the hand"),
    ("small_high",      "write",                 2.01,             [],                                                                       "+2.01 mV from the hand"),
    ("no_report",       "report_absent.json",    0.0,              "kit",                                                                    "report_absent.json missing"),
    ("garbled_report",  "report_garbled.json",   0.0,              "kit",                                                                    "not valid JSON"),
    ("no_figure",       "report_no_figure.json", 0.0,              "kit",                                                                    "spec.pnp_vbe missing"),
    ("figure_string",   "report_string.json",    0.0,              "kit",                                                                    "not a number"),
    ("no_log",          "write",                 "absent",         "kit",                                                                    "spec/pnp/tt/run.log missing"),
    ("log_no_figure",   "write",                 "no_figure",      "kit",                                                                    "vbe_mv missing from"),
    ("log_twice",       "write",                 "twice",          "kit",                                                                    "vbe_mv printed 2 times"),
    ("log_nan",         "write",                 "nan",            "kit",                                                                    "is not a number: 'vbe_mv = nan'"),
    ("log_hot",         "write",                 "hot",            "kit",                                                                    "is at 125 C, not 27 C"),
    ("log_no_temp",     "write",                 "no_temp",        "kit",                                                                    "gives 0 analysis temperatures"),
    ("no_models",       "write",                 0.0,              "absent",                                                                 "models_absent missing"),
    ("no_bjt_file",     "write",                 0.0,              [("models_bjt.spice", None, None)],                                       "models_bjt.spice missing"),
    ("garbled_is",      "write",                 0.0,              [("models_bjt.spice", "dkispp / sw_func_rdp", "dkispp / ")],              "models_bjt.spice:8 is not an expression"),
    ("unclosed_is",     "write",                 0.0,              [("models_bjt.spice", "(1+mm_is)'", "(1+mm_is)")],                        "has an unclosed '"),
    ("function_is",     "write",                 0.0,              [("models_bjt.spice", "1.0e-016*dkispp", "1.0e-016*sqrt(dkispp)")],       "which the hand check does not evaluate"),
    ("unknown_name",    "write",                 0.0,              [("models_bjt.spice", "sw_func_rdp*", "sw_nokit*")],                      "sw_nokit not found in models_bjt.spice"),
    ("is_twice",        "write",                 0.0,              [("models_bjt.spice", "+ nf = '1.0'", "+ nf = '1.0'\n+ is = 2e-16")],     "is given with different values"),
    ("no_nf",           "write",                 0.0,              [("models_bjt.spice", "+ nf = '1.0'\n", "")],                             "nf not found in models_bjt.spice"),
    ("zero_nf",         "write",                 0.0,              [("models_bjt.spice", "nf = '1.0'", "nf = '0.0'")],                       "nf of sky130_fd_pr__pnp_05v5_w0p68l0p68 is not positive"),
    ("no_subckt",       "write",                 0.0,              [("models_bjt.spice", ".subckt  sky130_fd_pr__pnp_05v5_W0p68L0p68",
                                                                     ".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40")],                          "subcircuit sky130_fd_pr__pnp_05v5_w0p68l0p68 not found"),
    ("no_ends",         "write",                 0.0,              [("models_bjt.spice", ".ends sky130_fd_pr__pnp_05v5_W0p68L0p68\n", "")],  "has no .ends"),
    ("two_cards",       "write",                 0.0,              [("models_bjt.spice", "+ tref = 27", "+ tref = 27\n.model other pnp")],   "holds 2 model cards, not 1"),
    ("corner_shifted",  "write",                 0.0,              [("parameters_res_nom.spice", "corner_factor*0.0", "corner_factor*31.0")], "is not a plain number"),
    ("no_corner_value", "write",                 0.0,              [("parameters_res_nom.spice", "sw_rdp", "sw_rdn")],                       "sw_rdp not found in"),
]


class PnpHandCheck(unittest.TestCase):
    def run_case(self, report, log, models, reason):
        hand = HAND["kit" if models in ("kit", "absent") else "small"]
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            if report == "write":
                path = folder / "report.json"
                path.write_text(json.dumps({"figures": {"spec.pnp_vbe": 572.2, "spec.pnp_dvbe": 53.65}}))
                self.write_log(folder, log, hand)
            else:
                path = CASES / report

            if models == "kit":
                models_path = KIT
            elif models == "absent":
                models_path = CASES / "models_absent"
            else:
                models_path = folder / "models"
                shutil.copytree(CASES / "models_small", models_path)
                for file, old, new in models:
                    target = models_path / file
                    if old is None:
                        target.unlink()
                        continue
                    text = target.read_text()
                    self.assertIn(old, text)
                    target.write_text(text.replace(old, new, 1))

            result = subprocess.run([sys.executable, str(SCRIPT), "--report", str(path),
                                     "--models", str(models_path)],
                                    capture_output=True, text=True, timeout=60)
        assert_hand_outcome(self, result, "pnp_hand", hand, reason)

    def write_log(self, folder, log, hand):
        if log == "absent":
            return
        temp = 125 if log == "hot" else 27
        figures = f"vbe_mv = {hand + log:.10e}\n" if isinstance(log, float) else ""
        if log in ("hot", "twice"):
            figures = f"vbe_mv = {hand:.10e}\n" * (2 if log == "twice" else 1)
        elif log == "nan":
            figures = "vbe_mv = nan\n"
        text = LOG.format(temp=temp, figures=figures)
        if log == "no_temp":
            text = "\n".join(line for line in text.splitlines() if "TEMP" not in line)
            text = text.replace("No. of", f"vbe_mv = {hand:.10e}\nNo. of")
        path = folder / "spec" / "pnp" / "tt" / "run.log"
        path.parent.mkdir(parents=True)
        path.write_text(text)

    def test_hand_values(self):
        # the written-out kit value sits near the tt simulation (742.5 mV)
        self.assertAlmostEqual(HAND["kit"], 742.56, delta=0.5)
        self.assertAlmostEqual(HAND["small"], 595.56, delta=0.01)

    def test_bad_options(self):
        for options in (["--current", "0"], ["--current", "-1e-6"], ["--device", "pnp;05v5"]):
            with self.subTest(options=options):
                result = subprocess.run([sys.executable, str(SCRIPT), "--report", "report.json",
                                         "--models", str(KIT), *options],
                                        capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


# one test per case
for name, *case in TABLE:
    setattr(PnpHandCheck, f"test_{name}", lambda self, case=case: self.run_case(*case))


if __name__ == "__main__":
    unittest.main()
