#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_probit.py  probit fit of the noise bench's decisions
# ------------------------------------------------------------------
import math
import random
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "probit.py"
CASES  = ROOT / "tests" / "cases" / "probit"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import probit                                         # noqa: E402
from support import run_post                          # noqa: E402


def run(*arguments, directory=None):
    return run_post(SCRIPT, *arguments, directory=directory)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


class Known(unittest.TestCase):

    def test_known_sigma(self):
        result = run(CASES / "known.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["noise_uv"], 400, delta=0.4)
        self.assertAlmostEqual(values["noise_threshold_uv"], 50, delta=0.4)
        self.assertLess(values["noise_error_uv"], 1.0)

    def test_both_orders(self):
        forward = run(CASES / "known.txt")
        backward = run(CASES / "known_reversed.txt")
        self.assertEqual(forward.returncode, 0, forward.stdout)
        self.assertEqual(forward.stdout, backward.stdout)

    def test_shuffled_points(self):
        points = probit.read_points(CASES / "sweep.txt")
        shuffled = points[:]
        random.Random(3).shuffle(shuffled)
        self.assertNotEqual(shuffled, points)
        self.assertEqual(probit.fit(points), probit.fit(shuffled))

    def test_thirty_decisions(self):
        # 0 2 8 15 23 28 30 of 30 at 100 uV steps; a grid search of the
        # likelihood at 0.1 uV puts its peak at 128.8 uV and -3.2 uV
        threshold, sigma, error = probit.fit(probit.read_points(CASES / "sweep.txt"))
        self.assertAlmostEqual(1e6 * sigma, 128.8, delta=0.2)
        self.assertAlmostEqual(1e6 * threshold, -3.2, delta=0.2)
        self.assertGreater(error, 0.05 * sigma)

    def test_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "known.txt", Path(folder) / "run.log")
            result = run(directory=folder)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertAlmostEqual(figures(result)["noise_uv"], 400, delta=0.4)


class Scatter(unittest.TestCase):

    # 7 inputs of 30 decisions, drawn with a fixed seed; the fits'
    # spread must match the standard error the fit reports
    def test_standard_error(self):
        generator = random.Random(11)
        sigma, threshold = 300e-6, -40e-6
        fits, errors = [], []
        for _ in range(200):
            points = []
            for step in range(-3, 4):
                vin = step * sigma
                chance = 0.5 * math.erfc(-(vin - threshold) / (sigma * math.sqrt(2)))
                points.append((vin, sum(generator.random() < chance for _ in range(30)), 30))
            try:
                _, fitted, error = probit.fit(points)
            except probit.Failure:
                continue
            fits.append(fitted)
            errors.append(error)
        self.assertGreater(len(fits), 190)
        mean = sum(fits) / len(fits)
        spread = math.sqrt(sum((fit - mean) ** 2 for fit in fits) / len(fits))
        self.assertAlmostEqual(mean / sigma, 1.0, delta=0.05)
        self.assertAlmostEqual(spread / (sum(errors) / len(errors)), 1.0, delta=0.2)


class Limits(unittest.TestCase):

    def assert_fails(self, case, message):
        result = run(CASES / case)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        last = result.stdout.splitlines()[-1]
        self.assertTrue(last.startswith("probit: FAIL"), result.stdout)
        self.assertIn(message, last)
        self.assertNotIn("noise_uv", result.stdout)

    def assert_passes(self, case):
        result = run(CASES / case)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertGreater(figures(result)["noise_uv"], 0)

    def test_five_inputs(self):
        self.assert_passes("five_inputs.txt")

    def test_four_inputs(self):
        self.assert_fails("four_inputs.txt", "holds 4 probit inputs, fewer than 5")

    def test_two_mixed(self):
        self.assert_passes("two_mixed.txt")

    def test_one_mixed(self):
        self.assert_fails("one_mixed.txt", "1 inputs with both decisions, fewer than 2")

    def test_all_low(self):
        self.assert_fails("all_low.txt", "no high decision at any input")

    def test_all_high(self):
        self.assert_fails("all_high.txt", "no low decision at any input")

    def test_falling(self):
        self.assert_fails("falling.txt", "high decisions fall as the input rises")

    def test_invalid(self):
        self.assert_fails("invalid.txt", "1 of 30 decisions at 0 V left XP and XN unsplit")

    def test_over_total(self):
        self.assert_fails("over_total.txt", "31 high decisions out of 30")

    def test_zero_total(self):
        self.assert_fails("zero_total.txt", "no decisions at 0 V")

    def test_duplicate(self):
        self.assert_fails("duplicate.txt", "input 0.0001 V given twice")


class Inputs(unittest.TestCase):

    def assert_fails(self, arguments, message, directory=None):
        result = run(*arguments, directory=directory)
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        self.assertIn(message, result.stdout)
        self.assertNotIn("noise_uv", result.stdout)

    def test_missing_log(self):
        self.assert_fails([CASES / "absent.log"], "absent.log missing")

    def test_missing_run_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails([], "run.log missing", directory=folder)

    def test_no_log_named(self):
        self.assert_fails([], "no log given and SIGNOFF_DIR not set")

    def test_no_probit_lines(self):
        self.assert_fails([CASES / "no_lines.txt"], "holds 0 probit inputs")

    def test_garbled_count(self):
        self.assert_fails([CASES / "garbled_count.txt"], "garbled_count.txt:6: high is not a number: '1x'")

    def test_garbled_fields(self):
        self.assert_fails([CASES / "garbled_fields.txt"], "garbled_fields.txt:6 is not a probit line")

    def test_fractional_count(self):
        self.assert_fails([CASES / "fractional.txt"], "high is not a count: '15.5'")

    def test_nan_input(self):
        self.assert_fails([CASES / "nan_input.txt"], "input is not finite: 'nan'")

    def test_two_logs(self):
        self.assert_fails([CASES / "known.txt", CASES / "sweep.txt"], "usage: probit.py [LOG]")


if __name__ == "__main__":
    unittest.main()
