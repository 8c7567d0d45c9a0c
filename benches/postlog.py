# ------------------------------------------------------------------
# postlog.py  shared parts of the benches' post scripts
# ------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path


class Failure(Exception):
    pass


def log_path(argv, script):
    """The log named on the command line, or the deck's own run.log."""
    if len(argv) > 1:
        raise Failure(f"usage: {script} [LOG]; without LOG, $SIGNOFF_DIR/run.log")
    if argv:
        return Path(argv[0])
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    raise Failure("no log given and SIGNOFF_DIR not set")


def read_log(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise Failure(f"log {path} missing")
    except (OSError, UnicodeDecodeError) as error:
        raise Failure(f"log {path} unreadable ({error})")


def number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise Failure(f"{where}: {what} is not a number: {text!r}")
    if not math.isfinite(value):
        raise Failure(f"{where}: {what} is not finite: {text!r}")
    return value


# A script's figures on success, or its reason on a last line that
# starts with its name and FAIL.
def run(name, main):
    try:
        sys.exit(main(sys.argv[1:]))
    except Failure as failure:
        print(f"{name}: FAIL  {failure}")
        sys.exit(1)
