# ------------------------------------------------------------------------------
# common.py    Command-line plumbing shared by the measurements
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

from measure import MeasureError

# Differential input span that moves the duty from 0 to 1
SPAN_V = 1.0


def ideal_duty(vin):
    return 0.5 + vin / SPAN_V


def parser(prog, description):
    result = argparse.ArgumentParser(prog=prog, description=description)
    result.add_argument(
        "--dir", default=os.environ.get("SIGNOFF_DIR", "."),
        help="folder that relative file names are read from "
             "(default: $SIGNOFF_DIR when set, else the current folder)")
    return result


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def non_negative(text):
    value = float(text)
    if not value >= 0:
        raise argparse.ArgumentTypeError(f"{text} is not zero or more")
    return value


def count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a count of one or more")
    return value


def join_values(argv, flag):
    """Join each flag to its value, which argparse would take for an option
    when it starts with a minus sign (--vin -0.3)."""
    joined, index = [], 0
    while index < len(argv):
        if argv[index] == flag and index + 1 < len(argv):
            joined.append(f"{flag}={argv[index + 1]}")
            index += 2
        else:
            joined.append(argv[index])
            index += 1
    return joined


def resolve(folder, name):
    path = Path(name)
    return path if path.is_absolute() else Path(folder) / path


def format_figure(name, value):
    if isinstance(value, int) and not isinstance(value, bool):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise MeasureError(f"{name} came out as {value}")
    return f"{name} = {value:.6f}"


def run(prog, main, argv=None):
    # Format every figure before printing any, so a failure leaves no partial set
    try:
        figures = main(sys.argv[1:] if argv is None else argv)
        lines = [format_figure(name, value) for name, value in figures]
    except MeasureError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    if lines:
        print("\n".join(lines))
    return 0
