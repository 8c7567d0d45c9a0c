#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_cdac_step.py  CDAC charge-step cross-check cases
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

from support import assert_hand_outcome

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "cdac_step.py"
CASES  = ROOT / "tests" / "cases" / "cdac_wiring"
TINY   = CASES / "tiny.spice"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"
NETS   = ["--nets", "PA", "PB", "NA", "NB", "--groups", "PA", "PB", "NA", "NB",
          "--reference", "PA", "PB", "NA", "NB"]

sys.path.insert(0, str(ROOT / "check"))
import cdac_step                                      # noqa: E402
import cdac_wiring                                    # noqa: E402
from hand import Failure                              # noqa: E402

# tiny.spice: PA has 1 fF to TOPP and 0.2 fF to TOPN, NA the mirror of it
UNIT = 2e-15 * 3.15 * 3.15
PA   = 2 * (UNIT + 0.8e-15) / (2 * UNIT + 0.8e-15)
NB   = 2 * UNIT / (2 * UNIT + 0.8e-15)

LOG = """
cdacstep_before0    =  1.000000e-03
cdacstep_after0     =  4.012000e-01
cdacstep_before1    =  0.000000e+00
cdacstep_after1     =  -2.500000e-02
"""


# ------------------------------------------------------------------ deck
class Deck(unittest.TestCase):

    def setUp(self):
        self.netlist = cdac_wiring.Netlist(TINY)

    def test_body(self):
        lines = cdac_step.body(self.netlist)
        self.assertEqual(lines[0], "* tiny flattened, 2 MOS devices dropped")
        self.assertEqual(lines[1:], [
            "x0 topp pa sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
            "x1 topp pb sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
            "x2 topn na sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
            "x3 topn nb sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
            "cw0 pa topp 1f", "cw1 pa topn 0.2f", "cw2 na topn 1f", "cw3 na topp 0.2f",
            "cw4 topn topp 5f", "cw5 topp vss 3f", "cw6 topn vss 3f", "cw7 pb nb 2f",
            "cw8 da vss 0.5f", "cw9 pa da 0.4f"])

    def test_deck(self):
        text  = cdac_step.deck(self.netlist, KIT, Path("/flat.spice"), ["TOPP", "TOPN"], {"pa"}, "tiny")
        lines = text.splitlines()
        self.assertEqual(lines[0], "* tiny")
        self.assertIn(".include /flat.spice", lines)
        self.assertIn(".option num_threads=1", lines)
        self.assertIn(f".include {KIT / 'models_capacitors.spice'}", lines)
        self.assertFalse([line for line in lines if line.lower().startswith(".lib")])
        self.assertIn("Rcdacstep0 topp 0 1e12", lines)
        self.assertIn("Rcdacstep1 topn 0 1e12", lines)
        sources = {line.split()[1]: " ".join(line.split()[3:]) for line in lines if line.startswith("V")}
        self.assertEqual(sources, {"da": "0", "na": "0", "nb": "0", "pa": "pwl(0 0 1n 0 1.1n 1)",
                                   "pb": "0", "vdd": "0", "vss": "0"})
        self.assertEqual(len([line for line in lines if line.startswith(".meas")]), 4)
        self.assertEqual(lines[-1], ".end")

    def test_stepped_net_absent(self):
        with self.assertRaises(Failure) as caught:
            cdac_step.deck(self.netlist, KIT, Path("/flat.spice"), ["TOPP", "TOPN"], {"px"}, "tiny")
        self.assertIn("stepped net PX is not in", str(caught.exception))

    def test_name_taken(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "taken.spice")
            path.write_text(TINY.read_text().replace(".ends", "Rcdacstep0 VSS 0 1m\n.ends"))
            with self.assertRaises(Failure) as caught:
                cdac_step.body(cdac_wiring.Netlist(path))
        self.assertIn("already uses the element name rcdacstep0", str(caught.exception))


# ------------------------------------------------------------------ log
class Log(unittest.TestCase):

    def assert_fails(self, text, message):
        with self.assertRaises(Failure) as caught:
            cdac_step.read_steps(text, "log", 2)
        self.assertIn(message, str(caught.exception))

    def test_steps(self):
        steps = cdac_step.read_steps(LOG, "log", 2)
        self.assertAlmostEqual(steps[0], 0.4002, places=12)
        self.assertAlmostEqual(steps[1], -0.025, places=12)

    def test_missing(self):
        self.assert_fails(LOG.replace("cdacstep_after1", "other"), "log has no cdacstep_after1")

    def test_garbled(self):
        self.assert_fails(LOG.replace("4.012000e-01", "4.01.2e-01"), "not a number: '4.01.2e-01'")

    def test_failed_measurement(self):
        self.assert_fails(LOG.replace("-2.500000e-02", "failed"), "not a number: 'failed'")

    def test_twice(self):
        self.assert_fails(LOG + "cdacstep_after0 = 1e-3\n", "gives cdacstep_after0 twice")


# ------------------------------------------------------------------ judge
def result(name, expected, simulated):
    return SimpleNamespace(net=SimpleNamespace(name=name), expected=expected, simulated=simulated,
                           error=simulated - expected)


class Judge(unittest.TestCase):

    def assert_fails(self, results, message):
        with self.assertRaises(Failure) as caught:
            cdac_step.judge(results, 0.002)
        self.assertIn(message, str(caught.exception))

    def test_inside(self):
        worst = cdac_step.judge([result("p64a", 31.95, 31.9519), result("p4b", 2.003, 2.0021)], 0.002)
        self.assertEqual(worst.net.name, "p64a")

    def test_planted_high(self):
        self.assert_fails([result("p64a", 31.952885, 31.955885)],
                          "P64A simulates to 31.955885 LSB against cdac_wiring's 31.952885 LSB, "
                          "+0.003000 LSB off (limit 0.002 LSB)")

    def test_planted_low(self):
        self.assert_fails([result("p4b", 2.003056, 2.000056)], "P4B simulates to 2.000056 LSB")

    def test_worst_first(self):
        self.assert_fails([result("p64a", 32, 32.003), result("p4b", 2, 2.0015)], "P64A simulates")

    def test_worst_last(self):
        self.assert_fails([result("p4b", 2, 2.0015), result("p64a", 32, 31.997)], "P64A simulates")

    def test_none(self):
        self.assert_fails([], "no net was stepped")


# ------------------------------------------------------------------ runs
class Runs(unittest.TestCase):

    def run_script(self, netlist, *extra):
        return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(netlist),
                               "--models", str(KIT), *NETS, *extra],
                              capture_output=True, text=True, timeout=120)

    def test_missing_netlist(self):
        assert_hand_outcome(self, self.run_script(CASES / "absent.spice"), "cdac_step", None,
                            "absent.spice missing")

    def test_net_not_listed(self):
        assert_hand_outcome(self, self.run_script(TINY, "--net", "PX"), "cdac_step", None,
                            "stepped net PX is not in the net list")

    def test_tiny(self):
        found = self.run_script(TINY, "--net", "PA", "NB")
        output = found.stdout + found.stderr
        self.assertEqual(found.returncode, 0, output)
        self.assertEqual(found.stdout.splitlines()[-1], "cdac_step: pass", output)
        for name, hand in (("PA", PA), ("NB", NB)):
            row = re.search(rf"^{name}\s.*$", found.stdout, re.MULTILINE)
            self.assertIsNotNone(row, output)
            expected, simulated = (float(word) for word in row.group(0).split()[-3:-1])
            self.assertAlmostEqual(expected, hand, places=6, msg=output)
            self.assertAlmostEqual(simulated, hand, places=5, msg=output)


if __name__ == "__main__":
    unittest.main()
