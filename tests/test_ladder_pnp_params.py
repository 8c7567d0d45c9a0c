#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_ladder_pnp_params.py  ladder and pnp dictionaries refused or kept
# ------------------------------------------------------------------
import unittest

from support import tcl

LADDER = "[dict get $heida::params res_ladder prim_ladder_8]"
PNP    = "[dict get $heida::params pnp prim_pnp_068]"


class Ladder(unittest.TestCase):

    def netlist(self, changes):
        return tcl(f"puts [res_ladder::netlist x [dict merge {LADDER} {{{changes}}}]]")

    def refused(self, changes, message):
        result = self.netlist(changes)
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(message, result.stderr)

    def test_reference_netlist(self):
        result = self.netlist("")
        self.assertEqual(result.returncode, 0, result.stderr)
        devices = [line.split() for line in result.stdout.splitlines() if line.startswith("X")]
        self.assertEqual(len(devices), 10)
        models = {row[4] for row in devices}
        self.assertEqual(models, {"sky130_fd_pr__res_xhigh_po_5p73"})

    def test_every_kit_width(self):
        for width in ("0.35", "0.69", "1.41", "2.85", "5.73"):
            result = self.netlist(f"width {width}")
            self.assertEqual(result.returncode, 0, f"{width}: {result.stderr}")

    def test_width_between_kit_widths(self):
        self.refused("width 5.0", "width 5.0 um is not a res_xhigh_po width")

    def test_shortest_body(self):
        self.assertEqual(self.netlist("length 0.51").returncode, 0)

    def test_body_just_short(self):
        self.refused("length 0.505", "is below the 0.510 um that poly.1a allows")

    def test_order_repeats_a_segment(self):
        self.refused("order {7 0 1 6 5 2 3 3}", "is not a permutation of 0 to 7")

    def test_order_short(self):
        self.refused("order {0 1 2}", "is not a permutation of 0 to 7")

    def test_no_segments(self):
        self.refused("segments 0", "segments must be a positive count")


class Pnp(unittest.TestCase):

    def netlist(self, changes):
        return tcl(f"puts [pnp::netlist x [dict merge {PNP} {{{changes}}}]]")

    def test_small_emitter(self):
        result = self.netlist("")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("XQ0 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68", result.stdout)

    def test_large_emitter(self):
        result = self.netlist("emitter 3.4")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("sky130_fd_pr__pnp_05v5_W3p40L3p40", result.stdout)

    def test_other_emitter(self):
        result = self.netlist("emitter 1.0")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("emitter 1.0 um is not a drawn size of the kit", result.stderr)

    def test_port_named_twice(self):
        result = self.netlist("ports {E B B}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("must name each of E B C once", result.stderr)


if __name__ == "__main__":
    unittest.main()
