# ------------------------------------------------------------------
# test_cdac_faults.py  heida_cdac's fault patches apply as described
# ------------------------------------------------------------------
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def patched_copy(folder, name):
    for part in ("prim", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    return subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{name}.patch")],
                          cwd=folder, capture_output=True, text=True)


def array_units(folder):
    script = (f"source {folder / 'prim' / 'lib.tcl'}\n"
              f"heida::load_library {folder / 'prim'}\n"
              "foreach group [dict get $heida::params heida_cdac heida_cdac array groups] {\n"
              "    puts \"[dict get $group name] [dict get $group units]\"\n"
              "}\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=30)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return dict(line.split() for line in result.stdout.splitlines())


# units of each MiM instance of the schematic, by bottom-plate net
def schematic_counts(folder):
    counts = {}
    for line in (folder / "cells" / "heida_cdac.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XC") and "sky130_fd_pr__cap_mim_m3_1" in words:
            multiplier = [word for word in words if word.startswith("m=")]
            counts[words[2]] = int(multiplier[0][2:]) if multiplier else 1
    return counts


class FaultPatches(unittest.TestCase):

    def test_first_line_says_deliberate(self):
        for name in ("msb_halved_lvs", "msb_halved_dnl", "plates_shorted"):
            first = (FAULTS / f"{name}.patch").read_text().splitlines()[0].lower()
            self.assertIn("deliberate test bug", first, name)

    # the patched copy's array and schematic, both halved layouts alike
    def msb_halved(self, name):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            applied = patched_copy(folder, name)
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            units = array_units(folder)
            for net in ("P64A", "P64B", "N64A", "N64B"):
                self.assertEqual(units[net], "16", net)
            self.assertEqual(units["P32A"], "16")
            self.assertEqual(units["P16A"], "8")
            self.assertEqual(units["N2B"], "1")
            return (folder / "cells" / "heida_cdac.spice").read_text(), schematic_counts(folder)

    def test_msb_halved_in_layout_only(self):
        text, _ = self.msb_halved("msb_halved_lvs")
        self.assertEqual(text, (ROOT / "cells" / "heida_cdac.spice").read_text())

    def test_msb_halved_in_layout_and_schematic(self):
        _, schematic = self.msb_halved("msb_halved_dnl")
        for net in ("P64A", "P64B", "N64A", "N64B"):
            self.assertEqual(schematic[net], 16, net)
        self.assertEqual(schematic["P32B"], 16)
        self.assertEqual(schematic["VSS"], 202)
        self.assertEqual(sum(schematic.values()), sum(schematic_counts(ROOT).values()))

    def test_clean_tree_keeps_32(self):
        units = array_units(ROOT)
        for net in ("P64A", "P64B", "N64A", "N64B"):
            self.assertEqual(units[net], "32", net)

    def test_plates_shorted_adds_one_bridge(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            applied = patched_copy(folder, "plates_shorted")
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            before = (ROOT / "cells" / "heida_cdac.tcl").read_text().splitlines()
            after = (folder / "cells" / "heida_cdac.tcl").read_text().splitlines()
            added = [line for line in after if line not in before]
            self.assertEqual(sum("heida::rect m2" in line for line in added), 1, added)

    def test_missing_patch_fails(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            for part in ("prim", "cells"):
                shutil.copytree(ROOT / part, folder / part)
            result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "no_such_fault.patch")],
                                    cwd=folder, capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
