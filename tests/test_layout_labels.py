#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_layout_labels.py  descriptor labels of the layout check
# ------------------------------------------------------------------
import copy
import json
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from test_layout_check import PYTHON, build_gds       # noqa: E402

SCRIPT = ROOT / "check" / "layout.py"
CASE   = ROOT / "tests" / "cases" / "layout_labels" / "two_units.json"

LABEL_A = {"net": "A", "layer": "met1", "x": -1.5, "y": -2.0}
LABEL_B = {"net": "B", "layer": "met1", "x": -1.5, "y": -3.0}
ABSENT  = object()

# Bus A's met1 spans y = -2.16 to -1.84 um.
TABLE = [
    # case               labels                                                     outcome  messages
    ("labelled",         [LABEL_A, LABEL_B],                                        "pass",  ["set centroid error 0.0000 um",
                                                                                               "partner off 0.0000 um"]),
    ("label_twice",      [LABEL_A, LABEL_B, {**LABEL_A, "x": 7.5}],                 "pass",  ["set centroid error 0.0000 um"]),
    ("inside_edge",      [{**LABEL_A, "y": -1.845}, LABEL_B],                       "pass",  ["partner off 0.0000 um"]),
    ("outside_edge",     [{**LABEL_A, "y": -1.835}, LABEL_B],                       "fail",  ["label A at (-1.500, -1.835) um touches no met1"]),
    ("no_metal",         [{**LABEL_A, "x": 20.0, "y": 20.0}, LABEL_B],              "fail",  ["label A at (20.000, 20.000) um touches no met1",
                                                                                               "group pair.A named by the dictionary is not drawn"]),
    ("unlabelled",       [],                                                        "fail",  ["group pair.A named by the dictionary is not drawn",
                                                                                               "group pair.B named by the dictionary is not drawn"]),
    ("no_labels_key",    ABSENT,                                                    "fail",  ["group pair.A named by the dictionary is not drawn"]),
    ("poly_layer",       [{**LABEL_A, "layer": "poly"}, LABEL_B],                   "fail",  ["labels[0].layer is \"poly\", not one of li, met1"]),
    ("no_x",             [{key: value for key, value in LABEL_A.items() if key != "x"},
                          LABEL_B],                                                 "fail",  ["labels[0] has no finite x and y ([null, -2.0])"]),
    ("y_text",           [LABEL_A, {**LABEL_B, "y": "-3.0"}],                       "fail",  ["labels[1] has no finite x and y ([-1.5, \"-3.0\"])"]),
    ("no_net",           [{key: value for key, value in LABEL_A.items() if key != "net"},
                          LABEL_B],                                                 "fail",  ["labels[0] has no key net"]),
    ("not_list",         LABEL_A,                                                   "fail",  ["labels is not a list"]),
    ("one_net_a_first",  [LABEL_A, LABEL_B, {**LABEL_A, "net": "C", "x": 7.5}],     "fail",  ["labels A and C name one net"]),
    ("one_net_c_first",  [{**LABEL_A, "net": "C", "x": 7.5}, LABEL_B, LABEL_A],     "fail",  ["labels C and A name one net"]),
]

# Descriptor faults stop the check before the layout is read.
FAULTS = ["poly_layer", "no_x", "y_text", "no_net", "not_list"]


class LayoutLabels(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        cls.case = json.loads(CASE.read_text())
        cls.cell = cls.case["cell"]
        cls.gds = folder / "two_units.gds"
        build_gds(folder / "listing.json", [(str(CASE), str(cls.gds))])

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_case(self, name, labels, outcome, messages):
        describe = copy.deepcopy(self.case["describe"])
        if labels is ABSENT:
            del describe["labels"]
        else:
            describe["labels"] = labels
        path = Path(self.folder.name) / f"{name}.json"
        path.write_text(json.dumps(describe, indent=1))
        result = subprocess.run([PYTHON, str(SCRIPT), self.cell, "--gds", str(self.gds), "--describe", str(path)],
                                capture_output=True, text=True, timeout=60)
        output = result.stdout + result.stderr
        lines = result.stdout.splitlines()
        last = lines[-1] if lines else ""
        self.assertNotIn("internal error", output)
        if outcome == "pass":
            self.assertEqual(result.returncode, 0, output)
            self.assertEqual(last, f"layout: {self.cell} pass", output)
            self.assertNotIn(" FAIL ", result.stdout, output)
        else:
            self.assertEqual(result.returncode, 1, output)
            self.assertRegex(last, rf"^layout: {self.cell} FAIL \(\d+ problems?\)$", output)
        for message in messages:
            self.assertTrue(any(message in line for line in lines), f"{message!r} not in\n{output}")

        # a descriptor fault names the descriptor, and a layout problem does not
        faults = [line for line in lines if re.match(rf"layout: {self.cell} FAIL descriptor ", line)]
        if name in FAULTS:
            self.assertTrue(faults, output)
        else:
            self.assertEqual(faults, [], output)


for name, labels, outcome, messages in TABLE:
    setattr(LayoutLabels, f"test_{name}",
            lambda self, name=name, labels=labels, outcome=outcome, messages=messages:
            self.run_case(name, labels, outcome, messages))


if __name__ == "__main__":
    unittest.main()
