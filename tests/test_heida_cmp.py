#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_heida_cmp.py  symmetry of the comparator's rows and halves
# ------------------------------------------------------------------
import unittest

from support import tcl

MIRROR = {"DP": "DN", "XP": "XN", "INP": "INN", "OUTP": "OUTN",
          "SP": "SN", "SV1": "SV2", "K": "L"}
MIRROR.update({value: key for key, value in MIRROR.items()})


def mirrored(net):
    return MIRROR.get(net, net)


def row(name):
    result = tcl(f"""
        set params [dict get $heida::params heida_cmp heida_cmp]
        set row [heida_cmp::row $params {name}]
        foreach finger [mos_row::fingers $row] {{
            puts "[dict get $finger left] [dict get $finger gate] [dict get $finger right]"
        }}
        puts "tracks [dict get $row tracks]"
        if {{[dict exists $row buses]}} {{ puts "buses [dict get $row buses]" }}
    """)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    fingers, orders = [], {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] in ("tracks", "buses"):
            orders[fields[0]] = fields[1:]
        else:
            fingers.append(tuple(fields))
    return fingers, orders


def params(key):
    result = tcl(f"puts [dict get $heida::params heida_cmp heida_cmp {key}]")
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return result.stdout.split()


class MirroredRows(unittest.TestCase):

    # Read right to left with P and N swapped, a mirrored row is itself.
    def assert_mirrored(self, name):
        fingers, _ = row(name)
        flipped = [(mirrored(right), mirrored(gate), mirrored(left))
                   for left, gate, right in reversed(fingers)]
        self.assertEqual(flipped, fingers)

    def test_logic_row(self):
        self.assert_mirrored("logic")

    def test_pmos_row(self):
        self.assert_mirrored("pmos")

    # The input row is common-centroid instead: each pair side's fingers
    # sit symmetric about the row's centre.
    def test_input_row_centroid(self):
        fingers, _ = row("input")
        centre = (len(fingers) - 1) / 2
        for gate in ("INP", "INN"):
            places = [index for index, finger in enumerate(fingers) if finger[1] == gate]
            self.assertTrue(places, gate)
            self.assertAlmostEqual(sum(places) / len(places), centre, msg=gate)


# Each row is drawn as its left half placed twice, so mirrored nets see
# mirrored wiring by construction. The cell takes every track and bus of
# a row to its straps on met2, which needs them a whole pitch apart.
class HalvedRows(unittest.TestCase):

    def geometry(self, name):
        result = tcl(f"""
            set params [dict get $heida::params heida_cmp heida_cmp]
            set geometry [mos_row::geometry [heida_cmp::row $params {name}]]
            puts [dict get $geometry halved]
            set ys {{}}
            foreach {{net y}} [dict get $geometry tracks] {{ lappend ys $y }}
            dict for {{net bus}} [dict get $geometry buses] {{ lappend ys [expr {{[lindex $bus 1] + 0.085}}] }}
            puts $ys
        """)
        self.assertEqual(result.returncode, 0, result.stderr)
        halved, levels = result.stdout.splitlines()
        return halved, sorted(float(y) for y in levels.split())

    def test_rows_are_halved(self):
        for name in ("input", "logic", "pmos"):
            with self.subTest(row=name):
                self.assertEqual(self.geometry(name)[0], "1")

    def test_met2_levels_a_pitch_apart(self):
        for name in ("input", "logic", "pmos"):
            with self.subTest(row=name):
                levels = self.geometry(name)[1]
                for low, high in zip(levels, levels[1:]):
                    steps = (high - low) / 0.42
                    self.assertAlmostEqual(steps, round(steps), places=6)
                    self.assertGreaterEqual(round(steps), 1)

    def test_unmapped_latch_row_is_refused(self):
        result = tcl("""
            set params [dict get $heida::params heida_cmp heida_cmp]
            mos_row::geometry [dict replace [heida_cmp::row $params logic] mirror {}]
        """)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not the mirror image", result.stderr)

    # Each latch output crosses to the strap that takes its gates in the
    # other half, so every crossing net and its partner need a strap.
    def test_crossings_have_straps(self):
        straps = params("straps")
        for net in params("crossing"):
            with self.subTest(net=net):
                self.assertIn(net, straps)
                self.assertIn(mirrored(net), straps)


if __name__ == "__main__":
    unittest.main()
