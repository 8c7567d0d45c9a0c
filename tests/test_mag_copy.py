#!/usr/bin/env python3
# ------------------------------------------------------------------
# test_mag_copy.py  built Magic views read from a moved copy
# ------------------------------------------------------------------
import os
import re
import shutil
import struct
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
MAG      = ROOT / "build" / "mag"
GDS      = ROOT / "build" / "gds"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC  = PDK_ROOT / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
COMPARED = "prim_ladder_8"
RESISTOR = "prim_ladder_8_r"
SHARED   = "shared"

# Every copied folder goes on the search path, as a chip that uses the
# cells must do, and Magic runs from a folder outside the copy. Magic
# writes a contact cell for every contact type of the cells it holds, so
# the compared cell is loaded and written before any other.
SCRIPT = """\
if {[catch {
    units internal
    snap internal
    drc off
    cif *hier write disable
    cif *array write disable
    gds contacts yes
    gds merge yes
    gds datestamp 0
    foreach cell $::env(CELLS) {
        addpath [file join $::env(COPY) $cell]
    }
    puts "heida: begin"
    foreach cell $::env(CELLS) {
        load $cell
        select top cell
        gds write [file join $::env(OUTPUT) $cell.gds]
        puts "heida: wrote $cell"
    }
} message]} {
    puts stderr "magic: $message"
    exit 1
}
quit -noprompt
"""

READ    = re.compile(r"Cell (\S+) read from path (.+)$")
COPIED  = re.compile(r" *Copying output for cell (\S+) from (.+)$")
WROTE   = re.compile(r"heida: wrote (\S+)$")
ROUTINE = [re.compile(r"Scaled magic input cell \S+ geometry by factor of \d+$"),
           re.compile(r" *Generating output for cell \S+$")]

BGNLIB = 0x0102
BGNSTR = 0x0502
ENDLIB = 0x0400


# ================================================================ helpers

def inside(path, folder):
    return path == folder or folder in path.parents


def built_cells(mag=MAG, gds=GDS):
    missing = [path for path in (mag, mag / SHARED, gds / f"{COMPARED}.gds") if not path.exists()]
    if missing:
        raise AssertionError(f"{', '.join(map(str, missing))} missing, run make views first")
    cells = sorted(folder.name for folder in mag.iterdir() if folder.is_dir() and folder.name != SHARED)
    for cell in cells:
        if not (mag / cell / f"{cell}.mag").is_file():
            raise AssertionError(f"{mag / cell} holds no {cell}.mag, run make views first")
    if COMPARED not in cells:
        raise AssertionError(f"{mag} holds no {COMPARED}, run make views first")
    return [COMPARED] + [cell for cell in cells if cell != COMPARED]


# Every file that a .mag names must lie in its own folder, and a subcell
# may also come from the shared cells' folder beside it.
def path_faults(copy):
    faults = []
    for mag in sorted(copy.glob("*/*.mag")):
        for number, line in enumerate(mag.read_text().splitlines(), 1):
            fields = line.split()
            if fields[:2] == ["string", "GDS_FILE"]:
                named = fields[2:]
            elif fields[:1] == ["use"] and len(fields) > 3:
                named = fields[3:]
            else:
                continue
            shared = fields[:1] == ["use"] and named == [f"../{SHARED}"]
            if (len(named) != 1 or Path(named[0]).is_absolute()
                    or not (shared or inside((mag.parent / named[0]).resolve(), mag.parent.resolve()))):
                faults.append(f"{mag.relative_to(copy)}:{number}: {line}")
    return faults


def run_magic(folder, copy, cells):
    if not MAGICRC.is_file():
        raise AssertionError(f"{MAGICRC} missing, set PDK_ROOT")
    workdir = folder / "run"
    output = folder / "gds"
    workdir.mkdir()
    output.mkdir()
    script = folder / "read.tcl"
    script.write_text(SCRIPT)
    environment = dict(os.environ, COPY=str(copy), CELLS=" ".join(cells), OUTPUT=str(output))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=workdir,
                            env=environment, timeout=120)
    return result, workdir, output


# Magic ends with 0 after a missing cell or GDS file, so its output is
# read instead. Each top cell's own folder, or the shared cells' folder,
# must supply every cell and GDS file that Magic reads for it, and any
# other line is a fault.
def reading_faults(result, workdir, copy, cells):
    faults = [f"magic exited with {result.returncode}"] if result.returncode != 0 else []
    faults += [f"stderr: {line}" for line in result.stderr.splitlines() if line.strip()]
    lines = result.stdout.splitlines()
    if "heida: begin" not in lines:
        return faults + ["magic did not reach the script"]

    folders = {}
    wrote = []
    for line in lines[lines.index("heida: begin") + 1:]:
        if match := READ.match(line):
            folder = (workdir / match[2]).resolve()
            folders[match[1]] = folder
            if len(wrote) >= len(cells) or folder not in ((copy / cells[len(wrote)]).resolve(),
                                                          (copy / SHARED).resolve()):
                faults.append(f"{match[1]} read from {match[2]}, outside its copied folder")
        elif match := COPIED.match(line):
            name, source = match.groups()
            folder = folders.get(name)
            if (folder is None or Path(source).is_absolute()
                    or not inside((folder / source).resolve(), folder)):
                faults.append(f"{name} copied from {source}, outside its folder")
        elif match := WROTE.match(line):
            wrote.append(match[1])
        elif not any(pattern.match(line) for pattern in ROUTINE):
            faults.append(f"unexpected: {line}")
    if wrote != cells:
        faults.append(f"wrote {' '.join(wrote) or 'nothing'}, not {' '.join(cells)}")
    return faults


# GDS bytes with the modification date of the library and of every
# structure cleared. Magic stamps it with the time of writing whatever
# gds datestamp says.
def undated(data):
    data = bytearray(data)
    offset = 0
    while True:
        if offset + 4 > len(data):
            raise ValueError(f"GDS ends at byte {len(data)} without ENDLIB")
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4 or length % 2 or offset + length > len(data):
            raise ValueError(f"GDS record at byte {offset} has length {length}")
        if kind in (BGNLIB, BGNSTR):
            if length != 28:
                raise ValueError(f"GDS date record at byte {offset} has length {length}")
            data[offset + 16:offset + 28] = bytes(12)
        offset += length
        if kind == ENDLIB:
            break
    if offset != len(data):
        raise ValueError(f"GDS holds {len(data) - offset} bytes after ENDLIB")
    return bytes(data)


def first_difference(written, built):
    written, built = undated(written), undated(built)
    if written == built:
        return None
    return next((index for index, pair in enumerate(zip(written, built)) if pair[0] != pair[1]),
                min(len(written), len(built)))


# ================================================================ tests

class MagCopy(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="heida_mag_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def copy(self, cells):
        copy = self.folder / "copy"
        for cell in cells + [SHARED]:
            shutil.copytree(MAG / cell, copy / cell)
        return copy

    def assert_flagged(self, copy, expected):
        result, workdir, _ = run_magic(self.folder, copy, [COMPARED])
        faults = reading_faults(result, workdir, copy, [COMPARED])
        report = "\n".join(faults) + "\n" + result.stdout + result.stderr
        self.assertTrue(any(expected in fault for fault in faults), report)

    def planted(self, gds_file):
        built_cells()
        copy = self.copy([COMPARED])
        resistor = copy / COMPARED / f"{RESISTOR}.mag"
        text = resistor.read_text()
        self.assertEqual(len(re.findall(r"^string GDS_FILE ", text, re.M)), 1, text)
        resistor.write_text(re.sub(r"^string GDS_FILE .*$", f"string GDS_FILE {gds_file}".rstrip(),
                                   text, flags=re.M))
        return copy

    # ------------------------------------------------ built views

    def test_copy_reads_and_writes(self):
        cells = built_cells()
        copy = self.copy(cells)
        result, workdir, output = run_magic(self.folder, copy, cells)
        faults = path_faults(copy) + reading_faults(result, workdir, copy, cells)
        self.assertEqual(faults, [], result.stdout + result.stderr)
        self.assertIn(f"Copying output for cell {RESISTOR} from {RESISTOR}.gds", result.stdout)
        difference = first_difference((output / f"{COMPARED}.gds").read_bytes(),
                                       (GDS / f"{COMPARED}.gds").read_bytes())
        self.assertIsNone(difference, f"{COMPARED}.gds from the copy differs at byte {difference}")

    # ------------------------------------------------ planted faults

    def test_absolute_gds_not_copied(self):
        elsewhere = self.folder / "elsewhere" / f"{RESISTOR}.gds"
        copy = self.planted(elsewhere)
        self.assertEqual(len(path_faults(copy)), 1)
        self.assert_flagged(copy, f"stderr: Calma output error:  Can't find GDS file \"{elsewhere}\"")

    def test_absolute_gds_present(self):
        elsewhere = self.folder / "elsewhere" / f"{RESISTOR}.gds"
        copy = self.planted(elsewhere)
        elsewhere.parent.mkdir()
        shutil.copy(copy / COMPARED / elsewhere.name, elsewhere)
        self.assertEqual(len(path_faults(copy)), 1)
        self.assert_flagged(copy, f"{RESISTOR} copied from {elsewhere}, outside its folder")

    def test_gds_above_folder(self):
        copy = self.planted(f"../{RESISTOR}.gds")
        shutil.copy(MAG / COMPARED / f"{RESISTOR}.gds", copy)
        self.assertEqual(len(path_faults(copy)), 1)
        self.assert_flagged(copy, f"{RESISTOR} copied from ../{RESISTOR}.gds, outside its folder")

    def test_gds_file_without_name(self):
        copy = self.planted("")
        self.assertEqual(len(path_faults(copy)), 1)
        self.assert_flagged(copy, "stderr: Skipping bad property line: string GDS_FILE")

    def test_subcell_missing(self):
        built_cells()
        copy = self.copy([COMPARED])
        (copy / COMPARED / f"{COMPARED}_v.mag").unlink()
        self.assert_flagged(copy, f"{COMPARED}_v.mag couldn't be read")

    def test_shared_folder_missing(self):
        cells = built_cells()
        copy = self.copy(cells)
        shutil.rmtree(copy / SHARED)
        result, workdir, _ = run_magic(self.folder, copy, cells)
        faults = reading_faults(result, workdir, copy, cells)
        self.assertTrue(any("couldn't be read" in fault for fault in faults), "\n".join(faults))

    def test_shared_by_absolute_path(self):
        cells = built_cells()
        copy = self.copy(cells)
        half = copy / "prim_pair_n" / "prim_pair_n_h.mag"
        text = half.read_text()
        self.assertIn(f" ../{SHARED}\n", text)
        half.write_text(text.replace(f" ../{SHARED}\n", f" {copy / SHARED}\n"))
        self.assertTrue(path_faults(copy))

    # ------------------------------------------------ inputs of the check

    def fake_build(self, name):
        mag, gds = self.folder / name / "mag", self.folder / name / "gds"
        for path in (mag / COMPARED / f"{COMPARED}.mag", mag / "prim_pnp_068" / "prim_pnp_068.mag",
                     mag / SHARED / "hdv00000000.mag", gds / f"{COMPARED}.gds"):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
        return mag, gds

    def test_build_complete(self):
        self.assertEqual(built_cells(*self.fake_build("complete")), [COMPARED, "prim_pnp_068"])

    def test_build_incomplete(self):
        for removed, message in (("mag", "mag, .*mag/shared missing"),
                                 (f"mag/{SHARED}", f"{SHARED} missing"),
                                 (f"gds/{COMPARED}.gds", f"{COMPARED}.gds missing"),
                                 (f"mag/{COMPARED}/{COMPARED}.mag", f"holds no {COMPARED}.mag"),
                                 (f"mag/{COMPARED}", f"holds no {COMPARED},")):
            with self.subTest(removed=removed):
                mag, gds = self.fake_build(removed.replace("/", "_"))
                path = mag.parent / removed
                if path.is_dir():
                    shutil.rmtree(path)
                else:
                    path.unlink()
                with self.assertRaisesRegex(AssertionError, f"{message}.* run make views first"):
                    built_cells(mag, gds)

    def test_silent_magic(self):
        result = subprocess.CompletedProcess([], 0, "", "")
        self.assertEqual(reading_faults(result, self.folder, self.folder, [COMPARED]),
                         ["magic did not reach the script"])

    # BGNLIB's modification date takes bytes 22 to 33.
    def test_date_edges(self):
        built_cells()
        built = (GDS / f"{COMPARED}.gds").read_bytes()
        for index, difference in ((21, 21), (22, None), (33, None), (38, 38)):
            changed = bytearray(built)
            changed[index] ^= 1
            self.assertEqual(first_difference(bytes(changed), built), difference, index)

    def test_gds_garbled(self):
        built_cells()
        built = (GDS / f"{COMPARED}.gds").read_bytes()
        for garbled in (built[:-4], built + bytes(2), built[:10]):
            with self.assertRaises(ValueError):
                first_difference(garbled, built)


if __name__ == "__main__":
    unittest.main()
