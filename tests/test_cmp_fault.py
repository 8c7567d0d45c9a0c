# ------------------------------------------------------------------
# test_cmp_fault.py  finger_narrowed narrows exactly one finger
# ------------------------------------------------------------------
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from support import copy_project

ROOT  = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "finger_narrowed.patch"


def uses(mag):
    found = []
    lines = mag.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if fields[:1] == ["use"]:
            columns = 1
            following = lines[index + 1].split() if index + 1 < len(lines) else []
            if following[:1] == ["array"]:
                columns = int(following[2]) - int(following[1]) + 1
            found.append((fields[1], fields[2], columns))
    return found


class FingerNarrowed(unittest.TestCase):

    # Both copies of the comparator's left half share one cell, so the
    # patch draws the left copy as a cell of its own and narrows one INP
    # finger there.
    def test_one_copy_carries_one_narrow_finger(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            copy_project(folder)
            applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder,
                                     capture_output=True, text=True)
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            self.assertNotIn("fuzz", applied.stdout + applied.stderr)
            built = subprocess.run(["make", "-s", "build/mag/heida_cmp/.drawn"], cwd=folder,
                                   capture_output=True, text=True, timeout=300)
            self.assertEqual(built.returncode, 0, built.stdout + built.stderr)

            mag = folder / "build" / "mag" / "heida_cmp"
            top = [(cell, instance) for cell, instance, _ in uses(mag / "heida_cmp.mag")
                   if cell.startswith("heida_cmp_")]
            self.assertEqual(sorted(top), [("heida_cmp_h", "m"), ("heida_cmp_n", "h")])

            narrow = [entry for entry in uses(mag / "heida_cmp_n.mag") if entry[1].startswith("ig")]
            whole = [entry for entry in uses(mag / "heida_cmp_h.mag") if entry[1].startswith("ig")]
            self.assertEqual(len(whole), 1, whole)
            self.assertEqual(sum(columns for cell, _, columns in narrow if cell == "heida_cmpi_fn"), 1)
            self.assertEqual(sum(columns for _, _, columns in narrow), whole[0][2])
            self.assertTrue(re.fullmatch(r"hdf[0-9a-f]{8}", whole[0][0]), whole)


if __name__ == "__main__":
    unittest.main()
