#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_offset_cross.py  comparator offset cross-check cases
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from support import assert_hand_outcome

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "check" / "offset_cross.py"
CASES   = ROOT / "tests" / "cases" / "offset_cross"
BENCH   = ROOT / "benches" / "offset.sp"
NETLIST = ROOT / "cells" / "heida_cmp.spice"
KIT     = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
RANGE   = 150.0

sys.path.insert(0, str(ROOT / "check"))
import offset_cross                                   # noqa: E402
from hand import Failure                              # noqa: E402


def offset(name):
    return offset_cross.read_log(CASES / name, RANGE)


def outcome(plus, minus, baseline="baseline.txt"):
    runs = [(0.0, offset(baseline)), (3.0, offset(plus)), (-3.0, offset(minus))]
    shifts, worst = offset_cross.judge(runs)
    offset_cross.check(worst)
    return shifts, worst


# ------------------------------------------------------------------ logs
class Logs(unittest.TestCase):

    def assert_fails(self, name, message):
        with self.assertRaises(Failure) as caught:
            offset(name)
        self.assertIn(message, str(caught.exception))

    def test_baseline(self):
        self.assertEqual(offset("baseline.txt"), -0.2)

    def test_missing_log(self):
        self.assert_fails("absent.log", "absent.log missing")

    def test_no_offset(self):
        self.assert_fails("no_offset.txt", "has no offset_mv")

    def test_twice(self):
        self.assert_fails("twice.txt", "gives offset_mv 2 times")

    def test_garbled(self):
        self.assert_fails("garbled.txt", "not a number: '2.8.1e+00'")

    def test_blank(self):
        self.assert_fails("blank.txt", "not a number: ''")

    def test_not_finite(self):
        self.assert_fails("not_finite.txt", "not finite")

    def test_edge_plus(self):
        self.assertEqual(offset("near_edge_plus.txt"), 148.99)
        self.assert_fails("edge_plus.txt", "offset_mv 149.01, within 1 mV of the search's 150 mV edge")

    def test_edge_minus(self):
        self.assertEqual(offset("near_edge_minus.txt"), -148.99)
        self.assert_fails("edge_minus.txt", "offset_mv -149.01, within 1 mV")


# ------------------------------------------------------------------ judge
class Judge(unittest.TestCase):

    def assert_fails(self, plus, minus, message):
        with self.assertRaises(Failure) as caught:
            outcome(plus, minus)
        self.assertIn(message, str(caught.exception))

    def test_exact(self):
        shifts, worst = outcome("plus.txt", "minus.txt")
        self.assertEqual([shift.added for shift in shifts], [-3.0, 3.0])
        self.assertAlmostEqual(shifts[0].shift, 3.0)
        self.assertAlmostEqual(shifts[1].shift, -3.0)
        self.assertAlmostEqual(abs(worst.error), 0.0)

    def test_plus_above(self):
        _, worst = outcome("plus_above_inside.txt", "minus.txt")
        self.assertAlmostEqual(worst.error, 0.19)
        self.assert_fails("plus_above_past.txt", "minus.txt",
                          "+3 mV run shifts the offset by -2.790 mV, expected -3.000 mV, 0.210 mV off")

    def test_plus_below(self):
        _, worst = outcome("plus_below_inside.txt", "minus.txt")
        self.assertAlmostEqual(worst.error, -0.19)
        self.assert_fails("plus_below_past.txt", "minus.txt", "+3 mV run shifts the offset by -3.210 mV")

    def test_minus_above(self):
        _, worst = outcome("plus.txt", "minus_above_inside.txt")
        self.assertAlmostEqual(worst.error, 0.19)
        self.assert_fails("plus.txt", "minus_above_past.txt", "-3 mV run shifts the offset by +3.210 mV")

    def test_minus_below(self):
        _, worst = outcome("plus.txt", "minus_below_inside.txt")
        self.assertAlmostEqual(worst.error, -0.19)
        self.assert_fails("plus.txt", "minus_below_past.txt", "-3 mV run shifts the offset by +2.790 mV")

    def test_sign_swapped(self):
        self.assert_fails("minus.txt", "plus.txt", "6.000 mV off (limit 0.2 mV), opposite in sign")

    # Both runs off by unequal amounts, given in both orders
    def test_worst_either_order(self):
        plus, minus = offset("plus_above_inside.txt"), offset("minus_above_past.txt")
        runs = [(0.0, offset("baseline.txt")), (3.0, plus), (-3.0, minus)]
        for order in (runs, runs[::-1], [runs[1], runs[0], runs[2]]):
            _, worst = offset_cross.judge(order)
            self.assertEqual(worst.added, -3.0)
            self.assertAlmostEqual(worst.error, 0.21)
        runs = [(0.0, offset("baseline.txt")), (3.0, offset("plus_below_past.txt")),
                (-3.0, offset("minus_above_inside.txt"))]
        for order in (runs, runs[::-1]):
            _, worst = offset_cross.judge(order)
            self.assertEqual(worst.added, 3.0)
            self.assertAlmostEqual(worst.error, -0.21)

    def test_no_baseline(self):
        with self.assertRaises(Failure) as caught:
            offset_cross.judge([(3.0, -3.2), (-3.0, 2.8)])
        self.assertIn("no run without an added source", str(caught.exception))

    def test_repeated_run(self):
        with self.assertRaises(Failure) as caught:
            offset_cross.judge([(0.0, -0.2), (3.0, -3.2), (3.0, -3.2)])
        self.assertIn("repeat an added value", str(caught.exception))


# ------------------------------------------------------------------ deck
class Deck(unittest.TestCase):

    def build(self, bench_path, added=3.0, cell="heida_cmp"):
        bench = offset_cross.read_text(bench_path, "bench")
        ports = offset_cross.subcircuit_ports(NETLIST.read_text(), cell, NETLIST)
        return offset_cross.deck(bench, bench_path, cell, ports, KIT, NETLIST, added)

    def assert_fails(self, bench, message):
        with self.assertRaises(Failure) as caught:
            self.build(CASES / bench)
        self.assertIn(message, str(caught.exception))

    def test_source_on_inp(self):
        lines = self.build(CASES / "small.sp").splitlines()
        self.assertTrue(lines[0].startswith("* heida_cmp offset cross-check"))
        self.assertNotIn("* small: one comparator on its sources", lines)
        self.assertIn(".param MC_MM_SWITCH=0", lines)
        self.assertIn(f".include {KIT.parent / 'corners' / 'tt.spice'}", lines)
        self.assertIn(f".include {NETLIST}", lines)
        self.assertIn(".option num_threads=1", lines)
        index = lines.index("Xdut vdd 0 inp_cross inn clk outp outn valid heida_cmp")
        self.assertEqual(lines[index + 1], "Vcross inp_cross inp dc 3m")
        self.assertEqual(lines[-1], ".end")

    def test_negative_source(self):
        self.assertIn("Vcross inp_cross inp dc -3m", self.build(CASES / "small.sp", -3.0))

    def test_offset_bench(self):
        text = self.build(BENCH)
        self.assertEqual(text.count("Vcross inp_cross "), 1)
        self.assertEqual(offset_cross.search_range_mv(BENCH.read_text(), BENCH), RANGE)

    def test_missing_bench(self):
        with self.assertRaises(Failure) as caught:
            offset_cross.read_text(CASES / "absent.sp", "bench")
        self.assertIn("bench", str(caught.exception))
        self.assertIn("absent.sp missing", str(caught.exception))

    def test_no_instance(self):
        self.assert_fails("no_instance.sp", "places heida_cmp 0 times")

    def test_two_instances(self):
        self.assert_fails("two_instances.sp", "places heida_cmp 2 times")

    def test_short_instance(self):
        self.assert_fails("short_instance.sp", "connects 7 nodes to heida_cmp's 8 ports")

    def test_node_taken(self):
        self.assert_fails("node_taken.sp", "already uses the node name inp_cross")

    def test_other_cell(self):
        with self.assertRaises(Failure) as caught:
            self.build(CASES / "small.sp", cell="other")
        self.assertIn("subcircuit other not found", str(caught.exception))

    def test_range(self):
        self.assertEqual(offset_cross.search_range_mv((CASES / "small.sp").read_text(), "small.sp"), RANGE)
        for name, message in (("no_range.sp", "'let half' 0 times"),
                              ("garbled_range.sp", "not a number: '0.1x5'")):
            with self.assertRaises(Failure) as caught:
                offset_cross.search_range_mv((CASES / name).read_text(), name)
            self.assertIn(message, str(caught.exception))

    def test_missing_model_file(self):
        with tempfile.TemporaryDirectory() as folder:
            models = Path(folder) / "continuous"
            models.mkdir()
            with self.assertRaises(Failure) as caught:
                offset_cross.header(models, NETLIST)
            self.assertIn("parameters_fet_tt.spice missing", str(caught.exception))


# ------------------------------------------------------------------ runs
# Stand-ins for ngspice give each way a run can end.
class Runs(unittest.TestCase):

    def simulate(self, name, timeout=offset_cross.TIMEOUT):
        with tempfile.TemporaryDirectory() as folder:
            return offset_cross.simulate("* deck\n.end\n", str(CASES / name), folder, "run", timeout)

    def assert_fails(self, name, message, timeout=offset_cross.TIMEOUT):
        with self.assertRaises(Failure) as caught:
            self.simulate(name, timeout)
        self.assertIn(message, str(caught.exception))

    def test_pass(self):
        self.assertEqual(offset_cross.read_offset(self.simulate("ngspice_pass.sh"), "run", RANGE), -0.2)

    def test_exit(self):
        self.assert_fails("ngspice_exit.sh", "ngspice run run failed (exit 1)")

    def test_error_line(self):
        self.assert_fails("ngspice_error.sh", "reported 'Error: unknown subckt")

    def test_time_out(self):
        self.assert_fails("ngspice_hang.sh", "timed out after 1 s", timeout=1)

    def test_absent(self):
        self.assert_fails("absent.sh", "did not start")


# ------------------------------------------------------------------ script
class Script(unittest.TestCase):

    def run_script(self, bench=BENCH, netlist=NETLIST, models=KIT, path=None):
        environment = dict(os.environ)
        if path is not None:
            environment["PATH"] = path
        return subprocess.run(
            [sys.executable, str(SCRIPT), "--bench", str(bench), "--netlist", str(netlist),
             "--models", str(models)],
            capture_output=True, text=True, env=environment, timeout=300)

    def test_no_ngspice(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.run_script(path=folder)
        assert_hand_outcome(self, result, "offset_cross", None, "ngspice not found")

    def test_missing_bench(self):
        result = self.run_script(bench=CASES / "absent.sp")
        assert_hand_outcome(self, result, "offset_cross", None, "absent.sp missing")

    def test_missing_netlist(self):
        result = self.run_script(netlist=CASES / "absent.spice")
        assert_hand_outcome(self, result, "offset_cross", None, "absent.spice missing")

    def test_wrong_kit(self):
        result = self.run_script(models=KIT.parents[3] / "nokit/libs.tech/combined/continuous")
        assert_hand_outcome(self, result, "offset_cross", None, "models folder")

    # The one real run, about 15 s for its three simulations. A missing
    # ngspice fails it.
    def test_schematic(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice not found")
        result = self.run_script()
        output = result.stdout + result.stderr
        self.assertEqual(result.returncode, 0, output)
        self.assertEqual(result.stdout.splitlines()[-1], "offset_cross: pass", output)
        self.assertRegex(result.stdout, r"\+3 mV +[-+]\d+\.\d{4} +[-+]\d+\.\d{4} +-3\.0000 ")
        self.assertRegex(result.stdout, r"-3 mV +[-+]\d+\.\d{4} +[-+]\d+\.\d{4} +\+3\.0000 ")


if __name__ == "__main__":
    unittest.main()
