#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizes.py  output-size check for built views
# ------------------------------------------------------------------
import os
import stat
import sys
import traceback

LIMIT = 50_000


# measure one file
def measure(path):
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
    if size > LIMIT:
        return size, "over", f"over limit ({size} > {LIMIT} bytes)"
    return size, "ok", None


def main(paths):
    if not paths:
        print("usage: sizes.py FILE [FILE ...]", file=sys.stderr)
        return 2
    rows = [(path, *measure(path)) for path in paths]

    # largest, first on ties
    sized = [row for row in rows if row[1] is not None]
    largest = max(sized, key=lambda row: row[1], default=None)

    # aligned table
    table = [(state, "-" if size is None else str(size), path)
             for path, size, state, _ in rows]
    if largest:
        table.append(("largest", str(largest[1]), largest[0]))
    else:
        table.append(("largest", "-", "-"))
    state_width = max(len(state) for state, _, _ in table)
    size_width = max(len(size) for _, size, _ in table)
    for state, size, path in table:
        print(f"{state:<{state_width}}  {size:>{size_width}}  {path}")

    # verdict
    failures = [f"{path} {reason}" for path, _, _, reason in rows if reason]
    if failures:
        print("sizes: FAIL  " + "; ".join(failures))
        return 1
    print("sizes: pass")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except Exception as error:
        traceback.print_exc()
        print(f"sizes: FAIL  internal error: {error!r}")
        sys.exit(1)
