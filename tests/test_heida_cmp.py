#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_heida_cmp.py  symmetry of the comparator's rows and orders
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


class MirroredOrders(unittest.TestCase):

    # A P or N net in slot k from one end has its partner in slot k from
    # the other. Nets that are their own mirror, such as VDD and VALID,
    # may take either of two middle slots.
    def assert_symmetric(self, order):
        last = len(order) - 1
        for index, net in enumerate(order):
            if mirrored(net) != net:
                self.assertEqual(order[last - index], mirrored(net), f"{net} in {order}")

    def test_tracks_of_mirrored_rows(self):
        for name in ("logic", "pmos"):
            with self.subTest(row=name):
                self.assert_symmetric(row(name)[1]["tracks"])

    def test_straps(self):
        for key in ("left", "right"):
            with self.subTest(straps=key):
                self.assert_symmetric(params(key))

    def test_asymmetric_order_is_caught(self):
        with self.assertRaises(AssertionError):
            self.assert_symmetric(["OUTP", "XP", "DP", "DN", "OUTN", "XN"])


if __name__ == "__main__":
    unittest.main()
