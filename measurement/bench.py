"""Bench script helpers"""

import os
import sys
from pathlib import Path

from .rawfile import RawFileError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        fail("SIGNOFF_VDD is not set")
    return float(value)


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}", flush=True)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def guarded(main):
    """Run a bench script, turning a measurement error into a failed run."""
    try:
        main()
    except (RawFileError, ValueError, OSError) as error:
        fail(str(error))
