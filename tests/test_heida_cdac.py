#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_heida_cdac.py  heida_cdac dictionary, schematic and floor plan
# ------------------------------------------------------------------
import unittest

from support import ROOT, tcl

SCHEMATIC = ROOT / "cells" / "heida_cdac.spice"
DRIVER    = "heida_cdac_inv"
MIM       = "sky130_fd_pr__cap_mim_m3_1"
SINGLES   = ("1", "T", "H")

# Reach of a row's gate join left of its origin (join_gates) and the
# n-well's overlap of the pfet row (draw_core), both in um. The 0.40 um
# that columns adds for "nwell.5" is taken as the nfet's gate join, and
# the well is held to diff/tap.9 instead.
JOIN_REACH   = 0.40
WELL_OVERLAP = 0.18
DIFF_NWELL   = 0.34

DUMP = """
    set params [dict get $heida::params heida_cdac heida_cdac]
    set array [dict get $params array]
    foreach key {left right ports} {
        puts "$key [join [dict get $params $key]]"
    }
    dict for {net control} [dict get $params controls] {
        puts "control $net $control"
    }
    foreach group [dict get $array groups] {
        lassign [dict get $array [heida::field $group size unit]] width length
        puts "group [dict get $group name] [dict get $group units] [dict get $group top] $width $length"
    }
    puts "dummy [dict get $array dummy] [mim_array::dummy_count $array]"
    puts "rule [dict get [mim_array::geometry $array] bus_width] [heida::r m1_space] [heida::r li_space]"
    dict for {key value} [heida_cdac::columns $params] {
        puts "column $key $value"
    }
    puts "pad [mos_row::pad_offset] [mos_row::pad_width]"
    puts "nfet_right [dict get [mos_row::geometry [dict get $params nfet]] right]"
    puts "band $heida_cdac::band $heida_cdac::tap_x $heida_cdac::pfet_x"
    puts "via [heida::r via1_size] [heida::r via1_metal_ext]"
    set plan [heida_cdac::floorplan $params]
    puts "shift [dict get $plan shift]"
    puts "span [dict get $plan array_left] [dict get $plan array_right]"
    foreach label [dict get [heida_cdac::describe heida_cdac $params] labels] {
        puts "label [dict get $label net] [dict get $label layer] [dict get $label x] [dict get $label y]"
    }
    dict for {net y} [dict get $plan buses] {
        puts "bus $net $y"
    }
"""


def opposite(net):
    side, rest = net[0], net[1:]
    other = "N" if side == "P" else "P"
    if rest in SINGLES:
        return other + rest
    return other + rest[:-1] + {"A": "B", "B": "A"}[rest[-1]]


def is_split(net):
    return net[1:] not in SINGLES


def read_dictionary():
    result = tcl(DUMP)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    data = {"controls": {}, "groups": {}, "columns": {}, "buses": {}, "labels": []}
    for line in result.stdout.splitlines():
        kind, *fields = line.split()
        if kind in ("left", "right", "ports"):
            data[kind] = fields
        elif kind == "control":
            data["controls"][fields[0]] = fields[1]
        elif kind == "group":
            name, units, top, width, length = fields
            data["groups"][name] = (int(units), top, float(width), float(length))
        elif kind == "dummy":
            data["dummy"] = (fields[0], int(fields[1]))
        elif kind == "column":
            data["columns"][fields[0]] = float(fields[1])
        elif kind == "label":
            net, layer, x, y = fields
            data["labels"].append((net, layer, float(x), float(y)))
        elif kind == "bus":
            data["buses"][fields[0]] = float(fields[1])
        else:
            data[kind] = [float(field) for field in fields]
    return data


# Each left position holds a P net and the right one its partner: the
# opposite half of a split weight, or the same single.
def check_pairing(left, right):
    if len(left) != len(right):
        raise AssertionError(f"{len(left)} left nets against {len(right)} right")
    for p, n in zip(left, right):
        if not p.startswith("P") or n != opposite(p):
            raise AssertionError(f"{p} faces {n}, not {opposite(p) if p.startswith('P') else 'an N net'}")


# The smallest centre spacing between buses, with the two nets
def closest(buses):
    ordered = sorted(buses.items(), key=lambda item: item[1])
    if len(ordered) < 2:
        raise ValueError("fewer than two buses")
    return min(((upper[1] - lower[1], lower[0], upper[0])
                for lower, upper in zip(ordered, ordered[1:])), key=lambda entry: entry[0])


# ================================================================ schematic parser

class Schematic:
    def __init__(self, text, cell="heida_cdac"):
        lines = []
        for raw in text.splitlines():
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError("continuation before any line")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)

        self.ports = None
        self.instances = []
        inside = False
        for line in lines:
            fields = line.split()
            if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
                self.ports = fields[2:]
                inside = True
            elif fields[0].lower() == ".ends" and inside:
                inside = False
            elif inside and fields[0].upper().startswith("X"):
                values = dict(field.split("=", 1) for field in fields if "=" in field)
                plain = [field for field in fields[1:] if "=" not in field]
                if len(plain) < 2:
                    raise ValueError(f"instance without nodes: {line}")
                self.instances.append((fields[0], plain[:-1], plain[-1], values))
        if self.ports is None:
            raise ValueError(f"no .subckt {cell}")
        if inside:
            raise ValueError(f"no .ends {cell}")

    def of(self, model):
        return [(name, nodes, values) for name, nodes, kind, values in self.instances if kind == model]


# ================================================================ dictionary

class Dictionary(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data = read_dictionary()

    def test_every_net_once(self):
        nets = self.data["left"] + self.data["right"]
        self.assertEqual(sorted(nets), sorted(self.data["groups"]))
        self.assertEqual(len(nets), len(set(nets)))

    def test_left_p_right_n(self):
        self.assertTrue(all(net.startswith("P") for net in self.data["left"]), self.data["left"])
        self.assertTrue(all(net.startswith("N") for net in self.data["right"]), self.data["right"])

    def test_halves_face_opposite_halves(self):
        check_pairing(self.data["left"], self.data["right"])
        pairs = dict(zip(self.data["left"], self.data["right"]))
        self.assertEqual(pairs["P64A"], "N64B")
        self.assertEqual(pairs["P64B"], "N64A")

    def test_singles_same_position(self):
        for single in SINGLES:
            with self.subTest(single=single):
                self.assertEqual(self.data["left"].index("P" + single), self.data["right"].index("N" + single))

    def test_pairing_catches_same_half(self):
        left = ["P64A", "P64B", "P1"]
        with self.assertRaises(AssertionError):
            check_pairing(left, ["N64A", "N64B", "N1"])

    def test_pairing_catches_moved_single(self):
        with self.assertRaises(AssertionError):
            check_pairing(["P1", "PT"], ["NT", "N1"])

    def test_pairing_catches_short_list(self):
        with self.assertRaises(AssertionError):
            check_pairing(["P64A", "P64B"], ["N64B"])

    def test_controls_each_bit_once(self):
        controls = list(self.data["controls"].values())
        self.assertEqual(sorted(controls), sorted(f"D[{bit}]" for bit in range(18)))
        self.assertEqual(len(controls), len(set(controls)))

    def test_controlled_nets(self):
        expected = {net for net in self.data["groups"] if net.startswith("P")}
        expected |= {"N" + single for single in SINGLES}
        self.assertEqual(set(self.data["controls"]), expected)

    def test_n_halves_without_control(self):
        for net in self.data["right"]:
            if is_split(net):
                self.assertNotIn(net, self.data["controls"], net)


# ================================================================ schematic

class SchematicText(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data = read_dictionary()
        cls.schematic = Schematic(SCHEMATIC.read_text())

    def drivers(self):
        return {nodes[0]: nodes for _, nodes, _ in self.schematic.of(DRIVER)}

    def test_port_order(self):
        self.assertEqual(self.schematic.ports, self.data["ports"])

    def test_one_driver_per_net(self):
        outputs = [nodes[0] for _, nodes, _ in self.schematic.of(DRIVER)]
        self.assertEqual(sorted(outputs), sorted(self.data["groups"]))

    def test_driver_supplies(self):
        for name, nodes, _ in self.schematic.of(DRIVER):
            self.assertEqual(len(nodes), 4, name)
            self.assertEqual(nodes[2:], ["VDD", "VSS"], name)

    def test_n_halves_driven_from_opposite_p(self):
        drivers = self.drivers()
        for p, n in zip(self.data["left"], self.data["right"]):
            if is_split(n):
                self.assertEqual(drivers[n][1], p, n)

    def test_controls_drive_their_nets(self):
        drivers = self.drivers()
        for net, control in self.data["controls"].items():
            self.assertEqual(drivers[net][1], control, net)

    def test_unit_counts(self):
        counts = {}
        for name, nodes, values in self.schematic.of(MIM):
            top, bottom = nodes
            if bottom == self.data["dummy"][0]:
                continue
            units, group_top, width, length = self.data["groups"][bottom]
            self.assertEqual(top, group_top, name)
            self.assertAlmostEqual(float(values["w"]), width, msg=name)
            self.assertAlmostEqual(float(values["l"]), length, msg=name)
            counts[bottom] = counts.get(bottom, 0) + int(values.get("m", 1))
        self.assertEqual(counts, {net: group[0] for net, group in self.data["groups"].items()})

    def test_dummy_count(self):
        dummy, count = self.data["dummy"]
        units = sum(int(values.get("m", 1)) for _, nodes, values in self.schematic.of(MIM)
                    if nodes == [dummy, dummy])
        self.assertEqual(units, count)

    def test_garbled_schematic(self):
        text = SCHEMATIC.read_text()
        garbled = {
            "other cell":         text.replace(".subckt heida_cdac ", ".subckt other "),
            "no ends":            text.replace(".ends heida_cdac", ""),
            "leading plus":       "+ TOPP\n" + text,
            "instance no nodes":  text.replace("XP64A  P64A D[17] VDD VSS heida_cdac_inv", "XP64A heida_cdac_inv"),
            "empty":              "",
        }
        for case, broken in garbled.items():
            with self.subTest(case=case):
                self.assertNotEqual(broken, text)
                with self.assertRaises(ValueError):
                    Schematic(broken)


# ================================================================ floor plan

class Floorplan(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data = read_dictionary()
        bus_width, m1_space, _ = cls.data["rule"]
        cls.limit = bus_width + m1_space

    def test_limit_from_rules(self):
        self.assertAlmostEqual(self.limit, 0.32 + 0.14)

    def test_every_net_has_a_bus(self):
        self.assertEqual(set(self.data["buses"]), set(self.data["groups"]))

    def test_smallest_spacing(self):
        spacing, lower, upper = closest(self.data["buses"])
        self.assertGreaterEqual(spacing, self.limit - 1e-9, f"{lower} and {upper}")

    def test_n_bus_below_p_by_shift(self):
        shift = self.data["shift"][0]
        self.assertGreater(shift, 0)
        buses = self.data["buses"]
        for p, n in zip(self.data["left"], self.data["right"]):
            self.assertAlmostEqual(buses[p] - buses[n], shift, msg=f"{p} over {n}")

    # The descriptor names each bus on its met1 inside the array's span.
    def test_descriptor_labels(self):
        left, right = self.data["span"]
        labels = self.data["labels"]
        self.assertEqual(sorted(net for net, _, _, _ in labels), sorted(self.data["groups"]))
        for net, layer, x, y in labels:
            self.assertEqual(layer, "met1", net)
            self.assertTrue(left < x < right, f"{net} at x = {x}")
            self.assertAlmostEqual(y, self.data["buses"][net], msg=net)

    def test_closest_at_limit(self):
        self.assertGreaterEqual(closest({"A": 0.0, "B": 0.46, "C": 1.0})[0], self.limit - 1e-9)

    def test_closest_past_limit(self):
        self.assertLess(closest({"A": 0.0, "B": 0.455, "C": 1.0})[0], self.limit - 1e-9)

    def test_closest_either_order(self):
        self.assertEqual(closest({"A": 0.0, "B": 0.5, "C": 0.96})[1:], ("B", "C"))
        self.assertEqual(closest({"A": 0.0, "B": 0.46, "C": 0.96})[1:], ("A", "B"))
        self.assertEqual(closest({"C": 0.96, "B": 0.46, "A": 0.0})[1:], ("A", "B"))

    def test_closest_needs_two(self):
        with self.assertRaises(ValueError):
            closest({"A": 0.0})


# ================================================================ driver columns

# Gaps between neighbours of a driver, left to right, with their least values
def gaps(columns, data):
    pad_offset, pad_width = data["pad"]
    band, tap_x, pfet_x = data["band"]
    _, m1_space, li_space = data["rule"]
    via_size, via_ext = data["via"]
    pad = pad_offset + pad_width
    landing = via_size / 2 + via_ext
    return [
        ("VDD tap li to the pfet's gate join", pfet_x - JOIN_REACH - (tap_x + band), li_space),
        ("pfet row to nfet row", columns["nfet_x"] - columns["pfet_right"], pad + li_space + JOIN_REACH),
        ("pfet pads to the nfet's gate join", columns["nfet_x"] - JOIN_REACH - (columns["pfet_right"] + pad),
         li_space),
        ("n-well to nfet diffusion", columns["nfet_x"] - (columns["pfet_right"] + WELL_OVERLAP), DIFF_NWELL),
        ("nfet pads to the VSS tap", columns["tie_x"] - (columns["nfet_x"] + data["nfet_right"][0] + pad),
         li_space),
        ("VSS tap to the output via", columns["landing_x"] - landing - (columns["tie_x"] + band), m1_space),
        ("output via to the inner edge", columns["width"] - (columns["landing_x"] + landing), 0.0),
    ]


class Columns(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data = read_dictionary()

    def short(self, columns):
        return [name for name, gap, least in gaps(columns, self.data) if gap < least - 1e-9]

    def margin(self, name):
        return {entry: gap - least for entry, gap, least in gaps(self.data["columns"], self.data)}[name]

    def test_gaps(self):
        for name, gap, least in gaps(self.data["columns"], self.data):
            with self.subTest(gap=name):
                self.assertGreaterEqual(gap, least - 1e-9, f"{gap:.3f} um")

    def test_via_at_inner_edge(self):
        self.assertAlmostEqual(self.margin("output via to the inner edge"), 0.0)

    def test_nfet_closer_by_a_step(self):
        columns = dict(self.data["columns"])
        columns["nfet_x"] -= self.margin("pfet row to nfet row") + 0.005
        self.assertIn("pfet row to nfet row", self.short(columns))

    def test_tap_closer_by_a_step(self):
        columns = dict(self.data["columns"])
        step = self.margin("nfet pads to the VSS tap") + 0.005
        for key in ("tie_x", "landing_x", "width"):
            columns[key] -= step
        self.assertEqual(self.short(columns), ["nfet pads to the VSS tap"])

    def test_via_closer_by_a_step(self):
        columns = dict(self.data["columns"])
        columns["landing_x"] -= self.margin("VSS tap to the output via") + 0.005
        self.assertEqual(self.short(columns), ["VSS tap to the output via"])


if __name__ == "__main__":
    unittest.main()
