#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_weights.py  CDAC weights and DNL from the weights bench
# ------------------------------------------------------------------
import random
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "weights.py"
CASES  = ROOT / "tests" / "cases" / "weights"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))
import weights                                        # noqa: E402
from support import run_post                         # noqa: E402

UNIT = 0.0125

IDEAL = {side + name: value for side in "PN" for name, value in (
    ("64A", 32), ("64B", 32), ("32A", 16), ("32B", 16), ("16A", 8), ("16B", 8),
    ("8A", 4), ("8B", 4), ("4A", 2), ("4B", 2), ("2A", 1), ("2B", 1),
    ("1", 1), ("T", 1), ("H", 0.5))}

# control, P net, N net, direction of TOPP - TOPN, in the deck's order
CONTROLS = [
    ("d17", "P64A", "N64B", -1), ("d16", "P64B", "N64A", +1),
    ("d15", "P32A", "N32B", -1), ("d14", "P32B", "N32A", +1),
    ("d13", "P16A", "N16B", -1), ("d12", "P16B", "N16A", +1),
    ("d11", "P8A",  "N8B",  -1), ("d10", "P8B",  "N8A",  +1),
    ("d9",  "P4A",  "N4B",  -1), ("d8",  "P4B",  "N4A",  +1),
    ("d7",  "P2A",  "N2B",  -1), ("d6",  "P2B",  "N2A",  +1),
    ("d5",  "P1",   None,   -1), ("d4",  "PT",   None,   -1),
    ("d3",  "PH",   None,   -1), ("d2",  None,   "N1",   +1),
    ("d1",  None,   "NT",   +1), ("d0",  None,   "NH",   +1),
]


# ------------------------------------------------------------------ helpers
# A net of weight w moves its own plate by gain * w and the other plate
# by share times that. The lines carry twelve digits instead of
# ngspice's six, so ideal weights come back within 1e-6 LSB.
def step_lines(nets=None, gains=(UNIT, UNIT), shares=(0.0, 0.0), settle=None):
    nets = {**IDEAL, **(nets or {})}
    gain_p, gain_n = gains
    share_p, share_n = shares
    lines = []
    for control, net_p, net_n, sense in CONTROLS:
        alone_p = sense * gain_p * nets[net_p] if net_p else 0.0
        alone_n = -sense * gain_n * nets[net_n] if net_n else 0.0
        topp = alone_p + share_n * alone_n
        topn = alone_n + share_p * alone_p
        late_p, late_n = (settle or {}).get(control, (0.0, 0.0))
        lines.append(f"step {control} topp {topp:.12G} topn {topn:.12G} "
                     f"settle {late_p:.12G} {late_n:.12G}")
    return lines


# Raw weight of a half whose error comes out as given once its side is
# normalised to 127 units, with every other net of the side ideal.
# The error is d (127 - w) / (127 + d) for a raw offset d.
def offset(net, error):
    ideal = IDEAL[net]
    return ideal + 127 * error / (127 - ideal - error)


def tt_lines():
    return [line for line in (CASES / "tt.txt").read_text().splitlines() if line.startswith("step")]


def replaced(lines, control, line):
    return [line if existing.split()[1] == control else existing for existing in lines]


def run(*arguments, directory=None):
    return run_post(SCRIPT, *arguments, directory=directory)


def run_lines(lines):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "run.log"
        path.write_text("".join(line + "\n" for line in lines))
        return run(path)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return values


def net_errors(result):
    return {net: float(error) for net, error in
            re.findall(r"^weight (\S+) \S+ error (\S+)$", result.stdout, re.MULTILINE)}


def worst(result):
    match = re.search(r"^worst half group (\S+), worst DNL at code (\d+)$", result.stdout, re.MULTILINE)
    return match[1], int(match[2])


class Base(unittest.TestCase):

    def figures_of(self, lines):
        result = run_lines(lines)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        return result, figures(result)


# ------------------------------------------------------------------ generator
class Generator(unittest.TestCase):

    def test_deck_form(self):
        lines = step_lines()
        self.assertEqual([line.split()[1] for line in lines], [line.split()[1] for line in tt_lines()])
        for line in lines:
            self.assertIsNotNone(weights.LINE.fullmatch(line), line)

    def test_ideal_round_trip(self):
        result = run_lines(step_lines())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        errors = net_errors(result)
        self.assertEqual(sorted(errors), sorted(IDEAL))
        for net, error in errors.items():
            self.assertEqual(error, 0.0, net)
        self.assertIn("P side LSB 12.500000 mV", result.stdout)
        self.assertIn("N side LSB 12.500000 mV", result.stdout)
        for size in (64, 32, 16, 8, 4, 2, 1):
            self.assertIn(f"decision {size} down {size:.6f} up {size:.6f}", result.stdout)

    def test_shares_come_back(self):
        result = run_lines(step_lines(gains=(0.0124, 0.0127), shares=(0.015, 0.012)))
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn(f"P side LSB {12.4 * 0.985:.6f} mV, other plate share 0.015000", result.stdout)
        self.assertIn(f"N side LSB {12.7 * 0.988:.6f} mV, other plate share 0.012000", result.stdout)
        self.assertTrue(all(error == 0.0 for error in net_errors(result).values()))

    # Without cross-talk the share is 0 over a negative step, which must
    # not print as -0.000000.
    def test_zero_share_unsigned(self):
        result = run_lines(step_lines())
        self.assertEqual(result.stdout.count("other plate share 0.000000"), 2, result.stdout)


# ------------------------------------------------------------------ hand
class Hand(Base):

    # The four weight-64 halves at 32.32 make both MSB steps 64.64 and
    # leave the other steps at 32 to 1, which sum to 63.
    #   transitions      -127.64 to +127.64, span 255.28 over 254 codes
    #   code 127 width   0 - (-64.64 + 63) = 1.64, code 128 the same
    #   worst DNL        1.64 * 254 / 255.28 - 1 = 0.631777
    # Each side's 127 reference units measure 64.64 + 62 + 1 = 127.64.
    #   64 halves        32.32 * 127 / 127.64 - 32 = 20.16 / 127.64 = +0.157944
    #   other nets       -w * 0.64 / 127.64 = -0.0050141 w
    #   inl_peak         (2 * 20.16 + 62 * 0.64) / 127.64 = 80 / 127.64 = 0.626763
    def test_msb_halves_one_percent_high(self):
        heavy = {net: 32.32 for net in ("P64A", "P64B", "N64A", "N64B")}
        result, values = self.figures_of(step_lines(heavy))
        self.assertAlmostEqual(values["dnl_lsb"], 0.63178, delta=1e-4)
        self.assertAlmostEqual(values["dnl_signed_lsb"], 0.63178, delta=1e-4)
        self.assertIn(worst(result)[1], (127, 128))
        self.assertAlmostEqual(values["weight_error_lsb"], 0.157944, delta=1e-6)
        self.assertAlmostEqual(values["weight_error_signed_lsb"], 0.157944, delta=1e-6)
        for side in "pn":
            self.assertAlmostEqual(values[f"inl_peak_{side}_lsb"], 0.626763, delta=1e-6)
        self.assertAlmostEqual(values["inl_peak_lsb"], 0.626763, delta=1e-6)

        errors = net_errors(result)
        for net in IDEAL:
            hand = 20.16 / 127.64 if net[1:] in ("64A", "64B") else -0.64 / 127.64 * IDEAL[net]
            self.assertAlmostEqual(errors[net], hand, delta=2e-6, msg=net)
        self.assertIn("decision 64 down 64.315888 up 64.315888", result.stdout)

    # Ideal weights with a differential unit 1 % low on the P side and
    # 1 % high on the N side. The pair steps take the mean of both, but
    # the last step is P1 alone after a high decision and N1 alone after
    # a low one, so the codes are 0.99 and 1.01 wide by turns against an
    # end-point LSB of 1. Every weight is ideal on its own side.
    def test_unit_differs_between_sides(self):
        result, values = self.figures_of(step_lines(gains=(0.99 * UNIT, 1.01 * UNIT)))
        self.assertAlmostEqual(values["dnl_lsb"], 0.01, delta=1e-6)
        self.assertAlmostEqual(values["weight_error_lsb"], 0, delta=1e-6)
        self.assertAlmostEqual(values["inl_peak_lsb"], 0, delta=1e-6)
        self.assertIn("decision 1 down 0.990000 up 1.010000", result.stdout)


# ------------------------------------------------------------------ ideal
class Ideal(Base):

    def assert_zero(self, values):
        for name in ("dnl_lsb", "weight_error_lsb", "inl_peak_lsb", "inl_peak_p_lsb", "inl_peak_n_lsb",
                     "settling_lsb"):
            self.assertAlmostEqual(values[name], 0, delta=1e-6, msg=name)

    def test_equal_sides(self):
        self.assert_zero(self.figures_of(step_lines())[1])

    # Gains and shares differ between the sides while gain * (1 - share),
    # the differential unit, is the same on both.
    def test_unequal_gains_and_shares(self):
        gains = (UNIT, UNIT * 0.98 / 0.97)
        result, values = self.figures_of(step_lines(gains=gains, shares=(0.02, 0.03)))
        self.assert_zero(values)
        self.assertIn("other plate share 0.020000", result.stdout)
        self.assertIn("other plate share 0.030000", result.stdout)

    # Weights and INL are measured per side, so any gain and share
    # leave them ideal. DNL is not, see Hand.test_unit_differs_between_sides.
    def test_unequal_units(self):
        for gains, shares in (((0.0124, 0.0127), (0.015, 0.012)), ((0.0130, 0.0121), (0.0, 0.19))):
            with self.subTest(gains=gains, shares=shares):
                values = self.figures_of(step_lines(gains=gains, shares=shares))[1]
                self.assertAlmostEqual(values["weight_error_lsb"], 0, delta=1e-6)
                self.assertAlmostEqual(values["inl_peak_lsb"], 0, delta=1e-6)


# ------------------------------------------------------------------ limits
class Limits(Base):

    # All four weight-64 halves at 32 + x give (1 + 2x) * 254 / (254 + 4x) - 1,
    # which is 0.5 at x = 127 / 502 = 0.252988.
    #   x = 0.2531   1.5062 * 254 / 255.0124 - 1 = 0.500220
    #   x = 0.2529   1.5058 * 254 / 255.0116 - 1 = 0.499827
    def test_dnl_either_side_of_half(self):
        for weight, hand in ((32.2531, 0.500220), (32.2529, 0.499827)):
            with self.subTest(weight=weight):
                nets = {net: weight for net in ("P64A", "P64B", "N64A", "N64B")}
                values = self.figures_of(step_lines(nets))[1]
                self.assertAlmostEqual(values["dnl_lsb"], hand, delta=2e-6)
                if hand > 0.5:
                    self.assertGreater(values["dnl_lsb"], 0.5)
                else:
                    self.assertLess(values["dnl_lsb"], 0.5)

    # N16B at 8 + d alone gives 119 d / (127 + d) on the N side.
    #   8.0108   119 * 0.0108 / 127.0108 = 0.0101188
    #   8.0106   119 * 0.0106 / 127.0106 = 0.0099315
    def test_half_group_either_side_of_limit(self):
        for weight, hand in ((8.0108, 0.0101188), (8.0106, 0.0099315)):
            with self.subTest(weight=weight):
                result, values = self.figures_of(step_lines({"N16B": weight}))
                self.assertEqual(worst(result)[0], "N16B")
                self.assertAlmostEqual(values["weight_error_lsb"], hand, delta=1e-7)
                self.assertAlmostEqual(values["weight_error_signed_lsb"], hand, delta=1e-7)
                if hand > 0.01:
                    self.assertGreater(values["weight_error_lsb"], 0.01)
                else:
                    self.assertLess(values["weight_error_lsb"], 0.01)

    def test_share_below_limit(self):
        for shares in ((0.1999, 0.0), (0.0, 0.1999)):
            with self.subTest(shares=shares):
                result, values = self.figures_of(step_lines(shares=shares))
                self.assertIn("other plate share 0.199900", result.stdout)
                self.assertAlmostEqual(values["weight_error_lsb"], 0, delta=1e-6)

    # Settling is the largest late movement of either plate over the
    # mean side LSB, 12.5 mV here.
    def test_settling_below_limit(self):
        late = 0.00099 * UNIT
        values = self.figures_of(step_lines(settle={"d9": (0.0, -late)}))[1]
        self.assertAlmostEqual(values["settling_lsb"], 0.00099, delta=1e-9)


# ------------------------------------------------------------------ orders
class Orders(Base):

    # The half unit and termination do not set the LSB, so their errors
    # come back as given, and the larger of the two sides is printed.
    def test_half_unit_and_termination(self):
        cases = [
            ({"PH": 0.503, "NH": 0.495, "PT": 1.002, "NT": 0.996}, -0.005, -0.004),
            ({"PH": 0.495, "NH": 0.503, "PT": 0.996, "NT": 1.002}, -0.005, -0.004),
            ({"PH": 0.497, "NH": 0.505, "PT": 1.004, "NT": 0.998}, +0.005, +0.004),
            ({"PH": 0.505, "NH": 0.497, "PT": 0.998, "NT": 1.004}, +0.005, +0.004),
        ]
        for nets, half, termination in cases:
            with self.subTest(nets=nets):
                _, values = self.figures_of(step_lines(nets))
                self.assertAlmostEqual(values["half_unit_error_lsb"], half, delta=1e-8)
                self.assertAlmostEqual(values["termination_error_lsb"], termination, delta=1e-8)
                self.assertEqual(values["weight_error_lsb"], 0.0)

    # A lone error e on a half of weight w leaves its side's halves with
    # |e| (253 - 2w) / (127 - w) in all, 245/123 |e| for P8A and
    # 237/119 |e| for N16B.
    def test_worst_half_and_inl_peak(self):
        cases = [
            (+0.004, -0.006, "N16B", 0.004 * 245 / 123, 0.006 * 237 / 119),
            (-0.006, +0.004, "P8A",  0.006 * 245 / 123, 0.004 * 237 / 119),
            (+0.006, -0.004, "P8A",  0.006 * 245 / 123, 0.004 * 237 / 119),
            (-0.004, +0.006, "N16B", 0.004 * 245 / 123, 0.006 * 237 / 119),
        ]
        for error_p, error_n, net, inl_p, inl_n in cases:
            with self.subTest(P8A=error_p, N16B=error_n):
                nets = {"P8A": offset("P8A", error_p), "N16B": offset("N16B", error_n)}
                result, values = self.figures_of(step_lines(nets))
                signed = error_p if net == "P8A" else error_n
                self.assertEqual(worst(result)[0], net)
                self.assertAlmostEqual(values["weight_error_signed_lsb"], signed, delta=1e-8)
                self.assertAlmostEqual(values["weight_error_lsb"], abs(signed), delta=1e-8)
                self.assertAlmostEqual(values["inl_peak_p_lsb"], inl_p, delta=1e-7)
                self.assertAlmostEqual(values["inl_peak_n_lsb"], inl_n, delta=1e-7)
                self.assertAlmostEqual(values["inl_peak_lsb"], max(inl_p, inl_n), delta=1e-7)

    # The up step of 64 (P64B, N64A) sets the width of code 127 and the
    # down step (P64A, N64B) that of code 128, each less 63.
    #   up 64.3, down 63.8   127: 1.3 * 254 / 254.1 - 1 = +0.299488   128: -0.200315
    #   up 64.2, down 63.7   127: 1.2 * 254 / 253.9 - 1 = +0.200473   128: -0.299724
    def test_worst_code(self):
        cases = [
            (64.3, 63.8, 127, +0.299488),
            (63.8, 64.3, 128, +0.299488),
            (64.2, 63.7, 128, -0.299724),
            (63.7, 64.2, 127, -0.299724),
        ]
        for up, down, code, hand in cases:
            with self.subTest(up=up, down=down):
                nets = {"P64B": up / 2, "N64A": up / 2, "P64A": down / 2, "N64B": down / 2}
                result, values = self.figures_of(step_lines(nets))
                self.assertEqual(worst(result)[1], code)
                self.assertAlmostEqual(values["dnl_signed_lsb"], hand, delta=2e-6)
                self.assertAlmostEqual(values["dnl_lsb"], abs(hand), delta=2e-6)

    def test_shuffled_lines(self):
        for lines in (tt_lines(), step_lines({"P8A": 4.01, "N32B": 15.97}, (0.0124, 0.0127), (0.015, 0.012))):
            shuffled = lines[:]
            random.Random(5).shuffle(shuffled)
            self.assertNotEqual(shuffled, lines)
            forward, backward = run_lines(lines), run_lines(shuffled)
            self.assertEqual(forward.returncode, 0, forward.stdout + forward.stderr)
            self.assertEqual(forward.stdout, backward.stdout)

    def test_worst_code_tie_takes_lower(self):
        self.assertEqual(weights.worst_code([(3, 0.2), (5, -0.2), (7, 0.1)]), (3, 0.2))
        self.assertEqual(weights.worst_code([(7, 0.1), (5, -0.2), (3, 0.2)]), (3, 0.2))


# ------------------------------------------------------------------ transitions
class Transitions(unittest.TestCase):

    def test_ideal_steps(self):
        sizes = [64, 32, 16, 8, 4, 2, 1]
        self.assertEqual(weights.transitions(sizes, sizes), [code - 128 for code in range(1, 256)])

    # A high first decision is followed by the down step and a low one
    # by the up step: code 64 sits at -up[64], code 192 at +down[64].
    def test_down_after_high(self):
        down = [60, 32, 16, 8, 4, 2, 1]
        up   = [70, 32, 16, 8, 4, 2, 1]
        edges = weights.transitions(down, up)
        self.assertEqual(edges[63], -70)
        self.assertEqual(edges[191], 60)
        self.assertEqual(edges[0], -70 - 63)
        self.assertEqual(edges[-1], 60 + 63)

    def test_wrong_count(self):
        with self.assertRaises(weights.Failure):
            weights.transitions([64, 32, 16, 8, 4, 2], [64, 32, 16, 8, 4, 2, 1])


# ------------------------------------------------------------------ extracted
class Extracted(Base):

    # run.log of the weights bench on the extracted heida_cdac at tt
    def test_tt(self):
        result = run(CASES / "tt.txt")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        values = figures(result)
        self.assertAlmostEqual(values["dnl_lsb"], 0.01404, delta=1e-4)
        self.assertAlmostEqual(values["dnl_signed_lsb"], -0.01404, delta=1e-4)
        self.assertAlmostEqual(values["weight_error_lsb"], 0.00117, delta=1e-4)
        self.assertAlmostEqual(values["weight_error_signed_lsb"], 0.00117, delta=1e-4)
        self.assertAlmostEqual(values["inl_peak_p_lsb"], 0.00578, delta=1e-4)
        self.assertAlmostEqual(values["inl_peak_n_lsb"], 0.00253, delta=1e-4)
        self.assertAlmostEqual(values["inl_peak_lsb"], 0.00578, delta=1e-4)
        self.assertAlmostEqual(values["settling_lsb"], 0.00036, delta=1e-4)
        self.assertEqual(worst(result), ("P64A", 32))

    def test_signoff_dir(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text((CASES / "tt.txt").read_text())
            result = run(directory=folder)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertEqual(result.stdout, run(CASES / "tt.txt").stdout)


# ------------------------------------------------------------------ inputs
class Inputs(unittest.TestCase):

    def assert_fails(self, result, message):
        self.assertEqual(result.returncode, 1, result.stdout + result.stderr)
        last = result.stdout.splitlines()[-1]
        self.assertTrue(last.startswith("weights: FAIL"), result.stdout)
        self.assertIn(message, last)
        self.assertNotIn("dnl_lsb", result.stdout)

    def assert_lines_fail(self, lines, message):
        self.assert_fails(run_lines(lines), message)

    def test_missing_log(self):
        self.assert_fails(run(CASES / "absent.log"), "absent.log missing")

    def test_unreadable_log(self):
        self.assert_fails(run(CASES), "unreadable")

    def test_empty_log(self):
        self.assert_lines_fail([], "has no step of D17 D16 D15 D14 D13 D12 D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0")

    def test_no_step_lines(self):
        self.assert_lines_fail(["Circuit: * run at tt, 1.8 v, 27 c", "Note: Simulation executed"],
                               "has no step of D17")

    def test_control_missing(self):
        self.assert_lines_fail([line for line in tt_lines() if line.split()[1] != "d9"], "has no step of D9")

    def test_control_twice(self):
        lines = tt_lines()
        self.assert_lines_fail(lines[:9] + [lines[8]] + lines[9:], "control D9 stepped twice")

    def test_not_a_number(self):
        lines = replaced(tt_lines(), "d9", "step d9 topp -0.02436x62 topn 0.024987 settle 2E-07 -6E-07")
        self.assert_lines_fail(lines, "run.log:9: topp is not a number: '-0.02436x62'")

    def test_missing_field(self):
        lines = replaced(tt_lines(), "d9", "step d9 topp -0.0243662 topn 0.024987 settle 2E-07")
        self.assert_lines_fail(lines, "run.log:9 is not a step line")

    def test_extra_field(self):
        lines = replaced(tt_lines(), "d9", "step d9 topp -0.0243662 topn 0.024987 settle 2E-07 -6E-07 0")
        self.assert_lines_fail(lines, "run.log:9 is not a step line")

    def test_nan(self):
        lines = replaced(tt_lines(), "d9", "step d9 topp -0.0243662 topn nan settle 2E-07 -6E-07")
        self.assert_lines_fail(lines, "run.log:9: topn is not finite: 'nan'")

    def test_infinite_settle(self):
        lines = replaced(tt_lines(), "d9", "step d9 topp -0.0243662 topn 0.024987 settle inf -6E-07")
        self.assert_lines_fail(lines, "settle_p is not finite: 'inf'")

    def test_unknown_control(self):
        lines = tt_lines() + ["step d18 topp -0.0243662 topn 0.024987 settle 0 0"]
        self.assert_lines_fail(lines, "no control D18")

    def test_wrong_sense(self):
        cases = [
            ("step d17 topp 0.389855 topn 0.399746 settle 0 0", "control D17 moved TOPP by +0.389855 V, not down"),
            ("step d17 topp -0.389855 topn -0.399746 settle 0 0", "control D17 moved TOPN by -0.399746 V, not up"),
            ("step d16 topp -0.389852 topn -0.399751 settle 0 0", "control D16 moved TOPP by -0.389852 V, not up"),
            ("step d2 topp -0.0001787 topn 0.0126713 settle 0 0", "control D2 moved TOPN by +0.0126713 V, not down"),
            ("step d5 topp 0 topn -0.0001788 settle 0 0", "control D5 moved TOPP by +0 V, not down"),
        ]
        for line, message in cases:
            with self.subTest(line=line):
                self.assert_lines_fail(replaced(tt_lines(), line.split()[1], line), message)

    def test_share_out_of_range(self):
        cases = [
            ((0.2001, 0.0), "control D5 moves the other top plate by 0.2001 of its own step, outside 0 to 0.2"),
            ((0.0, 0.2001), "control D2 moves the other top plate by 0.2001 of its own step"),
            ((-0.001, 0.0), "control D5 moves the other top plate by -0.001 of its own step"),
            ((0.01, -0.001), "control D2 moves the other top plate by -0.001 of its own step"),
        ]
        for shares, message in cases:
            with self.subTest(shares=shares):
                self.assert_lines_fail(step_lines(shares=shares), message)

    # PH moving TOPN by 0.48 of its own step is a fault, although the P
    # side's pooled share over P1, PT and PH comes to 0.108.
    def test_one_control_share_out_of_range(self):
        lines = replaced(tt_lines(), "d3", "step d3 topp -0.0062332 topn -0.003 settle 3E-07 -1E-07")
        self.assert_lines_fail(lines, "D3")

    def test_still_settling(self):
        late = 0.00101 * UNIT
        for settle in ({"d9": (0.0, -late)}, {"d0": (late, 0.0)}):
            with self.subTest(settle=settle):
                self.assert_lines_fail(step_lines(settle=settle),
                                       "a top plate still moves by 0.00101 LSB at the end of its step, "
                                       "more than 0.001")

    def test_no_log_named(self):
        self.assert_fails(run(), "no log given and SIGNOFF_DIR not set")

    def test_missing_run_log(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assert_fails(run(directory=folder), "run.log missing")

    def test_two_logs(self):
        self.assert_fails(run(CASES / "tt.txt", CASES / "tt.txt"), "usage: weights.py [LOG]")


if __name__ == "__main__":
    unittest.main()
