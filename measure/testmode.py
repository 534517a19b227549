# ------------------------------------------------------------------------------
# testmode.py    Test-mode registers against the sampled pwm edges
# ------------------------------------------------------------------------------

import re
import sys

import numpy as np

from measure import MeasureError
from measure.common import count, parser, positive, resolve, run
from measure.edges import Periods, crossings
from measure.table import read_table

PROG = "measure.testmode"

REGISTERS = ("period_count", "high_count")
REGISTER_LINE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def arguments(argv):
    options = parser(PROG, "Test-mode counts of the controller against the pwm record.")
    options.add_argument("--file", required=True,
                         help="wrdata record of pwm, the controller clock and done")
    options.add_argument("--registers", required=True,
                         help="file of 'period_count = N' and 'high_count = N' lines")
    options.add_argument("--window", type=count, required=True,
                         help="counting window in clock cycles")
    options.add_argument("--vdd", type=positive, required=True,
                         help="supply; every logic threshold is half of it, V")
    options.add_argument("--sync-stages", type=count, default=2,
                         help="flip-flops between pwm and the counters")
    options.add_argument("--pwm", default="v(pwm)", help="pwm column")
    options.add_argument("--clock", default="v(clk)", help="controller clock column")
    options.add_argument("--done", default="v(done)", help="done flag column")
    return options.parse_args(argv)


# ==============================================================================
# Registers as read back from the controller
# ==============================================================================

def read_registers(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = REGISTER_LINE.match(line.strip())
        if not match or match.group(1) not in REGISTERS:
            raise MeasureError(f"{path}: line {number} is not a register value: {line.strip()!r}")
        name, text_value = match.groups()
        if name in values:
            raise MeasureError(f"{path}: {name} is given twice")
        value = float(text_value)
        if value < 0 or abs(value - round(value)) > 1e-6:
            raise MeasureError(f"{path}: {name} = {text_value} is not a count")
        values[name] = int(round(value))
    missing = [name for name in REGISTERS if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


# ==============================================================================
# Reference counts
# ==============================================================================

def level_at(instants, rising, falling):
    """pwm state at each instant, from the exact edge times."""
    rising = np.concatenate(([-np.inf], rising))
    falling = np.concatenate(([-np.inf], falling))
    last_rise = rising[np.searchsorted(rising, instants, side="right") - 1]
    last_fall = falling[np.searchsorted(falling, instants, side="right") - 1]
    return last_rise > last_fall


def reference_counts(clock_edges, done_time, rising, falling, window, stages):
    # The window's last counted edge is the one that raised done
    before = np.flatnonzero(clock_edges < done_time)
    if len(before) == 0:
        raise MeasureError("done rose before the first clock edge")
    last = before[-1]
    first = last - window + 1
    if first - stages - 1 < 0:
        raise MeasureError("the record starts inside the counting window")

    # Each counted edge sees pwm as sampled stages edges earlier
    sampled = level_at(clock_edges[first - stages - 1: last - stages + 1], rising, falling)
    high = int(sampled[1:].sum())
    period = int((sampled[1:] & ~sampled[:-1]).sum())
    return period, high, clock_edges[first], clock_edges[last]


def pass_margin(period_count, high_count, window):
    """Distance of high_count inside WINDOW/2 +- (P + WINDOW/(4 P) + 1)."""
    if period_count == 0:
        return -abs(high_count - window / 2) - 1
    allowed = period_count + window / (4 * period_count) + 1
    return allowed - abs(high_count - window / 2)


# ==============================================================================
# Figures
# ==============================================================================

def main(argv):
    settings = arguments(argv)
    data = read_table(resolve(settings.dir, settings.file),
                      [settings.pwm, settings.clock, settings.done], scale="time")
    registers = read_registers(resolve(settings.dir, settings.registers))
    time = data["time"]
    threshold = settings.vdd / 2

    # Edges
    clock_edges = crossings(time, data[settings.clock], threshold, "rising")
    if len(clock_edges) < settings.window + settings.sync_stages + 2:
        raise MeasureError(f"only {len(clock_edges)} clock edges in the record")
    done = crossings(time, data[settings.done], threshold, "rising")
    if len(done) != 1:
        raise MeasureError(f"done rises {len(done)} times, once expected")
    rising = crossings(time, data[settings.pwm], threshold, "rising")
    falling = crossings(time, data[settings.pwm], threshold, "falling")

    # Reference counts and the count error
    period_ref, high_ref, start, stop = reference_counts(
        clock_edges, done[0], rising, falling, settings.window, settings.sync_stages)
    period_count = registers["period_count"]
    high_count = registers["high_count"]
    error = max(abs(period_count - period_ref), abs(high_count - high_ref))

    # Duty over the whole periods inside the window, from exact edge times
    counted = rising[(rising >= start) & (rising <= stop)]
    if len(counted) < 3:
        raise MeasureError(f"only {len(counted)} rising pwm edges inside the window")
    cycle = Periods(rising=counted,
                    falling=falling[(falling > counted[0]) & (falling < counted[-1])],
                    level=threshold)
    if cycle.count != len(counted) - 1:
        raise MeasureError("pwm edges inside the window do not alternate")

    return [
        ("count_error", error),
        ("period_count", period_count),
        ("high_count", high_count),
        ("period_expected", period_ref),
        ("high_expected", high_ref),
        ("high_count_margin", pass_margin(period_count, high_count, settings.window)),
        ("freq_mhz", cycle.mean_frequency * 1e-6),
        ("duty", cycle.mean_duty),
        ("duty_error_pct", abs(cycle.mean_duty - 0.5) * 100),
    ]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
