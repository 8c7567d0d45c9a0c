#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_cdac_wiring.py  CDAC wiring weight error cases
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

SCRIPT = ROOT / "check" / "cdac_wiring.py"
CASES  = ROOT / "tests" / "cases" / "cdac_wiring"
KIT    = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous"

sys.path.insert(0, str(ROOT / "check"))
import cdac_wiring                                    # noqa: E402
from hand import Failure                              # noqa: E402

# uniform.spice: every unit has 1 fF to its own top plate and 0.1 fF to
# the other, on the kit's 2 fF/um2 over 3.15 um by 3.15 um. The LSB of a
# side is its halves and weight 1, 127 units.
UNIT      = 2e-15 * 3.15 * 3.15
PER       = UNIT + 1e-15 - 0.1e-15
REFERENCE = 127
SIDE      = 128.5
ALL_NETS  = [f"{side}{name}" for side in "PN" for name in
             ["64A", "64B", "32A", "32B", "16A", "16B", "8A", "8B", "4A", "4B", "2A", "2B",
              "1", "T", "H"]]
HALF_GROUPS = {"64A": 32, "64B": 32, "32A": 16, "32B": 16, "16A": 8, "16B": 8,
               "8A": 4, "8B": 4, "4A": 2, "4B": 2, "2A": 1, "2B": 1}

FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$", re.MULTILINE)

# lines of uniform.spice that the cases change
P16A_OWN   = "Cw8 P16A TOPP 8e-15"
P16A_OTHER = "Cw9 TOPN P16A 0.8f"
P8B_OWN    = "Cw14 P8B TOPP 4e-15"
P8B_OTHER  = "Cw15 P8B TOPN 4e-16"
P32B_OWN   = "Cw6 P32B TOPP 1.6e-14"
N8A_OWN    = "Cw42 N8A TOPN 4e-15"
P8A_OWN    = "Cw12 P8A TOPP 4e-15"
PH_OWN     = "Cw28 PH TOPP 5e-16"
NH_OTHER   = "Cw59 NH TOPP 5e-17"


def error(weight, added, change, units=REFERENCE):
    """Error of a net of that weight when the total of the side's LSB
    reference moves by change and the net's own capacitance by added."""
    return units * (weight * PER + added) / (units * PER + change) - weight


def run_case(replace=(), append=(), netlist="uniform.spice", extra=()):
    text = (CASES / netlist).read_text()
    for old, new in replace:
        if text.count(old + "\n") != 1:
            raise AssertionError(f"{old!r} is not one line of {netlist}")
        text = text.replace(old + "\n", new + "\n")
    if append:
        text = text.replace(".ends", "\n".join(append) + "\n.ends")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, netlist)
        path.write_text(text)
        return subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(path),
                               "--models", str(KIT), *extra],
                              capture_output=True, text=True, timeout=60)


def figures(result):
    return {match["name"]: float(match["value"]) for match in FIGURE.finditer(result.stdout)}


# ------------------------------------------------------------------ weights
class Weights(unittest.TestCase):

    def assert_figures(self, result, expected, verdict="pass"):
        output = result.stdout + result.stderr
        found = figures(result)
        for name, value in expected.items():
            self.assertIn(name, found, output)
            self.assertAlmostEqual(found[name], value, places=6, msg=f"{name}\n{output}")
        if verdict == "pass":
            self.assertEqual(result.returncode, 0, output)
            self.assertEqual(result.stdout.splitlines()[-1], "cdac_wiring: pass", output)

    def test_uniform(self):
        result = run_case(extra=["--limit", "0.01"])
        self.assert_figures(result, {"weight_error_lsb": 0, "weight_error_signed_lsb": 0,
                                     "inl_peak_topp_lsb": 0, "inl_peak_topn_lsb": 0,
                                     "inl_peak_lsb": 0})

    def raised(self, added):
        own = error(8, added, added)
        rest = sum(abs(error(weight, 0, added)) for name, weight in HALF_GROUPS.items()
                   if name != "16A")
        return own, {"weight_error_lsb": own, "weight_error_signed_lsb": own,
                     "inl_peak_topp_lsb": own + rest, "inl_peak_topn_lsb": 0,
                     "inl_peak_lsb": own + rest}

    def test_raised_just_under(self):
        own, expected = self.raised(0.2210e-15)
        self.assertAlmostEqual(own, 0.0099813, places=7)
        result = run_case([(P16A_OWN, "Cw8 P16A TOPP 8.2210e-15")], extra=["--limit", "0.01"])
        self.assert_figures(result, expected)

    def test_raised_just_past(self):
        own, expected = self.raised(0.2215e-15)
        self.assertAlmostEqual(own, 0.0100038, places=7)
        result = run_case([(P16A_OWN, "Cw8 P16A TOPP 8.2215e-15")], extra=["--limit", "0.01"])
        self.assert_figures(result, expected, verdict="fail")
        assert_hand_outcome(self, result, "cdac_wiring", None,
                            "half group P16A is +0.010004 LSB off, beyond 0.01 LSB")

    def test_raised_without_limit(self):
        _, expected = self.raised(0.2215e-15)
        self.assert_figures(run_case([(P16A_OWN, "Cw8 P16A TOPP 8.2215e-15")]), expected)

    # P16A 0.3 fF more to its own top, P8B 0.5 fF more to the other
    def test_worst_later(self):
        first  = error(8, 0.3e-15, -0.2e-15)
        second = error(4, -0.5e-15, -0.2e-15)
        self.assertLess(abs(first), abs(second))
        result = run_case([(P16A_OWN, "Cw8 P16A TOPP 8.3f"), (P8B_OTHER, "Cw15 P8B TOPN 0.9f")])
        self.assert_figures(result, {"weight_error_lsb": abs(second),
                                     "weight_error_signed_lsb": second})
        self.assertIn(f"worst half group P8B: {second:+.6f} LSB", result.stdout)

    def test_worst_earlier(self):
        first  = error(8, -0.5e-15, -0.2e-15)
        second = error(4, 0.3e-15, -0.2e-15)
        self.assertGreater(abs(first), abs(second))
        result = run_case([(P16A_OTHER, "Cw9 TOPN P16A 1.3f"), (P8B_OWN, "Cw14 P8B TOPP 4.3f")])
        self.assert_figures(result, {"weight_error_lsb": abs(first),
                                     "weight_error_signed_lsb": first})
        self.assertIn(f"worst half group P16A: {first:+.6f} LSB", result.stdout)

    # one net raised on each side, the larger on either
    def test_worst_other_side(self):
        small = error(16, 0.2e-15, 0.2e-15)
        large = error(4, 0.4e-15, 0.4e-15)
        result = run_case([(P32B_OWN, "Cw6 P32B TOPP 16.2f"), (N8A_OWN, "Cw42 N8A TOPN 4.4f")])
        self.assert_figures(result, {"weight_error_lsb": large, "weight_error_signed_lsb": large})
        self.assertGreater(large, small)
        self.assertIn("worst half group N8A", result.stdout)

    def test_worst_first_side(self):
        large = error(16, 0.4e-15, 0.4e-15)
        small = error(4, 0.2e-15, 0.2e-15)
        result = run_case([(P32B_OWN, "Cw6 P32B TOPP 16.4f"), (N8A_OWN, "Cw42 N8A TOPN 4.2f")])
        self.assert_figures(result, {"weight_error_lsb": large, "weight_error_signed_lsb": large})
        self.assertGreater(large, small)
        self.assertIn("worst half group P32B", result.stdout)

    # The half unit is 0.0072 LSB off, neither judged nor in the LSB.
    def test_single_units_not_judged(self):
        half = error(0.5, 0.15e-15, 0)
        self.assertAlmostEqual(half, 0.0072307, places=7)
        result = run_case([(PH_OWN, "Cw28 PH TOPP 0.65f")], extra=["--limit", "0.005"])
        self.assert_figures(result, {"weight_error_lsb": 0, "weight_error_signed_lsb": 0})
        self.assertIn(f"PH *  TOPP   0.5000     9.9225      0.6500        0.0500   {half:+.5f}",
                      result.stdout)

    # PH 5 fF up and NH 3 fF down, 0.2410 and -0.1446 LSB
    def half_units_far_off(self, *extra):
        return run_case([(PH_OWN, "Cw28 PH TOPP 5.5f"), (NH_OTHER, "Cw59 NH TOPP 3.05f")],
                        extra=extra)

    def test_half_unit_far_off(self):
        result = self.half_units_far_off("--limit", "0.001")
        self.assert_figures(result, {"weight_error_lsb": 0, "weight_error_signed_lsb": 0,
                                     "inl_peak_topp_lsb": 0, "inl_peak_topn_lsb": 0,
                                     "inl_peak_lsb": 0})
        for name in HALF_GROUPS:
            for side in "PN":
                row = re.search(rf"^{side}{name}\s.*$", result.stdout, re.MULTILINE)
                self.assertIsNotNone(row, result.stdout)
                self.assertEqual(row.group(0).split()[-1], "+0.00000", row.group(0))
        for name, added in (("PH", 5e-15), ("NH", -3e-15)):
            row = re.search(rf"^{name} \*.*$", result.stdout, re.MULTILINE)
            self.assertIsNotNone(row, result.stdout)
            self.assertEqual(row.group(0).split()[-1], f"{error(0.5, added, 0):+.5f}")
        self.assertIn("from 13 nets of 127 units (PT PH outside)", result.stdout)

    # Every net in the reference gives the LSB of all 128.5 units, so PH
    # moves the weight-64 halves by -0.0599 LSB.
    def test_half_unit_far_off_in_reference(self):
        worst = error(32, 0, 5e-15, SIDE)
        self.assertAlmostEqual(worst, -0.0599087, places=7)
        result = self.half_units_far_off("--reference", *ALL_NETS)
        self.assert_figures(result, {"weight_error_lsb": abs(worst),
                                     "weight_error_signed_lsb": worst})
        self.assertIn(f"worst half group P64A: {worst:+.6f} LSB", result.stdout)
        self.assertIn("from 15 nets of 128.5 units", result.stdout)

    def test_bottom_coupling_ignored(self):
        result = run_case(append=["Cw90 P16A P16B 50f", "Cw91 P4A VSS 9f", "Cw92 TOPP VSS 80f"])
        self.assert_figures(result, {"weight_error_lsb": 0, "inl_peak_lsb": 0})


# ------------------------------------------------------------------ failures
class Failures(unittest.TestCase):

    def assert_fails(self, result, reason):
        assert_hand_outcome(self, result, "cdac_wiring", None, reason)

    def test_missing_file(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--netlist", str(CASES / "absent.spice"),
                                 "--models", str(KIT)], capture_output=True, text=True, timeout=60)
        self.assert_fails(result, "absent.spice missing")

    def test_missing_models(self):
        self.assert_fails(run_case(extra=["--models", str(CASES / "models_absent")]),
                          "models_absent missing")

    def test_missing_net(self):
        self.assert_fails(run_case([("X7 TOPP P8B sky130_fd_pr__cap_mim_m3_1 l=3 w=3 m=4", "")]),
                          "net P8B has no MiM device")

    def test_garbled_value(self):
        self.assert_fails(run_case([(P8A_OWN, "Cw12 P8A TOPP 4e-1.5")]), "is not a number: '4e-1.5'")

    def test_garbled_suffix(self):
        self.assert_fails(run_case([(P8A_OWN, "Cw12 P8A TOPP 4fx")]), "is not a number: '4fx'")

    def test_short_capacitor(self):
        self.assert_fails(run_case([(P8A_OWN, "Cw12 P8A TOPP")]), "is not 'name net net value'")

    def test_negative_capacitor(self):
        self.assert_fails(run_case([(P8A_OWN, "Cw12 P8A TOPP -4f")]), "is negative: -4f")

    def test_stray_line(self):
        self.assert_fails(run_case(append=["L1 P8A TOPP 1n"]), "is not a device, capacitor or resistor")

    def test_both_tops(self):
        self.assert_fails(run_case(append=["X40 TOPN P2A sky130_fd_pr__cap_mim_m3_1 l=3 w=3"]),
                          "net P2A has MiM devices on TOPN and TOPP")

    def test_top_nowhere(self):
        self.assert_fails(run_case(extra=["--tops", "TOPP", "TOPX"]), "top plate TOPX appears nowhere")

    def test_same_tops(self):
        self.assert_fails(run_case(extra=["--tops", "TOPP", "TOPP"]), "both top plates are TOPP")

    def test_other_device(self):
        self.assert_fails(run_case(append=["X41 P4A VSS sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4"]),
                          "neither sky130_fd_pr__cap_mim_m3_1 nor a MOS")

    def test_resistor_on_bottom_net(self):
        self.assert_fails(run_case(append=["R5 P4A VSS 1k"]), "touches P4A")

    def test_resistor_on_top(self):
        self.assert_fails(run_case(append=["R6 VSS TOPN 1k"]), "touches TOPN")

    def test_net_on_other_plate(self):
        self.assert_fails(run_case([("X13 TOPP PT sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                     "X13 VSS PT sky130_fd_pr__cap_mim_m3_1 l=3 w=3")]),
                          "net PT has its MiM devices on VSS, not on TOPP or TOPN")

    def test_unlisted_bottom(self):
        self.assert_fails(run_case(append=["X42 TOPP PX sky130_fd_pr__cap_mim_m3_1 l=3 w=3"]),
                          "joins TOPP to PX, which is not in the net list")

    def test_bottom_as_top(self):
        self.assert_fails(run_case(append=["X43 P4B VSS sky130_fd_pr__cap_mim_m3_1 l=3 w=3"]),
                          "net P4B is the top plate of MiM device x43")

    def test_unit_without_width(self):
        self.assert_fails(run_case([("X12 TOPP P1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                     "X12 TOPP P1 sky130_fd_pr__cap_mim_m3_1 l=3")]), "has no w")

    def test_unknown_parameter(self):
        self.assert_fails(run_case([("X12 TOPP P1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3",
                                     "X12 TOPP P1 sky130_fd_pr__cap_mim_m3_1 l=3 w=3 nf=2")]),
                          "unknown parameter nf=2")

    def test_reference_not_listed(self):
        self.assert_fails(run_case(extra=["--reference", "P64A", "PX", "N64A"]),
                          "reference nets PX are not in the net list")

    def test_reference_on_one_side(self):
        self.assert_fails(run_case(extra=["--reference", "P64A", "P64B"]),
                          "no reference net has its MiM devices on TOPN")

    def test_group_not_listed(self):
        self.assert_fails(run_case(extra=["--groups", "P64A", "PX"]), "half groups PX are not in the net list")

    def test_two_cells(self):
        self.assert_fails(run_case(append=[".ends", ".subckt other A B", "Cw0 A B 1f"]),
                          "holds 2 subcircuits, not one")

    def test_limit_not_positive(self):
        result = run_case(extra=["--limit", "0"])
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)


# ------------------------------------------------------------------ parsing
class Parsing(unittest.TestCase):

    def test_quantities(self):
        for text, value in [("32f", 32e-15), ("0.032p", 32e-15), ("16000a", 16e-15),
                            ("1.6e-2p", 16e-15), ("32F", 32e-15), ("3.2E-14", 32e-15),
                            ("2meg", 2e6), ("1.5k", 1.5e3), ("3u", 3e-6), (".5n", 0.5e-9),
                            ("2.7405e-16", 2.7405e-16)]:
            self.assertAlmostEqual(cdac_wiring.quantity(text, "value") / value, 1, places=12, msg=text)

    def test_garbled_quantities(self):
        for text in ["4e-1.5", "1..2", "f", "", "3 f", "1e999"]:
            with self.assertRaises(Failure, msg=text):
                cdac_wiring.quantity(text, "value")

    # 20f and 12 fF on two lines, a reversed pair, suffixes and continuations
    def test_uniform_lines(self):
        netlist = cdac_wiring.Netlist(CASES / "uniform.spice")
        self.assertEqual(netlist.cell, "cdac_test")
        self.assertEqual(netlist.dropped, 1)
        self.assertAlmostEqual(netlist.capacitance("p64a", "topp") / 32e-15, 1, places=12)
        self.assertAlmostEqual(netlist.capacitance("topn", "p16a") / 0.8e-15, 1, places=12)
        self.assertAlmostEqual(netlist.capacitance("p16b", "topp") / 8e-15, 1, places=12)
        devices = {device.bottom: device for device in netlist.devices}
        self.assertEqual((devices["p32a"].width, devices["p32a"].length, devices["p32a"].count),
                         (3, 3, 16))
        self.assertEqual((devices["ph"].width, devices["ph"].length, devices["ph"].count),
                         (3, 1.425, 1))


if __name__ == "__main__":
    unittest.main()
