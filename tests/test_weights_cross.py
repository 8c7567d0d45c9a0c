#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_weights_cross.py  weights bench against capacitance cases
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from support import assert_hand_outcome               # noqa: E402

SCRIPT   = ROOT / "check" / "weights_cross.py"
BENCH    = ROOT / "benches" / "weights.py"
CASES    = ROOT / "tests" / "cases" / "weights_cross"
FIXTURES = ROOT / "tests" / "fixtures" / "weights_cross"
UNIFORM  = ROOT / "tests" / "cases" / "cdac_wiring" / "uniform.spice"
POST     = CASES / "uniform_post.txt"
KIT      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

ALL_NETS = [f"{side}{name}" for side in "PN" for name in
            ["64A", "64B", "32A", "32B", "16A", "16B", "8A", "8B", "4A", "4B", "2A", "2B",
             "1", "T", "H"]]

# uniform.spice gives every net its ideal weight, as uniform_post.txt does.
# A unit there is 19.845 fF of MiM and 0.9 fF of wiring.
PER = 2e-15 * 3.15 * 3.15 + 0.9e-15

FIGURE = re.compile(r"^weight_difference_lsb = (?P<value>\S+)$", re.MULTILINE)


def weight_line(net, weight):
    return f"weight {net} {weight} error +0.000000"


def ideal_line(net, weight):
    return weight_line(net, f"{weight:.6f}")


def edit(text, replace, append, what):
    for old, new in replace:
        if text.count(old + "\n") != 1:
            raise AssertionError(f"{old!r} is not one line of {what}")
        text = text.replace(old + "\n", new + "\n" if new else "")
    return text + "".join(line + "\n" for line in append)


def run_case(replace=(), append=(), post=POST, netlist=(), extra=(), post_text=None):
    text = post.read_text() if post_text is None else post_text
    text = edit(text, replace, append, post.name)
    spice = edit(UNIFORM.read_text(), netlist, (), UNIFORM.name)
    with tempfile.TemporaryDirectory() as folder:
        post_path = Path(folder, "post.log")
        post_path.write_text(text)
        netlist_path = Path(folder, "cdac.spice")
        netlist_path.write_text(spice)
        return subprocess.run([sys.executable, str(SCRIPT), "--post", str(post_path),
                               "--netlist", str(netlist_path), "--models", str(KIT), *extra],
                              capture_output=True, text=True, timeout=60)


def difference(result):
    found = FIGURE.findall(result.stdout)
    return float(found[0]) if len(found) == 1 else None


# ------------------------------------------------------------------ passes
class Passes(unittest.TestCase):

    def assert_passes(self, result, worst, net):
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "weights_cross: pass", output)
        self.assertAlmostEqual(difference(result), worst, places=9, msg=output)
        if net:
            self.assertIn(f"worst {net}: ", result.stdout, output)

    def test_uniform(self):
        result = run_case()
        self.assert_passes(result, 0, "P64A")
        lines = result.stdout.splitlines()
        self.assertEqual(lines[0], "net   bench LSB  capacitance LSB  difference LSB")
        self.assertIn("P64A  32.000000        32.000000       +0.000000", lines)
        self.assertIn("PH     0.500000         0.500000       +0.000000", lines)
        self.assertEqual(len([line for line in lines if re.match(r"[PN]\w+ ", line)]), 30)
        self.assertIn("TOPP reference: 13 nets of 127 units, bench sum 127.000000", lines)

    def test_just_inside(self):
        self.assert_passes(run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.504999"))]),
                           0.004999, "PH")

    # N64A low, paid back by N64B and N1 so that the side still sums to 127
    def test_just_inside_low(self):
        result = run_case([(ideal_line("N64A", 32), weight_line("N64A", "31.995001")),
                           (ideal_line("N64B", 32), weight_line("N64B", "32.003000")),
                           (ideal_line("N1", 1), weight_line("N1", "1.001999"))])
        self.assert_passes(result, 0.004999, "N64A")

    # unequal differences, the larger second and then first
    def test_larger_later(self):
        result = run_case([(ideal_line("P64A", 32), weight_line("P64A", "32.003000")),
                           (ideal_line("P64B", 32), weight_line("P64B", "31.996000")),
                           (ideal_line("P1", 1), weight_line("P1", "1.001000"))])
        self.assert_passes(result, 0.004, "P64B")

    def test_larger_earlier(self):
        result = run_case([(ideal_line("P64A", 32), weight_line("P64A", "32.004000")),
                           (ideal_line("P64B", 32), weight_line("P64B", "31.997000")),
                           (ideal_line("P1", 1), weight_line("P1", "0.999000"))])
        self.assert_passes(result, 0.004, "P64A")

    def test_larger_on_second_side(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.502000")),
                           (ideal_line("NH", 0.5), weight_line("NH", "0.497000"))])
        self.assert_passes(result, 0.003, "NH")

    def test_larger_on_first_side(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.503000")),
                           (ideal_line("NH", 0.5), weight_line("NH", "0.498000"))])
        self.assert_passes(result, 0.003, "PH")

    # six-decimal rounding of 13 nets may leave 6.5e-6, 13e-6 is allowed
    def test_reference_sum_inside(self):
        self.assert_passes(run_case([(ideal_line("P16A", 8), weight_line("P16A", "8.000012"))]),
                           0.000012, "P16A")

    # PH 5 fF up, 0.241022 LSB, leaves every other weight alone in both
    def test_half_unit_far_off(self):
        self.assertAlmostEqual(5e-15 / PER, 0.2410219, places=7)
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.741022"))],
                          netlist=[("Cw28 PH TOPP 5e-16", "Cw28 PH TOPP 5.5f")])
        self.assert_passes(result, 0.741022 - 0.5 - 5e-15 / PER, "PH")

    # Run benches/weights.py on the tt run.log of the weights bench, from
    # build/signoff/heida_adc.sim.weights/spec/weights/tt/run.log. Against
    # the ideal weights of uniform.spice the half units lead, NH 0.504578.
    def test_real_bench(self):
        post = subprocess.run([sys.executable, str(BENCH), str(FIXTURES / "tt_run.txt")],
                              capture_output=True, text=True, timeout=60)
        self.assertEqual(post.returncode, 0, post.stdout + post.stderr)
        self.assertIn("weight NH 0.504578 error +0.004578", post.stdout)
        result = run_case(post_text=post.stdout)
        self.assert_passes(result, 0.004578, "NH")
        self.assertIn("PH     0.504556         0.500000       +0.004556", result.stdout)

        failed = run_case(post_text=post.stdout, extra=["--tolerance", "0.0045"])
        assert_hand_outcome(self, failed, "weights_cross", None,
                            "NH weighs 0.504578 LSB in the bench against 0.500000 LSB")


# ------------------------------------------------------------------ failures
class Failures(unittest.TestCase):

    def assert_fails(self, result, reason):
        assert_hand_outcome(self, result, "weights_cross", None, reason)

    def test_just_past(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.505001"))])
        self.assert_fails(result, "PH weighs 0.505001 LSB in the bench against 0.500000 LSB from "
                                  "the capacitance, +0.005001 LSB apart (limit 0.005 LSB)")
        self.assertAlmostEqual(difference(result), 0.005001, places=9)

    def test_just_past_low(self):
        result = run_case([(ideal_line("N64A", 32), weight_line("N64A", "31.994999")),
                           (ideal_line("N64B", 32), weight_line("N64B", "32.003001")),
                           (ideal_line("N1", 1), weight_line("N1", "1.002000"))])
        self.assert_fails(result, "N64A weighs 31.994999 LSB in the bench against 32.000000 LSB "
                                  "from the capacitance, -0.005001 LSB apart")

    def test_larger_later(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.502000")),
                           (ideal_line("NH", 0.5), weight_line("NH", "0.497000"))],
                          extra=["--tolerance", "0.0025"])
        self.assert_fails(result, "NH weighs 0.497000 LSB")

    def test_larger_earlier(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.503000")),
                           (ideal_line("NH", 0.5), weight_line("NH", "0.498000"))],
                          extra=["--tolerance", "0.0025"])
        self.assert_fails(result, "PH weighs 0.503000 LSB")

    def test_reference_sum_past(self):
        self.assert_fails(run_case([(ideal_line("P16A", 8), weight_line("P16A", "8.000014"))]),
                          "reference nets on TOPP sum to 127.000014, not 127")

    # The post.log of the same run, copied from
    # build/signoff/heida_adc.sim.weights/spec/weights/tt/post.log, which
    # an earlier weights.py wrote with each side's weights summing to
    # 128.5 over all 15 nets.
    def test_other_normalisation(self):
        self.assert_fails(run_case(post=FIXTURES / "tt_post.txt"),
                          "the bench's weights of the 13 reference nets on TOPP sum to "
                          "126.995341, not 127, so its LSB was not taken from these nets")

    def test_reference_not_shared(self):
        result = run_case([(ideal_line("PH", 0.5), weight_line("PH", "0.741022"))],
                          netlist=[("Cw28 PH TOPP 5e-16", "Cw28 PH TOPP 5.5f")],
                          extra=["--reference", *ALL_NETS])
        self.assert_fails(result, "15 reference nets on TOPP sum to 128.741022, not 128.5")

    def test_missing_in_bench(self):
        self.assert_fails(run_case([(ideal_line("N4B", 2), "")]), "the bench gives no weight of N4B")

    def test_extra_in_bench(self):
        self.assert_fails(run_case(append=[ideal_line("P128A", 64)]),
                          "bench nets P128A are not in the net list")

    def test_missing_in_netlist(self):
        self.assert_fails(run_case(netlist=[("X7 TOPP P8B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4", "")]),
                          "net P8B has no MiM device")

    def test_garbled_weight(self):
        self.assert_fails(run_case([(ideal_line("P8A", 4), weight_line("P8A", "4.00x000"))]),
                          "weight of P8A is not a number: '4.00x000'")

    def test_garbled_error(self):
        self.assert_fails(run_case([(ideal_line("P8A", 4), "weight P8A 4.000000 error +0.0.0")]),
                          "error of P8A is not a number: '+0.0.0'")

    def test_short_line(self):
        self.assert_fails(run_case([(ideal_line("P8A", 4), "weight P8A 4.000000")]),
                          "is not 'weight NET W error E': 'weight P8A 4.000000'")

    def test_not_finite(self):
        self.assert_fails(run_case([(ideal_line("P8A", 4), weight_line("P8A", "nan"))]),
                          "weight of P8A is not finite: 'nan'")

    def test_not_positive(self):
        self.assert_fails(run_case([(ideal_line("P8A", 4), weight_line("P8A", "-4.000000"))]),
                          "weight of P8A is not positive: -4.000000")

    def test_twice(self):
        self.assert_fails(run_case(append=[ideal_line("P8A", 4)]), "net P8A weighed twice")

    def test_bench_failed(self):
        self.assert_fails(run_case(append=["weights: FAIL  log run.log has no step of D3"]),
                          "the bench's script failed (weights: FAIL  log run.log has no step of D3)")

    def test_no_weights(self):
        self.assert_fails(run_case(post_text="dnl_lsb = 0.01\n"), "has no weight lines")

    def test_missing_post(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--post", str(CASES / "absent.txt"),
                                 "--netlist", str(UNIFORM), "--models", str(KIT)],
                                capture_output=True, text=True, timeout=60)
        self.assert_fails(result, "post log")
        self.assertIn("absent.txt missing", result.stdout)

    def test_missing_netlist(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--post", str(POST),
                                 "--netlist", str(CASES / "absent.spice"), "--models", str(KIT)],
                                capture_output=True, text=True, timeout=60)
        self.assert_fails(result, "absent.spice missing")

    def test_missing_models(self):
        self.assert_fails(run_case(extra=["--models", str(CASES / "models_absent")]),
                          "models_absent missing")

    def test_tolerance_not_positive(self):
        result = run_case(extra=["--tolerance", "0"])
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
