# ------------------------------------------------------------------
# support.py  shared helpers of the unit tests
# ------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# tclsh reading its script from stdin exits 0 after an error, so the
# script runs inside a catch that sets the exit code.
def tcl(script):
    prelude = (f"source {ROOT / 'prim' / 'lib.tcl'}\n"
               f"heida::load_library {ROOT / 'prim'}\n")
    wrapped = f"if {{[catch {{\n{prelude}{script}\n}} message]}} {{ puts stderr $message; exit 1 }}\n"
    return subprocess.run(["tclsh"], input=wrapped, capture_output=True,
                          text=True, timeout=30)


# A hand check passes with its hand value printed, or fails on its last
# line with the reason.
def assert_hand_outcome(test, result, name, hand, reason):
    output = result.stdout + result.stderr
    last = (result.stdout.splitlines() or [""])[-1]
    if reason is None:
        test.assertEqual(result.returncode, 0, output)
        test.assertEqual(last, f"{name}: pass", output)
        test.assertIn(f"{hand:.6g}", result.stdout, output)
    else:
        test.assertEqual(result.returncode, 1, output)
        test.assertTrue(last.startswith(f"{name}: FAIL"), output)
        test.assertIn(reason, last, output)
        test.assertNotIn("internal error", output)


# A bench's post script on a log, with SIGNOFF_DIR set only when asked.
def run_post(script, *arguments, directory=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if directory is not None:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], capture_output=True,
                          text=True, timeout=60, env=environment)


# The sources that make draws from, copied into a scratch folder. The
# shared cells are drawn from every reference instance, the blocks
# included, before any cell.
def copy_project(folder):
    for part in ("prim", "cells"):
        shutil.copytree(ROOT / part, folder / part)
    shutil.copy(ROOT / "Makefile", folder / "Makefile")
