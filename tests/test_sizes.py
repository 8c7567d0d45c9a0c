#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_sizes.py  size check cases run as subprocesses
# ------------------------------------------------------------------
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "sizes.py"
CASES = ROOT / "tests" / "cases" / "sizes.txt"
EXITS = {"pass": 0, "fail": 1, "usage": 2}


# case file
def load_cases():
    cases = {}
    for number, line in enumerate(CASES.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 5 or fields[2] not in EXITS or fields[0] in cases:
            raise ValueError(f"{CASES}:{number}: bad case {line!r}")
        name, files, outcome, largest, blamed = fields
        entries = [] if files == "-" else [tuple(entry.split("=")) for entry in files.split(",")]
        cases[name] = (entries, outcome, largest, blamed)
    if not cases:
        raise ValueError(f"{CASES}: no cases")
    return cases


class SizeCheck(unittest.TestCase):
    def run_case(self, entries, outcome, largest, blamed):
        shown = {}
        with tempfile.TemporaryDirectory() as folder:
            for file, size in entries:
                if size == "dir":
                    Path(folder, file).mkdir()
                elif size != "missing":
                    Path(folder, file).write_bytes(b"x" * int(size))
                shown[file] = str(int(size)) if size.isdigit() else "-"
            result = subprocess.run([sys.executable, str(SCRIPT), *shown], cwd=folder,
                                    capture_output=True, text=True, timeout=60)
        report = result.stdout + result.stderr
        self.assertEqual(result.returncode, EXITS[outcome], report)
        if outcome == "usage":
            self.assertIn("usage", result.stderr)
            self.assertNotIn("pass", result.stdout)
            return
        lines = result.stdout.splitlines()
        last = lines[-1]
        self.assertTrue(last.startswith("sizes: pass" if outcome == "pass" else "sizes: FAIL"), report)

        # one line per file
        self.assertEqual([line.split()[1:] for line in lines[:-2]],
                         [[size, file] for file, size in shown.items()], report)

        # aligned path column
        self.assertEqual(len({len(line) - len(line.split()[-1]) for line in lines[:-1]}), 1, report)
        if largest != "-":
            self.assertEqual(lines[-2].split(), ["largest", shown[largest], largest], report)
        if blamed != "-":
            self.assertIn(blamed, last)
            for file in shown.keys() - {blamed}:
                self.assertNotIn(file, last)


# one test per case
for name, case in load_cases().items():
    setattr(SizeCheck, f"test_{name}", lambda self, case=case: self.run_case(*case))


if __name__ == "__main__":
    unittest.main()
