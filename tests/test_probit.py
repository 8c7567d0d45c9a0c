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
sys.path.insert(0, str(CASES))
import known                                          # noqa: E402
import probit                                         # noqa: E402
import probit_cases                                   # noqa: E402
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
        threshold, sigma, error = probit.fit(known.points(known.LARGE))
        self.assertAlmostEqual(1e6 * sigma, 400, delta=0.4)
        self.assertAlmostEqual(1e6 * threshold, 50, delta=0.4)
        self.assertLess(error, 1e-6)

    # The log holds 40 decisions an input, so its figures are those of
    # the fit on the same rounded counts.
    def test_known_log(self):
        result = run(CASES / "known.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        threshold, sigma, error = probit.fit(known.points(known.SMALL))
        self.assertEqual(result.stdout.splitlines(), [
            f"noise_uv = {1e6 * sigma:.6g}",
            f"noise_error_uv = {1e6 * error:.6g}",
            f"noise_threshold_uv = {1e6 * threshold:.6g}",
            "noise_decisions = 280",
            "noise_undecided = 0"])
        self.assertAlmostEqual(1e6 * sigma, 400, delta=20)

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
        points = probit.read_points(CASES / "sweep.txt")
        self.assertEqual([high for _, high, _ in points], probit_cases.SWEEP)
        threshold, sigma, error = probit.fit(points)
        self.assertAlmostEqual(1e6 * sigma, 128.8, delta=0.2)
        self.assertAlmostEqual(1e6 * threshold, -3.2, delta=0.2)
        self.assertGreater(error, 0.05 * sigma)

    def test_signoff_dir(self):
        expected = run(CASES / "known.txt")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "known.txt", Path(folder) / "run.log")
            result = run(directory=folder)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout, expected.stdout)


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


class LogCase(unittest.TestCase):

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
        return figures(result)


class Limits(LogCase):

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

    def test_zero_total(self):
        self.assert_fails("zero_total.txt", "zero_total.txt:95: no decisions at 0 V")

    def test_same_vin(self):
        self.assert_fails("same_vin.txt", "every input is at 0 V")

    def test_undecided_limit(self):
        values = self.assert_passes("undecided_limit.txt")
        self.assertEqual(values["noise_decisions"], 1000)
        self.assertEqual(values["noise_undecided"], 10)

    def test_undecided_past_limit(self):
        self.assert_fails("undecided_past.txt",
                          "11 of 1000 decisions left XN - XP within 10 uV of zero, more than 1 %")

    # Splits under the floor count by their sign, a zero split as low.
    def test_undecided_signs(self):
        points, undecided = probit.read_decisions(CASES / "undecided_limit.txt")
        self.assertEqual(undecided, 10)
        self.assertEqual([(vin, high) for vin, high, _ in points], probit_cases.UNDECIDED_HIGHS)


class Decisions(LogCase):

    def test_missing_decision(self):
        self.assert_fails("missing_decision.txt",
                          "missing_decision.txt:124: input 3 at 0 V: 29 decisions logged, the deck ran 30")

    def test_extra_decision(self):
        self.assert_fails("extra_decision.txt",
                          "extra_decision.txt:219: input 6 at 0.0003 V: 31 decisions logged, the deck ran 30")

    def test_orphan(self):
        self.assert_fails("orphan.txt", "orphan.txt:105: decision for input 9, which has no probit line")

    def test_late_decision(self):
        self.assert_fails("late_decision.txt",
                          "late_decision.txt:157: decision for input 3 after its probit line")

    def test_duplicate(self):
        self.assert_fails("duplicate.txt", "duplicate.txt:126: input 3 given twice")

    def test_equal_vin(self):
        self.assert_passes("equal_vin.txt")
        points = probit.read_points(CASES / "equal_vin.txt")
        self.assertEqual(len(points), 8)
        self.assertIn((0.0, 14, 30), points)
        self.assertIn((0.0, 15, 30), points)

    def assert_like_sweep(self, case):
        expected = run(CASES / "sweep.txt")
        self.assertEqual(expected.returncode, 0, expected.stdout)
        self.assertEqual(run(CASES / case).stdout, expected.stdout)

    def test_interleaved(self):
        self.assert_like_sweep("interleaved.txt")

    def test_reordered(self):
        self.assert_like_sweep("reordered.txt")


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
        self.assert_fails([CASES / "garbled_count.txt"], "garbled_count.txt:187: total is not a number: '3x'")

    def test_garbled_fields(self):
        self.assert_fails([CASES / "garbled_fields.txt"], "garbled_fields.txt:187 is not a probit line")

    def test_garbled_decision(self):
        self.assert_fails([CASES / "garbled_decision.txt"], "garbled_decision.txt:133 is not a decision line")

    def test_fractional_count(self):
        self.assert_fails([CASES / "fractional.txt"], "fractional.txt:125: total is not a count: '30.5'")

    def test_nan_input(self):
        self.assert_fails([CASES / "nan_input.txt"], "nan_input.txt:125: input is not finite: 'nan'")

    def test_nan_split(self):
        self.assert_fails([CASES / "nan_split.txt"], "nan_split.txt:68: split is not finite: '-inf'")

    def test_two_logs(self):
        self.assert_fails([CASES / "known.txt", CASES / "sweep.txt"], "usage: probit.py [LOG]")


if __name__ == "__main__":
    unittest.main()
