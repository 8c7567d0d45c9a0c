#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_noise_cross.py  noise cross-check parsing and limits
# ------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "noise_cross.py"
CASES  = ROOT / "tests" / "cases" / "noise_cross"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

sys.path.insert(0, str(ROOT / "check"))
import noise_cross                                    # noqa: E402
from hand import Failure                              # noqa: E402

FOUR_KT = 4 * noise_cross.BOLTZMANN * (27 + noise_cross.KELVIN)


class Netlist(unittest.TestCase):

    def test_cell(self):
        models = noise_cross.read_devices(ROOT / "cells" / "heida_cmp.spice", "heida_cmp")
        self.assertEqual(set(models), set(noise_cross.DEVICES))
        self.assertEqual(models["xa"], "sky130_fd_pr__nfet_01v8")
        self.assertEqual(models["xpb"], "sky130_fd_pr__pfet_01v8")

    def test_small(self):
        models = noise_cross.read_devices(CASES / "small.spice", "small")
        self.assertEqual(len(models), 7)

    def assert_fails(self, case, cell, message):
        with self.assertRaises(Failure) as caught:
            noise_cross.read_devices(CASES / case, cell)
        self.assertIn(message, str(caught.exception))

    def test_swapped(self):
        self.assert_fails("swapped.spice", "small", "xa runs from t to dp, the bench expects dp to t")

    def test_missing_device(self):
        self.assert_fails("no_xpb.spice", "small", "has no device xpb")

    def test_device_twice(self):
        self.assert_fails("twice.spice", "small", "xb given twice")

    def test_short_line(self):
        self.assert_fails("short_line.spice", "small", "short_line.spice:7 is not a device line")

    def test_other_cell(self):
        self.assert_fails("small.spice", "other", "subcircuit other not found")

    def test_missing_netlist(self):
        self.assert_fails("absent.spice", "small", "absent.spice missing")


class BenchLog(unittest.TestCase):

    def read(self, case):
        return noise_cross.read_bench((CASES / case).read_text(), case)

    def test_values(self):
        estimate, densities, held = self.read("device.txt")
        self.assertAlmostEqual(estimate, 539.9937e-6, places=12)
        self.assertAlmostEqual(densities["xa"] / (5.239655e-12) ** 2, 1, places=9)
        self.assertAlmostEqual(densities["xpb"] / (0.1531339e-12) ** 2, 1, places=9)
        self.assertEqual(held["freeze_in"]["dp"], 1.349998)
        self.assertEqual(held["freeze_in"]["t"], 5.104162e-02)
        self.assertEqual(held["freeze_latch"]["xn"], 1.348428)

    def assert_fails(self, case, message):
        with self.assertRaises(Failure) as caught:
            self.read(case)
        self.assertIn(message, str(caught.exception))

    def test_no_estimate(self):
        self.assert_fails("device_no_estimate.txt", "gives estimate_uv 0 times, not once")

    def test_estimate_twice(self):
        self.assert_fails("device_estimate_twice.txt", "gives estimate_uv 2 times, not once")

    def test_negative_estimate(self):
        self.assert_fails("device_negative.txt", "gives a .noise estimate of")

    def test_garbled_density(self):
        self.assert_fails("device_nan.txt", "gives noise_xna_pa = nan")

    def test_short_held(self):
        self.assert_fails("device_short_held.txt", "holds 9 held voltages, not 10")

    def test_split_log(self):
        own, gm = noise_cross.read_split((CASES / "split.txt").read_text(), "split.txt")
        self.assertAlmostEqual(own["xa"] / (5.239643e-12) ** 2, 1, places=9)
        self.assertAlmostEqual(own["xpa"] / (7.626852e-14) ** 2, 1, places=9)
        self.assertEqual(gm, 8.060933e-04)

    def assert_split_fails(self, case, message):
        with self.assertRaises(Failure) as caught:
            noise_cross.read_split((CASES / case).read_text(), case)
        self.assertIn(message, str(caught.exception))

    def test_split_missing_device(self):
        self.assert_split_fails("split_no_xpb.txt", "gives the noise of xpb 0 times, not once")

    def test_split_device_twice(self):
        self.assert_split_fails("split_xa_twice.txt", "gives the noise of xa 2 times, not once")

    def test_split_no_gm(self):
        self.assert_split_fails("split_no_gm.txt", "gives gm_xa 0 times, not once")


class Fit(unittest.TestCase):

    def test_device_log(self):
        sigma, error = noise_cross.fit_log(CASES / "device.txt")
        self.assertGreater(sigma, 300e-6)
        self.assertLess(sigma, 900e-6)
        self.assertGreater(error, 0)

    def test_failed_fit(self):
        with self.assertRaises(Failure) as caught:
            noise_cross.fit_log(ROOT / "tests" / "cases" / "probit" / "all_low.txt")
        self.assertIn("probit of all_low.txt: no high decision at any input", str(caught.exception))

    def test_missing_log(self):
        with self.assertRaises(Failure) as caught:
            noise_cross.fit_log(CASES / "absent.log")
        self.assertIn("absent.log missing", str(caught.exception))


class Deck(unittest.TestCase):

    def test_bench_body(self):
        body = noise_cross.bench_body(ROOT / "benches" / "noise.sp")
        self.assertNotEqual(body[-1].strip().lower(), ".end")
        self.assertIn(".endc", body)

    def assert_fails(self, case, message):
        with self.assertRaises(Failure) as caught:
            noise_cross.bench_body(CASES / case)
        self.assertIn(message, str(caught.exception))

    def test_no_end(self):
        self.assert_fails("no_end.sp", "does not end with .end")

    def test_no_control(self):
        self.assert_fails("no_control.sp", "has no control block")

    def test_missing_deck(self):
        self.assert_fails("absent.sp", "absent.sp missing")

    def test_header(self):
        lines = noise_cross.header(KIT)
        self.assertIn(".temp 27", lines)
        self.assertIn(".param vdd=1.8", lines)
        self.assertTrue(any(line.endswith("corners/tt.spice") for line in lines))

    def test_header_without_models(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(Failure) as caught:
                noise_cross.header(Path(folder))
        self.assertIn("parameters_fet_tt.spice missing", str(caught.exception))


class Limits(unittest.TestCase):

    def test_known(self):
        self.assertAlmostEqual(noise_cross.known_ratio(549e-6), 1.098)
        self.assertAlmostEqual(noise_cross.known_ratio(451e-6), 0.902)
        for sigma in (551e-6, 449e-6):
            with self.assertRaises(Failure) as caught:
                noise_cross.known_ratio(sigma)
            self.assertIn("outside 10 %", str(caught.exception))

    def test_scale(self):
        self.assertAlmostEqual(noise_cross.scale_ratio(1.049, 1.0), 1.049)
        self.assertAlmostEqual(noise_cross.scale_ratio(0.951, 1.0), 0.951)
        for measured in (1.051, 0.949):
            with self.assertRaises(Failure) as caught:
                noise_cross.scale_ratio(measured, 1.0)
            self.assertIn("outside 5 %", str(caught.exception))

    def test_split(self):
        # 2 % of 1e-23 and 1 % of 2e-23 allow 4e-25 either way
        for node in (1.039e-23, 0.961e-23):
            noise_cross.split_check("xna", node, 1e-23, 2e-23)
        for node in (1.041e-23, 0.959e-23):
            with self.assertRaises(Failure) as caught:
                noise_cross.split_check("xna", node, 1e-23, 2e-23)
            self.assertIn("xna:", str(caught.exception))

    def test_split_small_device(self):
        # a latch PMOS far below the input device is held to 1 % of it,
        # here 2.8002e-25
        noise_cross.split_check("xpa", 2.80e-25, 1e-27, 2.8e-23)
        with self.assertRaises(Failure):
            noise_cross.split_check("xpa", 2.82e-25, 1e-27, 2.8e-23)

    def test_device_window(self):
        self.assertAlmostEqual(noise_cross.device_ratio(0.71, 1.0), 0.71)
        self.assertAlmostEqual(noise_cross.device_ratio(1.39, 1.0), 1.39)
        for sigma in (0.69, 1.41):
            with self.assertRaises(Failure) as caught:
                noise_cross.device_ratio(sigma, 1.0)
            self.assertIn("outside 0.7 to 1.4", str(caught.exception))

    def test_gamma(self):
        gm = 1e-3
        for value in (0.51, 2.99):
            self.assertAlmostEqual(noise_cross.gamma(value * FOUR_KT * gm, gm, 27), value)
        for value in (0.49, 3.01):
            with self.assertRaises(Failure) as caught:
                noise_cross.gamma(value * FOUR_KT * gm, gm, 27)
            self.assertIn("outside 0.5 to 3", str(caught.exception))


class Inputs(unittest.TestCase):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True,
                              text=True, timeout=60, cwd=ROOT)

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        last = result.stdout.splitlines()[-1]
        self.assertTrue(last.startswith("noise_cross: FAIL"), result.stdout)
        self.assertIn(message, last)
        self.assertNotIn("internal error", result.stdout)

    def test_missing_models(self):
        self.assert_fails(self.run_script("--models", CASES / "absent", "--netlist", "cells/heida_cmp.spice"),
                          "models folder")

    def test_missing_netlist(self):
        self.assert_fails(self.run_script("--models", KIT, "--netlist", CASES / "absent.spice"),
                          "absent.spice missing")

    def test_missing_deck(self):
        self.assert_fails(self.run_script("--models", KIT, "--netlist", "cells/heida_cmp.spice",
                                          "--deck", CASES / "absent.sp"), "absent.sp missing")


if __name__ == "__main__":
    unittest.main()
