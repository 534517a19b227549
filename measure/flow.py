# ------------------------------------------------------------------------------
# flow.py    Slack and violations of the routed controller
# ------------------------------------------------------------------------------

import re
import sys

from measure import MeasureError
from measure.common import parser, read_text, resolve, run

PROG = "measure.flow"

SECTION   = re.compile(r"^corner (\S+) (max|min)$")
RULE      = re.compile(r"^-+$")
GROUP     = re.compile(r"^(\S.*?)\s+(-?\d+(?:\.\d+)?)$")
VIOLATION = re.compile(r"^violation type: \S")
ANTENNA   = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")


def arguments(argv):
    options = parser(PROG, "Worst setup and hold slack over the flow's corners, and the "
                           "routing DRC and antenna violations of the routed layout.")
    options.add_argument("--timing", required=True,
                         help="slack_only reports of each corner, each under a line "
                              "'corner NAME max' or 'corner NAME min'")
    options.add_argument("--drc", required=True, help="the detailed router's final DRC report")
    options.add_argument("--antennas", required=True, help="check_antennas' log")
    options.add_argument("--corner", action="append", required=True,
                         help="a corner that the timing report must hold, max and min")
    return options.parse_args(argv)


# ==============================================================================
# Timing
# ==============================================================================

def read_slacks(path):
    # {(corner, "max" or "min"): [slack of each path group]}
    slacks = {}
    section = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line):
            continue
        match = SECTION.match(line)
        if match:
            section = match.groups()
            if section in slacks:
                raise MeasureError(f"{path}: line {number} repeats corner {' '.join(section)}")
            slacks[section] = []
            continue
        if section is None:
            raise MeasureError(f"{path}: line {number} comes before any corner line")
        if line.split() == ["Group", "Slack"]:
            continue
        match = GROUP.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not a path group and slack: {line!r}")
        slacks[section].append(float(match.group(2)))
    return slacks


def worst_slack(slacks, corners, delay, path):
    worst = None
    for corner in corners:
        values = slacks.get((corner, delay))
        if values is None:
            raise MeasureError(f"{path}: no {delay} report for corner {corner}")
        if not values:
            raise MeasureError(f"{path}: the {delay} report for corner {corner} has no paths")
        worst = min(values) if worst is None else min(worst, min(values))
    return worst


# ==============================================================================
# Violations
# ==============================================================================

def count_drc(path):
    # An empty report is a clean route; anything else must be violation entries
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    count = sum(1 for line in lines if VIOLATION.match(line))
    if lines and (count == 0 or not VIOLATION.match(lines[0])):
        raise MeasureError(f"{path}: not a detailed-route DRC report")
    return count


def count_antennas(path):
    counts = [int(match.group(1)) for match in map(ANTENNA.match, read_text(path).splitlines())
              if match]
    if len(counts) != 1:
        raise MeasureError(f"{path}: {len(counts)} antenna summaries, expected one")
    return counts[0]


def main(argv):
    settings = arguments(argv)
    timing = resolve(settings.dir, settings.timing)
    slacks = read_slacks(timing)
    setup = worst_slack(slacks, settings.corner, "max", timing)
    hold = worst_slack(slacks, settings.corner, "min", timing)
    violations = (count_drc(resolve(settings.dir, settings.drc))
                  + count_antennas(resolve(settings.dir, settings.antennas)))
    return [("setup_slack_ns", setup), ("hold_slack_ns", hold), ("violations", violations)]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
