#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mim_placement.py  MiM array placement, columns and errors
# ------------------------------------------------------------------
import collections
import unittest

from support import tcl

ARRAYS = {
    "prim_mim_cc":   "dict get $heida::params mim_array prim_mim_cc",
    "prim_mim_full": "dict get $heida::params mim_array prim_mim_full",
    "heida_cdac":    "dict get $heida::params heida_cdac heida_cdac array",
}

DUMP = """
    set params [{expression}]
    set placed [mim_array::place $params]
    puts "size [dict get $placed cols] [dict get $placed rows] [dict get $placed spare] \
        [dict get [mim_array::geometry $params] slots]"
    foreach group [dict get $params groups] {{
        puts "group [dict get $group name] [dict get $group units] [dict get $group top] \
            [heida::field $group size unit] [heida::field $group matched 1]"
    }}
    dict for {{position name}} [mim_array::grid $placed] {{
        puts "grid $position [expr {{$name eq {{}} ? {{-}} : $name}}]"
    }}
    dict for {{position name}} [dict get $placed core] {{
        puts "core $position [expr {{$name eq {{}} ? {{-}} : $name}}]"
    }}
    dict for {{column pattern}} [mim_array::patterns $placed] {{
        puts "pattern $column [dict get $pattern slots] | [dict get $pattern nets]"
    }}
"""

Group = collections.namedtuple("Group", "name units top size matched")

# A small single-plate array that every error case edits
BASE = {"unit": "{3.0 3.0}", "half": "{3.0 1.425}", "spacing": "1.48", "core": "{4 4}",
        "dummy": "VSS", "groups": "{{name C8 units 8 top TOP} {name C2 units 2 top TOP}}"}


def run_tcl(script):
    result = tcl(script)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return result.stdout


class Placement:
    def __init__(self, expression):
        self.groups = {}
        self.grid = {}
        self.core = {}
        self.patterns = {}
        for line in run_tcl(DUMP.format(expression=expression)).splitlines():
            kind, *fields = line.split()
            if kind == "size":
                self.cols, self.rows, self.spare, self.slots = map(int, fields)
            elif kind == "group":
                name, units, top, size, matched = fields
                self.groups[name] = Group(name, int(units), top, size, matched == "1")
            elif kind in ("grid", "core"):
                first, second, name = fields
                getattr(self, kind)[(int(first), int(second))] = "" if name == "-" else name
            elif kind == "pattern":
                bar = fields.index("|")
                self.patterns[int(fields[0])] = (fields[1:bar], fields[bar + 1:])
        self.last_j = self.rows + 2 * self.spare + 1

    def positions(self, table, name):
        return {position for position, entry in table.items() if entry == name}

    def image(self, position):
        column, row = position
        return (self.cols - 1 - column, self.rows - 1 - row)

    def is_half(self, name):
        return name in self.groups and self.groups[name].size == "half"

    def tops(self):
        return list(dict.fromkeys(group.top for group in self.groups.values()))

    def column_side(self, column):
        names = {self.core[(column, row)] for row in range(self.rows)} - {""}
        return {self.groups[name].top for name in names}


def singles(count):
    return " ".join(f"{{name S{index} units 1 top TOP}}" for index in range(count))


SINGLES_4 = singles(4)


def place_params(**changes):
    params = {**BASE, **changes}
    return "dict create " + " ".join(f"{key} {value}" for key, value in params.items())


def place_result(**changes):
    return tcl(f"puts [mim_array::place [{place_params(**changes)}]]")


def arrange(tokens, free, rows):
    output = run_tcl(f"puts [mim_array::arrange {{{tokens}}} {{{free}}} {rows}]").split()
    return {int(row): name for row, name in zip(output[0::2], output[1::2])}


# ================================================================ reference arrays

class ReferenceArrays(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.placements = {cell: Placement(expression) for cell, expression in ARRAYS.items()}

    def for_each(self, check):
        for cell, placement in self.placements.items():
            with self.subTest(array=cell):
                check(placement)

    def check_unit_counts(self, placement):
        for group in placement.groups.values():
            self.assertEqual(len(placement.positions(placement.grid, group.name)), group.units, group.name)
        named = [name for name in placement.grid.values() if name]
        self.assertEqual(len(named), sum(group.units for group in placement.groups.values()))

    def check_ring_holds_dummies(self, placement):
        for (i, j), name in placement.grid.items():
            if i in (0, placement.cols + 1) or j in (0, placement.last_j):
                self.assertEqual(name, "", f"{name} on the ring at ({i}, {j})")

    def check_grid_covers_ring_and_core(self, placement):
        expected = {(i, j) for i in range(placement.cols + 2) for j in range(placement.last_j + 1)}
        self.assertEqual(set(placement.grid), expected)

    def check_matched_groups_point_symmetric(self, placement):
        for group in placement.groups.values():
            if not group.matched or group.units == 1:
                continue
            places = placement.positions(placement.core, group.name)
            self.assertEqual(len(places), group.units, group.name)
            for position in places:
                self.assertIn(placement.image(position), places, f"{group.name} at {position}")

    def check_singles_point_symmetric_per_side(self, placement):
        for top in placement.tops():
            singles = [group.name for group in placement.groups.values()
                       if group.top == top and group.matched and group.units == 1]
            places = set().union(*(placement.positions(placement.core, name) for name in singles))
            self.assertEqual(len(places), len(singles), top)
            self.assertEqual({placement.image(position) for position in places}, places, top)

    # The closed ring: every active unit sees a full-size unit or dummy on each side.
    def check_active_units_have_full_neighbours(self, placement):
        for (i, j), name in placement.grid.items():
            if not name:
                continue
            for neighbour in ((i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)):
                self.assertIn(neighbour, placement.grid, f"{name} at ({i}, {j})")
                self.assertFalse(placement.is_half(placement.grid[neighbour]),
                                 f"{name} at ({i}, {j}) next to a half unit")

    def check_half_units_in_spare_rows(self, placement):
        spare_rows = set(range(1, placement.spare + 1)) | \
            set(range(placement.rows + placement.spare + 1, placement.rows + 2 * placement.spare + 1))
        for group in placement.groups.values():
            if placement.is_half(group.name):
                for i, j in placement.positions(placement.grid, group.name):
                    self.assertIn(j, spare_rows, group.name)
                    self.assertTrue(0 < i < placement.cols + 1, group.name)

    def check_column_slots_within_geometry(self, placement):
        for column, (slots, nets) in placement.patterns.items():
            self.assertLessEqual(len(nets), placement.slots, f"column {column}: {nets}")

    def check_image_columns_share_pattern(self, placement):
        for column, (slots, _) in placement.patterns.items():
            self.assertEqual(slots, placement.patterns[placement.cols - 1 - column][0], f"column {column}")

    def check_columns_hold_one_side(self, placement):
        for column in range(placement.cols):
            self.assertLessEqual(len(placement.column_side(column)), 1, f"column {column}")

    # The largest halves of a side are dealt in turns, so both share its outermost pair.
    def check_largest_halves_share_outer_pair(self, placement):
        for top in placement.tops():
            groups = [group for group in placement.groups.values() if group.top == top and group.matched]
            largest = max(group.units for group in groups)
            names = {group.name for group in groups if group.units == largest}
            outer = min(column for column in range(placement.cols)
                        if placement.column_side(column) == {top})
            found = {placement.core[(column, row)] for column in (outer, placement.cols - 1 - outer)
                     for row in range(placement.rows)}
            self.assertEqual(found & names, names, f"side {top}, outer column {outer}")

    def test_half_units_present(self):
        for cell in ("prim_mim_full", "heida_cdac"):
            placement = self.placements[cell]
            halves = [name for name in placement.grid.values() if placement.is_half(name)]
            self.assertEqual(sorted(halves), ["NH", "PH"], cell)

    def test_cdac_halves_of_64_named(self):
        placement = self.placements["heida_cdac"]
        self.assertEqual({placement.core[(0, row)] for row in range(placement.rows)}, {"P64A", "P64B"})
        self.assertEqual({placement.core[(1, row)] for row in range(placement.rows)}, {"N64A", "N64B"})


# one test per check, run on every reference array
for name in [name for name in vars(ReferenceArrays) if name.startswith("check_")]:
    setattr(ReferenceArrays, name.replace("check_", "test_", 1),
            lambda self, name=name: self.for_each(getattr(self, name)))


# ================================================================ arrange

class Arrange(unittest.TestCase):
    def test_couples_of_one_group_mirrored(self):
        rows = arrange("A A B B", "0 1 2 3", 4)
        self.assertEqual(sorted(rows), [0, 1, 2, 3])
        for name in ("A", "B"):
            first, second = sorted(row for row, entry in rows.items() if entry == name)
            self.assertEqual(first + second, 3, rows)

    def test_two_odd_groups_one_couple(self):
        rows = arrange("A B", "0 1 2 3", 4)
        self.assertEqual(len(rows), 2, rows)
        row_a = next(row for row, name in rows.items() if name == "A")
        row_b = next(row for row, name in rows.items() if name == "B")
        self.assertEqual(row_a + row_b, 3, rows)

    def test_odd_remainder_couples_with_other_group(self):
        rows = arrange("A A A B", "0 1 2 3", 4)
        row_b = next(row for row, name in rows.items() if name == "B")
        self.assertEqual(rows[3 - row_b], "A", rows)
        self.assertEqual(sorted(rows.values()), ["A", "A", "A", "B"])

    def test_tokens_fill_every_row(self):
        self.assertEqual(sorted(arrange("A A", "0 1", 2).values()), ["A", "A"])

    def test_no_row_left(self):
        result = tcl("mim_array::arrange {A A A} {0 1} 2")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("no row left for A", result.stderr)

    def test_no_free_rows(self):
        result = tcl("mim_array::arrange {A} {} 4")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("no row left", result.stderr)


# ================================================================ place errors

class PlaceErrors(unittest.TestCase):
    def assert_passes(self, **changes):
        result = place_result(**changes)
        self.assertEqual(result.returncode, 0, result.stderr)

    def assert_error(self, message, **changes):
        result = place_result(**changes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn(message, result.stderr)

    def test_base_places(self):
        self.assert_passes()

    def test_odd_columns(self):
        self.assert_error("must be even in both directions", core="{3 4}")

    def test_odd_rows(self):
        self.assert_error("must be even in both directions", core="{4 3}")

    def test_two_tops_eight_columns(self):
        self.assert_passes(core="{8 4}", groups="{{name A units 2 top T1} {name B units 2 top T2}}")

    def test_two_tops_six_columns(self):
        self.assert_error("two top plates need a multiple of 4 columns", core="{6 4}",
                          groups="{{name A units 2 top T1} {name B units 2 top T2}}")

    def test_unmatched_two_spare_rows(self):
        self.assert_passes(spare=2, groups="{{name C8 units 8 top TOP} {name H units 1 top TOP size half matched 0}}")

    def test_unmatched_one_spare_row(self):
        self.assert_error("unmatched groups need two spare rows", spare=1,
                          groups="{{name C8 units 8 top TOP} {name H units 1 top TOP size half matched 0}}")

    def test_unmatched_no_spare_key(self):
        self.assert_error("unmatched groups need two spare rows",
                          groups="{{name C8 units 8 top TOP} {name H units 1 top TOP size half matched 0}}")

    def test_unmatched_two_units(self):
        self.assert_error("unmatched group H must be one unit", spare=2,
                          groups="{{name C8 units 8 top TOP} {name H units 2 top TOP size half matched 0}}")

    def test_matched_odd_count(self):
        self.assert_error("matched group C3 needs an even unit count",
                          groups="{{name C8 units 8 top TOP} {name C3 units 3 top TOP}}")

    def test_matched_singles_pass(self):
        self.assert_passes(groups="{{name C8 units 8 top TOP} {name C1A units 1 top TOP} {name C1B units 1 top TOP}}")

    def test_core_full(self):
        self.assert_passes(groups="{{name C16 units 16 top TOP}}")

    def test_core_overfull(self):
        self.assert_error("too few core positions", groups="{{name C18 units 18 top TOP}}")

    def test_core_overfull_by_two_groups(self):
        self.assert_error("too few core positions",
                          groups="{{name C8 units 8 top TOP} {name C10 units 10 top TOP}}")

    def test_core_full_with_singles(self):
        self.assert_passes(groups="{{name C12 units 12 top TOP} " + SINGLES_4 + "}")

    def test_core_overfull_with_singles(self):
        self.assert_error("too few core positions", groups="{{name C14 units 14 top TOP} " + SINGLES_4 + "}")

    def test_core_full_of_singles(self):
        self.assert_passes(groups="{" + singles(8) + "}")

    def test_core_overfull_of_singles(self):
        self.assert_error("too few core positions", groups="{" + singles(10) + "}")

    def test_odd_number_of_singles(self):
        self.assert_error("side TOP needs an even number of single-unit groups", groups="{" + singles(3) + "}")


# ================================================================ progressions

class Progressions(unittest.TestCase):
    def test_two_runs(self):
        self.assertEqual(run_tcl("puts [mim_array::progressions {0 3 6 7 9}]").split(),
                         ["0", "3", "3", "7", "2", "2"])

    def test_empty(self):
        self.assertEqual(run_tcl("puts [mim_array::progressions {}]").strip(), "")

    def test_single_value(self):
        self.assertEqual(run_tcl("puts [mim_array::progressions {5}]").split(), ["5", "0", "1"])


if __name__ == "__main__":
    unittest.main()
