# ----------------------------------------------------------------------
# test_mim_fault.py  the spacing fault changes the drawn GDS
# ----------------------------------------------------------------------

import struct
import subprocess
import tempfile
import unittest
from pathlib import Path

from support import copy_project

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "mim_spacing_cut.patch"
CELL = "prim_mim_cc"

# GDS record types that carry dates
DATED = {0x0102, 0x0502}


def undated(data):
    out = bytearray()
    offset = 0
    while offset < len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4:
            raise ValueError(f"bad GDS record at byte {offset}")
        record = data[offset:offset + length]
        if kind in DATED:
            record = record[:4] + bytes(length - 4)
        out += record
        offset += length
    return bytes(out)


def build(folder):
    target = f"build/gds/{CELL}.gds"
    subprocess.run(["make", "-s", target], cwd=folder, check=True,
                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    return undated((folder / target).read_bytes())


class SpacingFault(unittest.TestCase):

    def test_patch_changes_gds(self):
        with tempfile.TemporaryDirectory() as scratch:
            clean = Path(scratch) / "clean"
            again = Path(scratch) / "again"
            faulty = Path(scratch) / "faulty"
            for folder in (clean, again, faulty):
                copy_project(folder)

            applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)],
                                     cwd=faulty, capture_output=True, text=True)
            self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
            self.assertIn("deliberate test bug", PATCH.read_text().splitlines()[0].lower())

            reference = build(clean)
            self.assertEqual(reference, build(again), "clean builds differ")
            self.assertNotEqual(reference, build(faulty), "the patch left the GDS unchanged")


if __name__ == "__main__":
    unittest.main()
