#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mirror_hand.py  mirror hand check cases
# ------------------------------------------------------------------
import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "mirror_hand.py"
CASES  = ROOT / "tests" / "cases" / "mirror_hand"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

sys.path.insert(0, str(ROOT / "check"))
import mirror_hand                                    # noqa: E402
from hand import Failure                              # noqa: E402


class Fingers(unittest.TestCase):

    def test_small_cell(self):
        rows = mirror_hand.read_fingers(CASES / "small.spice", "small")
        self.assertEqual(rows["M"].fingers, {"A": ["xma1"], "R": ["xmr2"], "B": ["xmb3", "xmb4"]})
        self.assertEqual(rows["C"].fingers, {"A": ["xca0"], "R": ["xcr1"], "B": ["xcb2", "xcb3"]})
        self.assertEqual((rows["M"].size, rows["C"].size), ((2.0, 2.0), (3.0, 0.5)))
        self.assertEqual(rows["M"].device, "nfet_01v8")

    def assert_fails(self, name, cell, message):
        with self.assertRaises(Failure) as caught:
            mirror_hand.read_fingers(CASES / name, cell)
        self.assertIn(message, str(caught.exception))

    def test_no_reference(self):
        self.assert_fails("no_reference.spice", "small", "has no finger MR")

    def test_mixed_size(self):
        self.assert_fails("mixed_size.spice", "small", "mixed_size.spice:7 differs in device or size")

    def test_mixed_device(self):
        self.assert_fails("mixed_device.spice", "small", "mixed_device.spice:10 differs in device or size")

    def test_garbled_line(self):
        self.assert_fails("garbled.spice", "small", "garbled.spice:11 is not a finger line")

    def test_missing_netlist(self):
        self.assert_fails("absent.spice", "small", "absent.spice missing")

    def test_other_cell(self):
        self.assert_fails("small.spice", "other", "cell other in")


class HandValues(unittest.TestCase):

    def test_ratio_sigma(self):
        # 2 mV a finger, gm/Id 10 per volt, 2 against 8 fingers
        self.assertAlmostEqual(mirror_hand.ratio_sigma(2e-3, 10, 2, 8), 2 * math.sqrt(0.625), places=9)

    def test_output_resistance(self):
        values = {("m1", "gds"): 1e-6, ("m2", "gds"): 1e-6,
                  ("c1", "gds"): 2e-6, ("c1", "gm"): 1e-4, ("c1", "gmbs"): 2e-5}
        # ro 0.5 Mohm and 0.5 Mohm, gm 120 uS
        expected = 0.5e6 + 0.5e6 + 120e-6 * 0.5e6 * 0.5e6
        self.assertAlmostEqual(mirror_hand.output_resistance(values, ["m1", "m2"], ["c1"]), expected)
        self.assertAlmostEqual(mirror_hand.output_resistance(values, ["m2", "m1"], ["c1"]), expected)

    def test_output_resistance_without_gds(self):
        values = {("m1", "gds"): 0.0, ("c1", "gds"): 2e-6, ("c1", "gm"): 1e-4, ("c1", "gmbs"): 0.0}
        with self.assertRaises(Failure):
            mirror_hand.output_resistance(values, ["m1"], ["c1"])

    def test_missing_quantity(self):
        rows = mirror_hand.read_fingers(CASES / "small.spice", "small")
        names = [name for row in rows.values() for fingers in row.fingers.values() for name in fingers]
        lines = [f"@m.xdut.{name}.msky130_fd_pr__nfet_01v8[{quantity}] = 1e-6"
                 for name in names for quantity in mirror_hand.QUANTITIES]
        lines += ["v(in) = 7.6e-01", "v(out4) = 9.0e-01"]
        mirror_hand.read_operating_point("\n".join(lines), rows)
        with self.assertRaises(Failure) as caught:
            mirror_hand.read_operating_point("\n".join(lines[1:]), rows)
        self.assertIn("no gm of xma1", str(caught.exception))
        with self.assertRaises(Failure) as caught:
            mirror_hand.read_operating_point("\n".join(lines[:-1]), rows)
        self.assertIn("no voltage of out4", str(caught.exception))

    def test_garbled_value(self):
        rows = mirror_hand.read_fingers(CASES / "small.spice", "small")
        with self.assertRaises(Failure) as caught:
            mirror_hand.read_operating_point("@m.xdut.xma1.msky130_fd_pr__nfet_01v8[gm] = nan(x)", rows)
        self.assertIn("not a number", str(caught.exception))


# The hand values come from one run of the check's own simulation. The
# measured figures are then written as multiples of them.
class Window(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.rows = mirror_hand.read_fingers(CASES / "small.spice", "small")
        folder = KIT
        values = mirror_hand.simulate(folder, CASES / "small.spice", "small", "n", cls.rows)
        reference = cls.rows["M"].fingers["R"]
        gm_over_id = (sum(abs(values[(n, "gm")]) for n in reference)
                      / sum(abs(values[(n, "id")]) for n in reference))
        gain = ((0.008 * 8 / 2 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 4 + 0.999))
        finger = 3.356e-3 * gain / 2
        rout4 = mirror_hand.output_resistance(values, ["xmb3", "xmb4"], ["xcb2", "xcb3"])
        cls.hand = {
            "ratio1": mirror_hand.ratio_sigma(finger, gm_over_id, 1, 1),
            "ratio4": mirror_hand.ratio_sigma(finger, gm_over_id, 1, 2),
            "rout":   mirror_hand.output_resistance(values, ["xma1"], ["xca0"]) / 1e6,
            "error":  100 * (values[("out4", "v")] - values[("in", "v")]) / (rout4 * 20e-6),
        }

    def run_check(self, scale, values_text=None):
        with tempfile.TemporaryDirectory() as folder:
            report = Path(folder) / "report.json"
            table = Path(folder) / "values.csv"
            figures = {f"spec.small_{key}_sigma": self.hand[key] * scale.get(key, 1.0)
                       for key in ("ratio1", "ratio4")}
            report.write_text(json.dumps({"figures": figures}))
            rout = self.hand["rout"] * scale.get("rout", 1.0)
            error = self.hand["error"] * scale.get("error", 1.0)
            table.write_text(values_text if values_text is not None else
                             f"row,where,value,unit,netlist\nsmall_rout,ss_hot,1,Mohm,layout\n"
                             f"small_rout,tt,{rout!r},Mohm,layout\n"
                             f"small_ratio_error,tt,{error!r},%,layout\n")
            result = subprocess.run(
                [sys.executable, str(SCRIPT), "--report", str(report), "--values", str(table),
                 "--models", str(KIT), "--netlist", str(CASES / "small.spice"),
                 "--cell", "small", "--rows", "small"],
                capture_output=True, text=True)
        return result

    def assert_result(self, result, reason):
        output = result.stdout + result.stderr
        if reason is None:
            self.assertEqual(result.returncode, 0, output)
            self.assertTrue(result.stdout.rstrip().endswith("mirror_hand: pass"), output)
        else:
            self.assertEqual(result.returncode, 1, output)
            self.assertIn(reason, output)
            self.assertNotIn("internal error", output)

    def test_hand(self):
        self.assert_result(self.run_check({}), None)

    def test_ratio1_edges(self):
        self.assert_result(self.run_check({"ratio1": 0.701}), None)
        self.assert_result(self.run_check({"ratio1": 1.399}), None)
        self.assert_result(self.run_check({"ratio1": 0.69}), "ratio1: measured/expected 0.69")
        self.assert_result(self.run_check({"ratio1": 1.41}), "ratio1: measured/expected 1.41")

    def test_ratio4_double(self):
        self.assert_result(self.run_check({"ratio4": 2.0}), "ratio4: measured/expected 2")

    def test_rout_edges(self):
        self.assert_result(self.run_check({"rout": 1.399}), None)
        self.assert_result(self.run_check({"rout": 0.69}), "rout: measured/expected 0.69")
        self.assert_result(self.run_check({"rout": 1.41}), "rout: measured/expected 1.41")

    def test_error_edges(self):
        self.assert_result(self.run_check({"error": 0.701}), None)
        self.assert_result(self.run_check({"error": 1.41}), "ratio4 error: measured/expected 1.41")

    def test_error_sign_swapped(self):
        self.assert_result(self.run_check({"error": -1.0}), "ratio4 error: measured/expected -1")

    def test_error_zero(self):
        self.assert_result(self.run_check({"error": 0.0}), "is exactly zero")

    def test_rout_missing(self):
        self.assert_result(self.run_check({}, "row,where,value,unit,netlist\nsmall_rout,ss_hot,1,Mohm,layout\n"),
                           "row small_rout at tt missing")

    def test_rout_garbled(self):
        self.assert_result(self.run_check({}, "row,where,value\nsmall_rout,tt,fast\n"), "is not a number")

    def test_values_without_header(self):
        self.assert_result(self.run_check({}, "small_rout,tt,120\n"), "does not start with row,where,value")


if __name__ == "__main__":
    unittest.main()
