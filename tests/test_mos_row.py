#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mos_row.py  finger nets and netlist of the MOS row generator
# ------------------------------------------------------------------
import unittest

from support import tcl

PAIR = """
    device nfet_01v8 w 2.0 l 0.5 pattern dABBAd
    devices {A {d DA g GA s S} B {d DB g GB s S}}
    dummy VSS bulk VSS ports {DA DB GA GB S VSS}
"""


def diffusions(params):
    result = tcl(f"""
        set fingers [mos_row::fingers {{{params}}}]
        set nets [list [dict get [lindex $fingers 0] left]]
        foreach finger $fingers {{ lappend nets [dict get $finger right] }}
        puts $nets
    """)
    return result


class FingerNets(unittest.TestCase):

    def test_abba_shares_source(self):
        result = diffusions(PAIR)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["DA", "DA", "S", "DB", "S", "DA", "DA"])

    def test_dummy_between_devices_is_shorted(self):
        result = diffusions("pattern AdB devices {A {d X g G s S} B {d Y g G s S}} dummy VSS")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["X", "S", "S", "Y"])

    def test_no_shared_net_needs_break(self):
        result = diffusions("pattern AB devices {A {d X g G s Y} B {d Z g G s W}} dummy VSS")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("needs a diffusion break before finger 1", result.stderr)

    def test_unknown_letter(self):
        result = diffusions("pattern dACd devices {A {d X g G s Y}} dummy VSS")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("pattern letter C names no device", result.stderr)

    def test_only_dummies(self):
        result = diffusions("pattern dd devices {A {d X g G s Y}} dummy VSS")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("holds no device", result.stderr)


class Limits(unittest.TestCase):

    def geometry(self, width, length):
        return tcl(f"mos_row::geometry {{{PAIR} w {width} l {length}}}")

    def test_shortest_gate(self):
        self.assertEqual(self.geometry(2.0, 0.36).returncode, 0)

    def test_gate_just_short_for_neighbours(self):
        result = self.geometry(2.0, 0.355)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("below the 0.360 um that neighbouring fingers on one gate net need",
                      result.stderr)

    # Without neighbours on one gate net only the gate pads bind.
    def alternating(self, length):
        row = "device nfet_01v8 w 2.0 l %s pattern dABABd devices {A {d X g GA s Y} " \
              "B {d Y g GB s X}} dummy VSS bulk VSS" % length
        return tcl(f"mos_row::geometry {{{row}}}")

    def test_shortest_gate_alternating(self):
        self.assertEqual(self.alternating(0.2).returncode, 0)

    def test_gate_just_short(self):
        result = self.alternating(0.195)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("below the 0.200 um that the gate pads allow", result.stderr)

    def test_narrowest_finger(self):
        self.assertEqual(self.geometry(0.29, 0.5).returncode, 0)

    def test_finger_just_narrow(self):
        result = self.geometry(0.285, 0.5)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("below the 0.290 um that a contact column needs", result.stderr)


class Netlist(unittest.TestCase):

    def test_pair_netlist(self):
        result = tcl(f"puts [mos_row::netlist prim_pair_n {{{PAIR}}}]")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn(".subckt prim_pair_n DA DB GA GB S VSS", lines)
        devices = [line.split() for line in lines if line.startswith("X")]
        self.assertEqual(len(devices), 6)
        for name, drain, gate, source, bulk, model, width, length in devices:
            self.assertEqual(model, "sky130_fd_pr__nfet_01v8")
            self.assertEqual((width, length, bulk), ("w=2.000", "l=0.500", "VSS"))
        count = {letter: sum(1 for row in devices if row[0][1] == letter) for letter in "ABD"}
        self.assertEqual(count, {"A": 2, "B": 2, "D": 2})
        for row in devices:
            if row[0][1] == "D":
                self.assertEqual((row[1], row[2], row[3]), ("DA", "VSS", "DA"))

    def test_unknown_device_type(self):
        result = tcl(f"puts [mos_row::netlist x {{{PAIR} device nokit_fet}}]")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no device type nokit_fet", result.stderr)

    def test_descriptor_groups(self):
        result = tcl(f"""
            foreach group [mos_row::groups {{{PAIR}}}] {{
                puts "[dict get $group name] [dict get $group units] [dict get $group matched]"
            }}
        """)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["A 2 1", "B 2 1", "dummy0 2 0"])


if __name__ == "__main__":
    unittest.main()


class Orders(unittest.TestCase):

    def geometry(self, extra):
        script = f"""
            set geometry [mos_row::geometry {{{PAIR} {extra}}}]
            puts [dict get $geometry tracks]
            puts [dict get $geometry spare]
            set flat {{}}
            dict for {{net bus}} [dict get $geometry buses] {{ lappend flat $net {{*}}$bus }}
            puts $flat
        """
        return tcl(script)

    def test_first_use_by_default(self):
        result = self.geometry("")
        self.assertEqual(result.returncode, 0, result.stderr)
        tracks = result.stdout.splitlines()[0].split()
        self.assertEqual(tracks[0::2], ["DA", "S", "DB"])

    def test_given_tracks_from_the_bottom(self):
        result = self.geometry("tracks {DB S DA}")
        self.assertEqual(result.returncode, 0, result.stderr)
        tracks = result.stdout.splitlines()[0].split()
        self.assertEqual(tracks[0::2], ["DB", "S", "DA"])
        heights = [float(y) for y in tracks[1::2]]
        self.assertEqual(heights, sorted(heights))

    def test_empty_track_slot_is_spare(self):
        result = self.geometry("tracks {DA _ S DB}")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        tracks = lines[0].split()
        spare = [float(y) for y in lines[1].split()]
        heights = dict(zip(tracks[0::2], map(float, tracks[1::2])))
        self.assertEqual(len(spare), 1)
        self.assertLess(heights["DA"], spare[0])
        self.assertLess(spare[0], heights["S"])

    def test_missing_track_fails(self):
        result = self.geometry("tracks {DA S}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("tracks DA S must name each of", result.stderr)

    def test_repeated_track_fails(self):
        result = self.geometry("tracks {DA S DB DA}")
        self.assertNotEqual(result.returncode, 0)

    def test_given_buses_alternate_from_the_top(self):
        result = self.geometry("buses {GB GA VSS}")
        self.assertEqual(result.returncode, 0, result.stderr)
        buses = result.stdout.splitlines()[2].split()
        sides = dict(zip(buses[0::3], buses[1::3]))
        self.assertEqual(sides, {"GB": "top", "GA": "bottom", "VSS": "top"})

    def test_empty_bus_level_moves_the_next_out(self):
        plain = self.geometry("buses {GA GB VSS}")
        spaced = self.geometry("buses {GA GB _ _ VSS}")
        self.assertEqual(spaced.returncode, 0, spaced.stderr)

        def levels(result):
            fields = result.stdout.splitlines()[2].split()
            return {net: float(y) for net, y in zip(fields[0::3], fields[2::3])}
        self.assertEqual(levels(plain)["GB"], levels(spaced)["GB"])
        self.assertAlmostEqual(levels(spaced)["VSS"] - levels(plain)["VSS"], 0.40)

    def test_missing_bus_fails(self):
        result = self.geometry("buses {GA GB}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("buses GA GB must name each of", result.stderr)


class Mirror(unittest.TestCase):

    def geometry(self, params, *keys):
        script = f"set geometry [mos_row::geometry {{{params}}}]\n"
        script += "".join(f"puts [dict get $geometry {key}]\n" for key in keys)
        return tcl(script)

    def test_pair_draws_its_left_half(self):
        result = self.geometry(PAIR + " mirror {}", "halved", "tracks", "right", "centre")
        self.assertEqual(result.returncode, 0, result.stderr)
        halved, tracks, right, centre = result.stdout.splitlines()
        self.assertEqual(halved, "1")
        self.assertEqual(tracks.split()[0::2], ["DA", "S", "DB"])
        self.assertAlmostEqual(float(centre), float(right) / 2)

    def test_swapped_nets_follow_the_map(self):
        row = ("device nfet_01v8 w 1.0 l 0.5 pattern dABd dummy VSS bulk VSS "
               "devices {A {d X g GA s S} B {d Y g GB s S}}")
        result = self.geometry(row + " mirror {X Y GA GB}", "tracks", "buses")
        self.assertEqual(result.returncode, 0, result.stderr)
        tracks, buses = result.stdout.splitlines()
        self.assertEqual(tracks.split()[0::2], ["X", "S"])
        self.assertEqual(tcl(f"puts [dict keys {{{buses}}}]").stdout.split(), ["GA", "VSS"])

    def test_missing_pair_fails(self):
        row = ("device nfet_01v8 w 1.0 l 0.5 pattern dABd dummy VSS bulk VSS "
               "devices {A {d X g GA s S} B {d Y g GB s S}}")
        result = self.geometry(row + " mirror {X Y}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("finger 1 is not the mirror image of finger 2", result.stderr)

    def test_asymmetric_pattern_fails(self):
        result = self.geometry(PAIR.replace("dABBAd", "dAABBd") + " mirror {}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("is not the mirror image", result.stderr)

    def test_odd_finger_count_fails(self):
        result = self.geometry(PAIR.replace("dABBAd", "dAd") + " mirror {}")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("needs an even number of fingers, not 3", result.stderr)

    def test_local_net_has_no_track(self):
        row = ("device nfet_01v8 w 1.0 l 0.5 pattern PQQP dummy VSS bulk VSS "
               "devices {P {d O g G s M} Q {d M g H s VSS}} mirror {} local {M}")
        result = self.geometry(row, "tracks")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split()[0::2], ["O", "VSS"])


# On the track lattice every bus centre lies a whole number of track
# pitches beyond the outer track, and the first bus moves out one pitch
# when the diffusion's own clearance would put it below that point.
class Lattice(unittest.TestCase):

    def levels(self, width):
        row = (f"device nfet_01v8 w {width} l 0.5 pattern dABBAd dummy VSS bulk VSS "
               "devices {A {d DA g GA s S} B {d DB g GB s S}} track_pitch 0.42 lattice 1")
        result = tcl(f"""
            set geometry [mos_row::geometry {{{row}}}]
            set tracks {{}}
            foreach {{net y}} [dict get $geometry tracks] {{ lappend tracks $y }}
            puts $tracks
            dict for {{net bus}} [dict get $geometry buses] {{ puts "$net [lindex $bus 0] [lindex $bus 1]" }}
        """)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        tracks = [float(y) for y in lines[0].split()]
        buses = {}
        for line in lines[1:]:
            net, side, y0 = line.split()
            buses[net] = (side, float(y0) + 0.085)
        return tracks, buses

    def assert_on_lattice(self, width):
        tracks, buses = self.levels(width)
        for side, centre in buses.values():
            edge = max(tracks) if side == "top" else min(tracks)
            steps = (centre - edge) / 0.42
            self.assertAlmostEqual(steps, round(steps), places=6)
            self.assertGreaterEqual(abs(round(steps)), 1)
        return tracks, buses

    def test_buses_continue_the_tracks(self):
        self.assert_on_lattice(2.0)

    # w = 1.13 puts the top track's next lattice point exactly at the
    # poly contact's clearance from the diffusion, and w = 1.14 past it.
    def test_first_bus_moves_out_past_the_clearance(self):
        _, at = self.assert_on_lattice(1.13)
        _, past = self.assert_on_lattice(1.14)
        tracks_at, _ = self.levels(1.13)
        tracks_past, _ = self.levels(1.14)
        self.assertAlmostEqual(at["GA"][1] - max(tracks_at), 0.42)
        self.assertAlmostEqual(past["GA"][1] - max(tracks_past), 0.84)


class SharedCells(unittest.TestCase):

    def test_digest_is_fnv1a(self):
        result = tcl("puts [heida::digest a]; puts [heida::digest {}]")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.split(), ["e40c292c", "811c9dc5"])

    def test_same_key_draws_once(self):
        result = tcl("puts [heida::shared_cell f {a 1}]; puts [heida::shared_cell f {a 1}]")
        self.assertEqual(result.returncode, 0, result.stderr)
        first, second = result.stdout.splitlines()
        self.assertEqual(first.split()[1], "1")
        self.assertEqual(second.split()[1], "0")
        self.assertEqual(first.split()[0], second.split()[0])

    def test_name_met_under_another_key_fails(self):
        result = tcl("""
            set name [lindex [heida::shared_cell f {a 1}] 0]
            dict set heida::shared $name {a 2}
            heida::shared_cell f {a 1}
        """)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("stands for both a 2 and a 1", result.stderr)
