#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mim_dummies.py  MiM arrays with dummies inside the core
# ------------------------------------------------------------------
import collections
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from support import ROOT, copy_project, tcl

# ================================================================ capture
# The drawing procedures run in tclsh with Magic's commands replaced by
# stubs that print every rectangle and placement, in 5 nm steps.

CAPTURE = """
namespace eval magic {{}}
namespace eval capture {{ variable cell "" }}
proc magic::load {{name args}} {{ set ::capture::cell $name }}
proc heida::new_cell {{name}} {{
    set ::capture::cell $name
    puts "new $name"
}}
proc heida::rect {{layer x0 y0 x1 y1}} {{
    puts "rect $::capture::cell $layer [heida::internal $x0] [heida::internal $y0] \
        [heida::internal $x1] [heida::internal $y1]"
}}
proc heida::place {{cell instance x y {{orient ""}}}} {{
    if {{$orient ne ""}} {{ error "capture: no orientation $orient" }}
    puts "inst $::capture::cell $cell [heida::internal $x] [heida::internal $y] 1 1 0 0 0"
}}
proc heida::place_array {{cell instance x y columns rows pitch_x pitch_y}} {{
    puts "inst $::capture::cell $cell [heida::internal $x] [heida::internal $y] $columns $rows \
        [heida::internal $pitch_x] [heida::internal $pitch_y] 0"
}}
proc heida::place_column_flipped {{cell instance x y rows pitch_y}} {{
    puts "inst $::capture::cell $cell [heida::internal $x] [heida::internal $y] 1 $rows \
        0 [heida::internal $pitch_y] 1"
}}
proc heida::pin {{name layer x0 y0 x1 y1 index {{use signal}}}} {{
    heida::rect $layer $x0 $y0 $x1 $y1
}}
proc heida::port_label {{args}} {{}}
set params [{expression}]
mim_array::draw {cell} $params
"""

GRID = 0.005                       # um per step
MET4 = {"m4", "via3", "via4", "mimcc"}
LARGE_HALF = round(1.5 / GRID)     # m4_huge is met4 shrunk and grown by 1.5 um
HALO = round(0.4 / GRID)           # met4.5a
SPACING = round(0.4 / GRID)

Cell = collections.namedtuple("Cell", "rects instances")


def parse(text):
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        kind, *fields = line.split()
        try:
            if kind == "new":
                cells[fields[0]] = Cell([], [])
            elif kind == "rect":
                cell, layer, *box = fields
                if len(box) != 4:
                    raise ValueError("wrong field count")
                cells[cell].rects.append((layer, *map(int, box)))
            elif kind == "inst":
                parent, child, *values = fields
                if len(values) != 7:
                    raise ValueError("wrong field count")
                cells[parent].instances.append((child, *map(int, values)))
            else:
                raise ValueError(f"unknown record {kind}")
        except (KeyError, ValueError, IndexError) as error:
            raise ValueError(f"capture line {number}: {line!r}: {error}") from None
    return cells


def capture(expression, cell="scratch_mim"):
    result = tcl(CAPTURE.format(expression=expression, cell=cell))
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    return parse(result.stdout), cell


def bounds(cells, name):
    cell = cells[name]
    boxes = [box for _, *box in cell.rects]
    for child, x, y, columns, rows, pitch_x, pitch_y, flipped in cell.instances:
        x0, y0, x1, y1 = bounds(cells, child)
        boxes.append((x + x0, y + y0, x + x1 + (columns - 1) * pitch_x, y + y1 + (rows - 1) * pitch_y))
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


# Magic flips a cell in place, within the box it takes unflipped.
def flatten(cells, name, layers, sign=1, offset_x=0, offset_y=0):
    cell = cells[name]
    for layer, x0, y0, x1, y1 in cell.rects:
        if layer in layers:
            xa, xb = sorted((sign * x0 + offset_x, sign * x1 + offset_x))
            yield (xa, y0 + offset_y, xb, y1 + offset_y)
    for child, x, y, columns, rows, pitch_x, pitch_y, flipped in cell.instances:
        shift = 0
        if flipped:
            left, _, right, _ = bounds(cells, child)
            shift = left + right
        for column in range(columns):
            for row in range(rows):
                local_x = x + column * pitch_x + shift
                local_y = y + row * pitch_y
                yield from flatten(cells, child, layers, sign * (-1 if flipped else 1),
                                   offset_x + sign * local_x, offset_y + local_y)


def placements(cells, name, wanted, offset_x=0, offset_y=0):
    for child, x, y, columns, rows, pitch_x, pitch_y, flipped in cells[name].instances:
        for column in range(columns):
            for row in range(rows):
                at_x = offset_x + x + column * pitch_x
                at_y = offset_y + y + row * pitch_y
                if child in wanted:
                    yield child, at_x, at_y
                yield from placements(cells, child, wanted, at_x, at_y)


# ================================================================ regions
# Unions of rectangles on the grid of their own edges

class Raster:
    def __init__(self, *groups):
        self.xs = sorted({x for group in groups for r in group for x in (r[0], r[2])})
        self.ys = sorted({y for group in groups for r in group for y in (r[1], r[3])})
        self.column = {x: k for k, x in enumerate(self.xs)}
        self.row = {y: k for k, y in enumerate(self.ys)}

    def fill(self, rects):
        width, height = len(self.xs), len(self.ys)
        counts = [[0] * width for _ in range(height)]
        for x0, y0, x1, y1 in rects:
            if x0 >= x1 or y0 >= y1:
                continue
            a, b = self.column[x0], self.column[x1]
            c, d = self.row[y0], self.row[y1]
            counts[c][a] += 1
            counts[c][b] -= 1
            counts[d][a] -= 1
            counts[d][b] += 1
        for j in range(height):
            for i in range(1, width):
                counts[j][i] += counts[j][i - 1]
        for j in range(1, height):
            for i in range(width):
                counts[j][i] += counts[j - 1][i]
        return [[value > 0 for value in line[:-1]] for line in counts[:-1]]

    def rects(self, mask):
        result = []
        for j, line in enumerate(mask):
            start = None
            for i, value in enumerate(line + [False]):
                if value and start is None:
                    start = i
                elif not value and start is not None:
                    result.append((self.xs[start], self.ys[j], self.xs[i], self.ys[j + 1]))
                    start = None
        return result


def grow(rects, distance):
    return [(x0 - distance, y0 - distance, x1 + distance, y1 + distance) for x0, y0, x1, y1 in rects]


def subtract(first, second):
    raster = Raster(first, second)
    keep, cut = raster.fill(first), raster.fill(second)
    return raster.rects([[a and not b for a, b in zip(p, q)] for p, q in zip(keep, cut)])


def intersect(first, second):
    raster = Raster(first, second)
    keep, other = raster.fill(first), raster.fill(second)
    return raster.rects([[a and b for a, b in zip(p, q)] for p, q in zip(keep, other)])


def components(rects):
    raster = Raster(rects)
    mask = raster.fill(rects)
    label = [[-1] * len(line) for line in mask]
    found = []
    for j, line in enumerate(mask):
        for i, value in enumerate(line):
            if not value or label[j][i] >= 0:
                continue
            label[j][i] = len(found)
            cells, stack = [], [(i, j)]
            while stack:
                a, b = stack.pop()
                cells.append((a, b))
                for p, q in ((a - 1, b), (a + 1, b), (a, b - 1), (a, b + 1)):
                    if 0 <= q < len(mask) and 0 <= p < len(mask[q]) and mask[q][p] and label[q][p] < 0:
                        label[q][p] = len(found)
                        stack.append((p, q))
            found.append([(raster.xs[a], raster.ys[b], raster.xs[a + 1], raster.ys[b + 1])
                          for a, b in cells])
    return found


# Magic's met4.5a: large metal4 is met4 shrunk and grown by 1.5 um, its
# halo is the met4 within 0.4 um of it, and two halo pieces closer than
# 0.4 um fail, pieces that touch only at a corner too.
def large_halo(met4):
    x0 = min(r[0] for r in met4) - 4 * LARGE_HALF
    y0 = min(r[1] for r in met4) - 4 * LARGE_HALF
    x1 = max(r[2] for r in met4) + 4 * LARGE_HALF
    y1 = max(r[3] for r in met4) + 4 * LARGE_HALF
    outside = subtract([(x0, y0, x1, y1)], met4)
    shrunk = subtract(met4, grow(outside, LARGE_HALF))
    if not shrunk:
        return []
    large = grow(shrunk, LARGE_HALF)
    return subtract(intersect(grow(large, HALO), met4), large)


# Signoff runs Magic's DRC with euclidean spacing.
def closest(first, second):
    for a in first:
        for b in second:
            gap_x = max(0, a[0] - b[2], b[0] - a[2])
            gap_y = max(0, a[1] - b[3], b[1] - a[3])
            if gap_x * gap_x + gap_y * gap_y < SPACING * SPACING:
                return a, b
    return None


# One pair of rectangles for every two halo pieces that are too close
def halo_conflicts(met4):
    pieces = components(large_halo(met4))
    conflicts = []
    for first in range(len(pieces)):
        for second in range(first + 1, len(pieces)):
            pair = closest(pieces[first], pieces[second])
            if pair:
                conflicts.append(pair)
    return conflicts


def overlaps(rects, box):
    return any(min(r[2], box[2]) > max(r[0], box[0]) and min(r[3], box[3]) > max(r[1], box[1])
               for r in rects)


def um(box):
    return "(" + ", ".join(f"{value * GRID:.3f}" for value in box) + ")"


# ================================================================ arrays
# SPARE is prim_mim_cc with its 4-unit group left out, so that four core
# positions hold dummies, and the unit at core (0, 1) has units beside
# and below it and a dummy on its lower right. EMPTY has two top plates,
# columns of each side that no group takes and a half unit under one.
# HALVED is prim_mim_full with the weight-64 halves drawn with 16 units,
# as the faults msb_halved_lvs and msb_halved_dnl draw heida_cdac.

CC = "dict get $heida::params mim_array prim_mim_cc"
SPARE = ("dict create unit {3.0 3.0} spacing 1.48 core {4 4} dummy VSS groups "
         "{{name C8 units 8 top TOP} {name C2 units 2 top TOP} "
         "{name C1A units 1 top TOP} {name C1B units 1 top TOP}}")
EMPTY = ("dict create unit {3.0 3.0} half {3.0 1.425} spacing 1.48 core {8 4} spare 2 "
         "dummy VSS groups {{name A4 units 4 top TP} {name A2 units 2 top TP} "
         "{name B1A units 1 top TN} {name B1B units 1 top TN} "
         "{name H units 1 top TP size half matched 0}}")
FULL = "dict get $heida::params mim_array prim_mim_full"
HALVED = ("dict replace [dict get $heida::params mim_array prim_mim_full] groups [string map "
          "{{units 32} {units 16}} [dict get $heida::params mim_array prim_mim_full groups]]")
ARRAYS = {"cc": CC, "full": FULL, "spare": SPARE, "empty": EMPTY, "halved": HALVED}


def placed_core(expression):
    script = (f"set placed [mim_array::place [{expression}]]\n"
              "dict for {position name} [dict get $placed core] {\n"
              "    puts \"$position [expr {$name eq {} ? {-} : $name}]\"\n"
              "}\n")
    result = tcl(script)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    core = {}
    for line in result.stdout.splitlines():
        column, row, name = line.split()
        core[(int(column), int(row))] = "" if name == "-" else name
    return core


class CoreDummies(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.drawn = {name: capture(expression) for name, expression in ARRAYS.items()}

    def shapes(self, name, layers):
        cells, top = self.drawn[name]
        return list(flatten(cells, top, layers))

    def test_arrays_hold_core_dummies(self):
        self.assertNotIn("", placed_core(CC).values())
        self.assertNotIn("", placed_core(FULL).values())
        self.assertEqual(list(placed_core(HALVED).values()).count(""), 64)
        spare = placed_core(SPARE)
        self.assertEqual(sorted(at for at, name in spare.items() if not name),
                         [(1, 0), (1, 3), (2, 0), (2, 3)])
        self.assertEqual(spare[(1, 1)], "C1A")
        empty = placed_core(EMPTY)
        for column in (1, 3, 4, 6):
            self.assertEqual({empty[(column, row)] for row in range(4)}, {""}, f"column {column}")

    def test_no_halo_conflict(self):
        for name in ARRAYS:
            conflicts = halo_conflicts(self.shapes(name, MET4))
            with self.subTest(array=name):
                self.assertFalse(conflicts, "met4.5a halo pieces too close: " +
                                 "; ".join(f"{um(a)} and {um(b)}" for a, b in conflicts[:4]))

    # Each dummy position holds exactly one dummy cell.
    def test_dummies_placed_once(self):
        for name in ARRAYS:
            cells, top = self.drawn[name]
            dummies = {cell for cell in cells if cell.endswith(("_d", "_c"))}
            seen = collections.Counter((x, y) for _, x, y in placements(cells, top, dummies))
            with self.subTest(array=name):
                self.assertEqual([at for at, count in seen.items() if count > 1], [])

    # The dummy's met4 is one piece, so its top plate is on the dummy net.
    def test_core_dummy_plate_tied(self):
        cells, _ = self.drawn["spare"]
        names = [cell for cell in cells if cell.endswith("_c")]
        self.assertEqual(len(names), 1, sorted(cells))
        self.assertEqual(len(components(list(flatten(cells, names[0], MET4)))), 1)

    def test_full_core_draws_no_core_dummy(self):
        for name in ("cc", "full"):
            cells, _ = self.drawn[name]
            with self.subTest(array=name):
                self.assertEqual([cell for cell in cells if cell.endswith("_c")], [])

    # A column without units still carries its stripe, which encloses
    # the via4 on the second side's bus and carries the half unit's
    # piece on to the first side's bus.
    def test_via4_enclosed_by_met5(self):
        enclosure = round(0.12 / GRID)
        for name in ARRAYS:
            met5 = self.shapes(name, {"m5", "via4"})
            for via in self.shapes(name, {"via4"}):
                needed = grow([via], enclosure)
                near = [r for r in met5 if overlaps(needed, r)]
                with self.subTest(array=name, via=um(via)):
                    self.assertEqual(subtract(needed, near), [])

    def test_half_unit_reaches_bus(self):
        cells, top = self.drawn["empty"]
        halves = [cell for cell in cells if cell.endswith("_h")]
        self.assertEqual(len(halves), 1, sorted(cells))
        _, x, y = next(placements(cells, top, set(halves)))
        piece = next(r for r in flatten(cells, halves[0], {"m5"}))
        piece = (piece[0] + x, piece[1] + y, piece[2] + x, piece[3] + y)
        met5 = self.shapes("empty", {"m5", "via4"})
        bus = max(met5, key=lambda r: r[2] - r[0])
        joined = [part for part in components(met5) if overlaps(part, piece) and overlaps(part, bus)]
        self.assertTrue(joined, f"half unit's met5 {um(piece)} apart from the bus {um(bus)}")


# ================================================================ halo check

def square(x, y, size):
    return (x, y, x + size, y + size)


class HaloCheck(unittest.TestCase):
    SIDE = round(3.2 / GRID)
    ARM = round(0.6 / GRID)

    # Two large squares side by side, each with an arm into the gap
    # along its top edge, the arms gap_x apart and the second raised by
    # gap_y.
    def arms(self, gap_x, gap_y):
        side, arm = self.SIDE, self.ARM
        first = [square(0, 0, side), (side, side - arm, side + HALO, side)]
        x = side + HALO + gap_x
        second = [square(x + HALO, 0, side), (x, side - arm, x + HALO, side)]
        return first + [(a, b + gap_y, c, d + gap_y) for a, b, c, d in second]

    def test_small_metal_has_no_halo(self):
        self.assertEqual(large_halo([square(0, 0, round(2.9 / GRID))]), [])

    def test_large_metal_has_halo(self):
        halo = large_halo([square(0, 0, self.SIDE), (self.SIDE, 0, self.SIDE + 200, 100)])
        self.assertEqual(halo, [(self.SIDE, 0, self.SIDE + HALO, 100)])

    def test_corner_touch_fails(self):
        self.assertTrue(halo_conflicts(self.arms(0, self.ARM)))

    def test_spacing_at_limit_passes(self):
        self.assertEqual(halo_conflicts(self.arms(SPACING, 0)), [])

    def test_spacing_below_limit_fails(self):
        self.assertTrue(halo_conflicts(self.arms(SPACING - 1, 0)))

    # 0.285 um each way is 0.403 um apart, 0.28 um each way 0.396 um.
    def test_diagonal_spacing_at_limit_passes(self):
        step = round(0.285 / GRID)
        self.assertEqual(halo_conflicts(self.arms(step, self.ARM + step)), [])

    def test_diagonal_spacing_below_limit_fails(self):
        step = round(0.28 / GRID)
        self.assertTrue(halo_conflicts(self.arms(step, self.ARM + step)))

    def test_spacing_below_limit_fails_either_order(self):
        mirrored = [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in self.arms(SPACING - 1, 0)]
        self.assertTrue(halo_conflicts(mirrored))

    def test_garbled_capture_fails(self):
        with self.assertRaises(ValueError):
            parse("new a\nrect a m4 0 0 10\n")
        with self.assertRaises(ValueError):
            parse("rect missing m4 0 0 10 10\n")
        with self.assertRaises(ValueError):
            parse("new a\nlabel a m4 0 0 10 10\n")

    def test_failed_drawing_fails(self):
        with self.assertRaises(AssertionError):
            capture("dict create unit {3.0 3.0} spacing 1.48 core {3 4} dummy VSS "
                    "groups {{name C2 units 2 top TOP}}")


# ================================================================ sign-off DRC
# SPARE and EMPTY drawn in a copy of the project and judged by signoff's
# drc, about 15 s on 2 cores

SCRATCH_CONFIG = """include = "signoff/heida_prims.limits.toml"

[library]
cells     = ["scratch_spare", "scratch_empty"]
layout    = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
lef       = ["build/lef/{cell}.lef"]
"""


class SignoffDrc(unittest.TestCase):
    def test_core_dummies_drc_clean(self):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            copy_project(folder)
            (folder / "signoff").mkdir()
            shutil.copy(ROOT / "signoff" / "heida_prims.limits.toml", folder / "signoff")
            (folder / "prim" / "params" / "scratch.tcl").write_text(
                f"dict set heida::params mim_array scratch_spare [{SPARE}]\n"
                f"dict set heida::params mim_array scratch_empty [{EMPTY}]\n")
            (folder / "signoff" / "scratch.toml").write_text(SCRATCH_CONFIG)

            targets = [f"build/{kind}/scratch_{name}.{suffix}" for name in ("spare", "empty")
                       for kind, suffix in (("gds", "gds"), ("spice", "spice"))]
            built = subprocess.run(["make", "-s", "-j2", *targets], cwd=folder,
                                   capture_output=True, text=True, timeout=300)
            self.assertEqual(built.returncode, 0, built.stdout + built.stderr)
            run = subprocess.run(["signoff", "run", "signoff/scratch.toml", "--only", "drc", "-j", "2"],
                                 cwd=folder, capture_output=True, text=True, timeout=600)
            self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
            self.assertRegex(run.stdout, r"(?m)^PASS +drc", run.stdout)


if __name__ == "__main__":
    unittest.main()
