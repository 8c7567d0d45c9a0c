#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizes.py  output-size check and heida_adc GDS projection
# ------------------------------------------------------------------
import argparse
import os
import stat
import sys
import traceback
from pathlib import Path

LIMIT = 50_000

# ------------------------------------------------------------------
# GDS budgets of the blocks in heida_adc
# ------------------------------------------------------------------
# heida_bss is placed twice, but its structure is written once, so it
# counts once and the second reference falls to the top-level line.
BUDGETS = {
    "heida_cdac": 18_000,
    "heida_cmp":  10_000,
    "heida_bss":   5_000,
    "heida_ef":    8_000,
}
TOP_LEVEL = ("top_level", 8_000)
TOTAL     = "heida_adc"


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


# measure one file
def measure(path, limit=LIMIT):
    try:
        descriptor = os.open(path, os.O_RDONLY | getattr(os, "O_NONBLOCK", 0))
    except FileNotFoundError:
        return None, "missing", "missing"
    except IsADirectoryError:
        return None, "dir", "is a directory"
    except OSError as error:
        return None, "error", f"unreadable ({error.strerror})"
    try:
        details = os.fstat(descriptor)
    finally:
        os.close(descriptor)
    if stat.S_ISDIR(details.st_mode):
        return None, "dir", "is a directory"
    if not stat.S_ISREG(details.st_mode):
        return None, "special", "not a regular file"
    size = details.st_size
    if size == 0:
        return size, "empty", "empty (0 bytes)"
    if size > limit:
        return size, "over", f"over limit ({size} > {limit} bytes)"
    return size, "ok", None


# block name from its GDS path
def block_names(paths, budgets):
    names = {}
    for path in paths:
        file = Path(path)
        if file.suffix != ".gds":
            raise UsageError(f"block {path} is not a GDS file")
        if file.stem not in budgets:
            raise UsageError(f"block {path}: {file.stem} is not a block of {TOTAL} "
                             f"({', '.join(budgets)})")
        if file.stem in names:
            raise UsageError(f"block {file.stem} given twice")
        names[file.stem] = path
    return names


# Blocks without a GDS count at their budget. A block that cannot be
# measured leaves the projection unknown, which fails. Each block's own
# file repeats the header and contact cells (about 1.25 KB) that
# heida_adc holds once, so the projection errs high.
def project(paths, budgets=BUDGETS, top_level=TOP_LEVEL, limit=LIMIT):
    given = block_names(paths, budgets)
    rows, failures = [], []
    total, known = 0, True
    for name, budget in [*budgets.items(), top_level]:
        if name not in given:
            rows.append((name, budget, budget, "budget", "-"))
            total += budget
            continue
        size, state, reason = measure(given[name], budget)
        if reason and state == "over":
            reason = f"over budget ({size} > {budget} bytes)"
        if reason:
            failures.append(f"{name} {reason}")
        if size is None or state == "empty":
            known = False
        else:
            total += size
        rows.append((name, budget, size, state, given[name]))

    # projected total
    if not known:
        rows.append((TOTAL, limit, None, "unknown", "projected"))
        failures.append(f"{TOTAL} projection unknown")
    elif total > limit:
        rows.append((TOTAL, limit, total, "over", "projected"))
        failures.append(f"{TOTAL} projection over limit ({total} > {limit} bytes)")
    else:
        rows.append((TOTAL, limit, total, "ok", "projected"))
    return rows, failures


# aligned columns, numbers to the right
def print_table(table, numeric):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    for row in table:
        cells = [cell.rjust(width) if column in numeric else cell.ljust(width)
                 for column, (cell, width) in enumerate(zip(row, widths))]
        print("  ".join(cells).rstrip())


def files_table(paths):
    rows = [(path, *measure(path)) for path in paths]

    # largest, first on ties
    sized = [row for row in rows if row[1] is not None]
    largest = max(sized, key=lambda row: row[1], default=None)

    table = [(state, "-" if size is None else str(size), path)
             for path, size, state, _ in rows]
    if largest:
        table.append(("largest", str(largest[1]), largest[0]))
    else:
        table.append(("largest", "-", "-"))
    print_table(table, {1})
    return [f"{path} {reason}" for path, _, _, reason in rows if reason]


# Over-budget figures that stand in the pending list, a row each under
# plan:size:BLOCK (the projection under plan:size:heida_adc)
def pending_keys(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise UsageError(f"pending list {path} unreadable ({error})")
    keys = set()
    for line in text.splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def listed(failure, keys):
    name, _, reason = failure.partition(" ")
    over = reason.startswith("over budget") or reason.startswith("projection over limit")
    return over and f"plan:size:{name}" in keys


def blocks_table(rows):
    table = [("block", "budget", "bytes", "state", "source")]
    table += [(name, str(budget), "-" if size is None else str(size), state, source)
              for name, budget, size, state, source in rows]
    print_table(table, {1, 2})


def main(arguments):
    parser = Parser(prog="sizes.py", allow_abbrev=False,
                    usage="sizes.py [--pending LIST] [--block GDS ...] FILE [FILE ...]")
    parser.add_argument("--block", action="append", default=[], metavar="GDS")
    parser.add_argument("--pending", metavar="LIST")
    parser.add_argument("files", nargs="*")
    try:
        options = parser.parse_intermixed_args(arguments)
        if not options.files and not options.block:
            raise UsageError("no files")
        rows, block_failures = project(options.block)
        keys = pending_keys(options.pending) if options.pending else set()
    except UsageError as error:
        print(f"usage: {parser.usage}\nsizes.py: {error}", file=sys.stderr)
        return 2

    failures = []
    if options.files:
        failures += files_table(options.files)
        print()
    blocks_table(rows)
    misses = [failure for failure in block_failures if listed(failure, keys)]
    failures += [failure for failure in block_failures if failure not in misses]
    for miss in misses:
        print(f"sizes: listed miss  {miss}")

    # verdict
    if failures:
        print("sizes: FAIL  " + "; ".join(failures))
        return 1
    print(f"sizes: pass ({len(misses)} listed misses)" if misses else "sizes: pass")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        traceback.print_exc()
        print(f"sizes: FAIL  internal error: {error!r}")
        sys.exit(1)
