#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_sizes.py  size check and projection cases
# ------------------------------------------------------------------
import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "sizes.py"
CASES  = ROOT / "tests" / "cases" / "sizes.txt"
BLOCK_CASES = ROOT / "tests" / "cases" / "sizes_blocks.txt"
EXITS  = {"pass": 0, "fail": 1, "usage": 2}
BLOCKS = ["heida_cdac", "heida_cmp", "heida_bss", "heida_ef", "top_level", "heida_adc"]
BUDGET = {"heida_cdac": 18000, "heida_cmp": 10000, "heida_bss": 5000, "heida_ef": 8000,
          "top_level": 8000, "heida_adc": 50000}


# case files
def read_rows(path, width):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != width or fields[2] not in EXITS or fields[0] in {row[0] for row in rows}:
            raise ValueError(f"{path}:{number}: bad case {line!r}")
        rows.append(fields)
    if not rows:
        raise ValueError(f"{path}: no cases")
    return rows


def entries(field):
    return [] if field == "-" else [tuple(entry.split("=")) for entry in field.split(",")]


def make_files(folder, listed):
    shown = {}
    for file, size in listed:
        path = Path(folder, file)
        path.parent.mkdir(parents=True, exist_ok=True)
        if size == "dir":
            path.mkdir()
        elif size != "missing":
            path.write_bytes(b"x" * int(size))
        shown[file] = str(int(size)) if size.isdigit() else "-"
    return shown


def run_script(arguments, folder):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=60)


# Output is the file table ending in its largest line, a blank line, the
# block table under its heading, and the verdict.
def sections(test, result):
    report = result.stdout + result.stderr
    lines = result.stdout.splitlines()
    if "" in lines:
        blank = lines.index("")
        files, blocks = lines[:blank], lines[blank + 1:-1]
    else:
        files, blocks = [], lines[:-1]
    test.assertEqual(blocks[0].split(), ["block", "budget", "bytes", "state", "source"], report)
    test.assertEqual([line.split()[0] for line in blocks[1:]], BLOCKS, report)
    for table in (files, blocks):
        test.assertLessEqual(len({len(line) - len(line.split()[-1]) for line in table}), 1, report)
    rows = {line.split()[0]: line.split()[1:] for line in blocks[1:]}
    return files, rows, lines[-1]


def assert_usage(test, result):
    report = result.stdout + result.stderr
    test.assertEqual(result.returncode, 2, report)
    test.assertIn("usage", result.stderr)
    test.assertEqual(result.stdout, "", report)


class SizeCheck(unittest.TestCase):
    def run_case(self, listed, outcome, largest, blamed):
        with tempfile.TemporaryDirectory() as folder:
            shown = make_files(folder, listed)
            result = run_script(list(shown), folder)
        report = result.stdout + result.stderr
        self.assertEqual(result.returncode, EXITS[outcome], report)
        if outcome == "usage":
            assert_usage(self, result)
            return
        files, rows, last = sections(self, result)
        self.assertTrue(last.startswith("sizes: pass" if outcome == "pass" else "sizes: FAIL"), report)

        # one line per file
        self.assertEqual([line.split()[1:] for line in files[:-1]],
                         [[size, file] for file, size in shown.items()], report)
        if largest != "-":
            self.assertEqual(files[-1].split(), ["largest", shown[largest], largest], report)
        if blamed != "-":
            self.assertIn(blamed, last)
            for file in shown.keys() - {blamed}:
                self.assertNotIn(file, last)

        # nothing built, every block at its budget
        self.assertEqual(rows["heida_adc"], ["50000", "49000", "ok", "projected"], report)


class BlockProjection(unittest.TestCase):
    def run_case(self, listed, outcome, projected, blamed):
        with tempfile.TemporaryDirectory() as folder:
            shown = make_files(folder, listed)
            arguments = [part for file in shown for part in ("--block", file)]
            result = run_script(arguments, folder)
        report = result.stdout + result.stderr
        self.assertEqual(result.returncode, EXITS[outcome], report)
        if outcome == "usage":
            assert_usage(self, result)
            return
        _, rows, last = sections(self, result)
        self.assertTrue(last.startswith("sizes: pass" if outcome == "pass" else "sizes: FAIL"), report)

        # built blocks as measured, the rest at budget
        given = {Path(file).stem: (file, size) for file, size in shown.items()}
        for name in BLOCKS[:-1]:
            budget, size, state, source = rows[name]
            self.assertEqual(budget, str(BUDGET[name]), report)
            if name in given:
                self.assertEqual([size, source], [given[name][1], given[name][0]], report)
                if size != "-" and int(size) > BUDGET[name]:
                    self.assertEqual(state, "over", report)
            else:
                self.assertEqual([size, state, source], [str(BUDGET[name]), "budget", "-"], report)
        total = rows["heida_adc"]
        self.assertEqual(total[:2], ["50000", projected], report)
        if projected != "-":
            self.assertEqual(int(projected), sum(int(rows[name][1]) for name in BLOCKS[:-1]), report)
            self.assertEqual(total[2], "over" if int(projected) > 50000 else "ok", report)

        # blame
        named = set() if blamed == "-" else set(blamed.split(","))
        for name in BLOCKS:
            if name in named:
                self.assertIn(f"{name} ", last, report)
            else:
                self.assertNotIn(name, last, report)
        if "heida_adc" in named and projected != "-":
            self.assertIn(f"over limit ({projected} > 50000 bytes)", last, report)
        for name in named - {"heida_adc"}:
            if given[name][1] != "-" and int(given[name][1]) > BUDGET[name]:
                self.assertIn(f"{name} over budget ({given[name][1]} > {BUDGET[name]} bytes)", last)


class Arguments(unittest.TestCase):
    def run_arguments(self, arguments):
        with tempfile.TemporaryDirectory() as folder:
            make_files(folder, [("a.lef", "100"), ("heida_cmp.gds", "9000")])
            return run_script(arguments, folder)

    def test_block_without_file(self):
        assert_usage(self, self.run_arguments(["a.lef", "--block"]))

    def test_misspelt_option(self):
        assert_usage(self, self.run_arguments(["--blocks", "heida_cmp.gds", "a.lef"]))

    def test_abbreviated_option(self):
        assert_usage(self, self.run_arguments(["--blo", "heida_cmp.gds", "a.lef"]))

    def test_unknown_option(self):
        assert_usage(self, self.run_arguments(["--limit", "60000", "a.lef"]))

    def test_files_and_blocks_in_either_order(self):
        first = self.run_arguments(["--block", "heida_cmp.gds", "a.lef"])
        second = self.run_arguments(["a.lef", "--block", "heida_cmp.gds"])
        self.assertEqual(first.returncode, 0, first.stdout + first.stderr)
        self.assertEqual(first.stdout, second.stdout)
        self.assertIn("ok       100  a.lef", first.stdout)
        self.assertIn("48000", first.stdout.splitlines()[-2])

    def test_files_after_separator(self):
        result = self.run_arguments(["--block", "heida_cmp.gds", "--", "a.lef"])
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("a.lef", result.stdout)


# The block table in the script is taken as given, so a projection over
# the limit with every block within its own budget needs a test table.
class ProjectionLimit(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec = importlib.util.spec_from_file_location("sizes", SCRIPT)
        cls.sizes = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(cls.sizes)

    def project(self, budgets, top_level):
        rows, failures = self.sizes.project([], budgets=budgets, top_level=top_level)
        return rows[-1], failures

    def test_script_table_within_limit(self):
        self.assertEqual(sum(self.sizes.BUDGETS.values()) + self.sizes.TOP_LEVEL[1], 49000)
        self.assertEqual(self.sizes.LIMIT, 50000)

    def test_budgets_at_limit(self):
        total, failures = self.project({"heida_cdac": 30000, "heida_cmp": 12000}, ("top_level", 8000))
        self.assertEqual(total, ("heida_adc", 50000, 50000, "ok", "projected"))
        self.assertEqual(failures, [])

    def test_budgets_past_limit(self):
        total, failures = self.project({"heida_cdac": 30000, "heida_cmp": 12001}, ("top_level", 8000))
        self.assertEqual(total, ("heida_adc", 50000, 50001, "over", "projected"))
        self.assertEqual(failures, ["heida_adc projection over limit (50001 > 50000 bytes)"])

    def test_budget_order(self):
        first, _ = self.project({"heida_cdac": 30000, "heida_cmp": 12001}, ("top_level", 8000))
        second, _ = self.project({"heida_cmp": 12001, "heida_cdac": 30000}, ("top_level", 8000))
        self.assertEqual(first, second)


# one test per case
for name, *case in read_rows(CASES, 5):
    files, outcome, largest, blamed = case
    setattr(SizeCheck, f"test_{name}",
            lambda self, case=(entries(files), outcome, largest, blamed): self.run_case(*case))
for name, *case in read_rows(BLOCK_CASES, 5):
    blocks, outcome, projected, blamed = case
    setattr(BlockProjection, f"test_{name}",
            lambda self, case=(entries(blocks), outcome, projected, blamed): self.run_case(*case))


if __name__ == "__main__":
    unittest.main()


class PendingList(unittest.TestCase):
    def run_pending(self, sizes, rows):
        with tempfile.TemporaryDirectory() as folder:
            arguments = []
            for name, size in sizes.items():
                Path(folder, f"{name}.gds").write_bytes(b"x" * size)
                arguments += ["--block", f"{name}.gds"]
            if rows is not None:
                Path(folder, "pending").write_text("".join(f"{row}  reason\n" for row in rows))
            arguments += ["--pending", "pending", f"{next(iter(sizes))}.gds"]
            return run_script(arguments, folder)

    def test_listed_block_over_budget_passes(self):
        result = self.run_pending({"heida_cmp": 10001}, ["plan:size:heida_cmp"])
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("listed miss  heida_cmp over budget", result.stdout)

    def test_unlisted_block_over_budget_fails(self):
        result = self.run_pending({"heida_cmp": 10001}, ["plan:size:heida_cdac"])
        self.assertEqual(result.returncode, 1, result.stdout)

    def test_listed_projection_needs_its_own_row(self):
        sizes = {"heida_cmp": 10000, "heida_cdac": 20001}
        result = self.run_pending(sizes, ["plan:size:heida_cdac"])
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("heida_adc projection over limit", result.stdout)
        rows = ["plan:size:heida_cdac", "plan:size:heida_adc"]
        self.assertEqual(self.run_pending(sizes, rows).returncode, 0)

    def test_missing_block_is_never_listed(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "pending").write_text("plan:size:heida_cmp  reason\n")
            result = run_script(["--pending", "pending", "--block", "heida_cmp.gds",
                                 "pending"], folder)
        self.assertEqual(result.returncode, 1, result.stdout)

    def test_missing_pending_list_fails(self):
        result = self.run_pending({"heida_cmp": 9000}, None)
        self.assertEqual(result.returncode, 2, result.stdout)
