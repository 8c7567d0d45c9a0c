#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mirror.py  rows and netlist of the cascode mirror
# ------------------------------------------------------------------
import unittest

from support import tcl


def netlist(cell):
    result = tcl(f"puts [mirror::netlist {cell} [dict get $heida::params mirror {cell}]]")
    if result.returncode:
        raise AssertionError(result.stderr)
    return [line.split() for line in result.stdout.splitlines() if line.startswith("X")]


class CascodePattern(unittest.TestCase):

    def pattern(self, text):
        result = tcl(f"puts [mirror::cascode_pattern {text}]")
        self.assertEqual(result.returncode, 0, result.stderr)
        return result.stdout.strip()

    def test_dummy_where_devices_meet(self):
        self.assertEqual(self.pattern("dABBBBRRBBBBAd"), "dAdBBBBdRRdBBBBdAd")

    def test_runs_of_one_device_stay_whole(self):
        self.assertEqual(self.pattern("dAAd"), "dAAd")

    def test_no_second_dummy_next_to_a_dummy(self):
        self.assertEqual(self.pattern("AdB"), "AdB")


class Netlist(unittest.TestCase):

    def test_finger_counts(self):
        for cell in ("prim_mirror_n", "prim_mirror_p"):
            devices = netlist(cell)
            count = {}
            for row in devices:
                count[row[0][:2]] = count.get(row[0][:2], 0) + 1
            self.assertEqual(count, {"XM": 14, "XC": 18}, cell)
            fingers = {key: sum(1 for row in devices if row[0][1:3] == key) for key in
                       ("MR", "MA", "MB", "CR", "CA", "CB")}
            self.assertEqual(fingers, {"MR": 2, "MA": 2, "MB": 8, "CR": 2, "CA": 2, "CB": 8}, cell)

    def test_cascode_sits_on_its_mirror_drain(self):
        devices = netlist("prim_mirror_n")
        drains = {"R": "IN", "A": "OUT1", "B": "OUT4"}
        for name, left, gate, right, bulk, model, width, length in devices:
            letter = name[2]
            if letter == "D":
                self.assertEqual(gate, "VSS")
                continue
            if name.startswith("XM"):
                self.assertEqual((gate, width, length), ("G", "w=2.000", "l=2.000"))
                self.assertEqual(sorted((left, right)), sorted(("S", "X" + letter)))
            else:
                self.assertEqual((gate, width, length), ("C", "w=3.000", "l=0.500"))
                self.assertEqual(sorted((left, right)), sorted(("X" + letter, drains[letter])))
            self.assertEqual((bulk, model), ("VSS", "sky130_fd_pr__nfet_01v8"))

    def test_p_mirror_model_and_bulk(self):
        for row in netlist("prim_mirror_p"):
            self.assertEqual((row[4], row[5]), ("VDD", "sky130_fd_pr__pfet_01v8"))


class Descriptor(unittest.TestCase):

    def test_two_arrays_with_sizes(self):
        result = tcl("""
            set descriptor [mirror::describe prim_mirror_n [dict get $heida::params mirror prim_mirror_n]]
            foreach array [dict get $descriptor arrays] {
                foreach group [dict get $array groups] {
                    puts "[dict get $array name] [dict get $group name] [dict get $group units] [dict get $group matched] [dict get $group w] [dict get $group l]"
                }
            }
            puts [dict get [lindex [dict get $descriptor rings] 0] guards]
        """)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("mirror R 2 1 2.0 2.0", lines)
        self.assertIn("mirror B 8 1 2.0 2.0", lines)
        self.assertIn("cascode A 2 1 3.0 0.5", lines)
        self.assertEqual(lines[-1].split(), ["mirror.R", "mirror.A", "mirror.B",
                                             "cascode.R", "cascode.A", "cascode.B"])

    # The cascode row holds dummies between IN and OUT4 facing both ways.
    def test_dummies_with_swapped_ends_are_one_group(self):
        result = tcl("""
            lassign [mirror::rows [dict get $heida::params mirror prim_mirror_n]] bottom top
            foreach group [mos_row::groups $top] {
                set nets [dict get $group nets]
                puts "[dict get $group name] [dict get $group units] [lsort [list [dict get $nets d] [dict get $nets s]]]"
            }
        """)
        self.assertEqual(result.returncode, 0, result.stderr)
        dummies = [line.split(" ", 2) for line in result.stdout.splitlines() if line.startswith("dummy")]
        ends = [entry[2] for entry in dummies]
        self.assertEqual(len(ends), len(set(ends)), result.stdout)
        self.assertIn(["dummy2", "2", "IN OUT4"], dummies, result.stdout)


if __name__ == "__main__":
    unittest.main()
