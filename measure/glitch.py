# ------------------------------------------------------------------------------
# glitch.py    DAC switch-node glitch charge per edge through Rdac
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError
from measure.common import SPAN_V, count, non_negative, parser, positive, resolve, run
from measure.edges import crossings, integral, periods, window_mean
from measure.table import read_table

PROG = "measure.glitch"


def arguments(argv):
    options = parser(PROG, "Glitch charge that the DAC switch nodes send through Rdac at "
                           "each pwm edge, from a transient record.")
    options.add_argument("--file", required=True, help="wrdata record of the transient")
    options.add_argument("--settle-us", type=non_negative, required=True,
                         help="start of the measured window, us")
    options.add_argument("--rdac-ohm", type=positive, required=True,
                         help="value of each DAC resistor at the corner of the record, ohm")
    options.add_argument("--pwm", default="v(pwm)", help="modulator output column")
    options.add_argument("--dac-p", default="v(xdut.xloop.xdac.swp)",
                         help="p-side switch node column, before Rdac")
    options.add_argument("--dac-n", default="v(xdut.xloop.xdac.swn)",
                         help="n-side switch node column, before Rdac")
    options.add_argument("--lead-ns", type=positive, default=1.0,
                         help="start of the integral before the node's own edge, ns")
    options.add_argument("--after-ns", type=positive, default=4.0,
                         help="end of the integral after the node's own edge, ns")
    options.add_argument("--max-step-ns", type=positive, default=0.02,
                         help="longest time step accepted inside an integral, ns")
    options.add_argument("--level", type=float,
                         help="pwm threshold, V (default: halfway between its extremes)")
    options.add_argument("--min-periods", type=count, default=5,
                         help="fewest complete periods accepted")
    return options.parse_args(argv)


# ==============================================================================
# One switch node
# ==============================================================================

def settled(time, value, start, stop):
    # Middle half of each phase, clear of the edges and their ringing
    quarter = (stop - start) / 4
    return window_mean(time, value, start + quarter, stop - quarter)


def node_edges(time, value, targets, before, after, reach, label):
    rising = np.mean(after - before) > 0
    level = (before + after) / 2
    found = []
    for target, middle in zip(targets, level):
        edges = crossings(time, value, middle, "rising" if rising else "falling")
        if len(edges) == 0:
            raise MeasureError(f"{label} has no edge at the pwm edge at {target:.6g} s")
        nearest = edges[np.argmin(np.abs(edges - target))]
        if abs(nearest - target) > reach:
            raise MeasureError(
                f"{label} has no edge within {reach * 1e9:.3g} ns of the pwm edge "
                f"at {target:.6g} s")
        found.append(nearest)
    return np.array(found)


def coarsest_step(time, starts, stops):
    first = np.searchsorted(time, starts, side="right") - 1
    last = np.searchsorted(time, stops, side="left")
    return max(np.diff(time[begin:end + 1]).max() for begin, end in zip(first, last))


def excess_area(time, value, edges, before, after, lead, tail):
    # Area between the node and a step from one settled level to the next, the
    # step placed at the node's own mid-level crossing. A pure delay then gives
    # no area, and the DAC's edge timing stays with the limit_cycle skew figure.
    start = edges - lead
    stop = edges + tail
    whole = integral(time, value, stop) - integral(time, value, start)
    return whole - before * lead - after * tail


def node_glitch(time, value, cycle, lead, tail, longest, label):
    rising, falling = cycle.rising, cycle.falling

    # Settled levels on both sides of every pwm edge
    high = settled(time, value, rising[:-1], falling)
    low = settled(time, value, falling, rising[1:])
    if abs(np.mean(high - low)) < 1e-3:
        raise MeasureError(f"{label} does not switch with pwm")

    shortest = min(cycle.high.min(), (cycle.period - cycle.high).min())
    if lead + tail > shortest / 4:
        raise MeasureError(
            f"lead and after ({(lead + tail) * 1e9:.3g} ns) reach past a quarter of the "
            f"shortest phase ({shortest * 1e9:.3g} ns)")

    # Rising pwm edges with a whole low phase before them, then every falling edge
    if len(rising) < 3:
        raise MeasureError("no rising pwm edge with a whole phase on both sides")
    areas = {}
    for name, targets, before, after in (
            ("rise", rising[1:-1], low[:-1], high[1:]),
            ("fall", falling, high, low)):
        edges = node_edges(time, value, targets, before, after, lead, label)

        # The spike lasts about 0.2 ns, and a 0.1 ns step, the limit_cycle
        # bench's own, gave about 30% less charge at tt than a 0.02 ns step.
        step = coarsest_step(time, edges - lead, edges + tail)
        if step > longest * (1 + 1e-6):
            raise MeasureError(
                f"{label}: time step of {step * 1e9:.3g} ns at an edge, longer than "
                f"{longest * 1e9:.3g} ns; rerun the transient with a shorter maximum step")
        areas[name] = excess_area(time, value, edges, before, after, lead, tail)
    return areas["rise"].mean(), areas["fall"].mean()


# ==============================================================================
# Figures
# ==============================================================================

def main(argv):
    settings = arguments(argv)
    path = resolve(settings.dir, settings.file)
    data = read_table(path, [settings.pwm, settings.dac_p, settings.dac_n], scale="time")
    time = data["time"]
    cycle = periods(time, data[settings.pwm], settings.settle_us * 1e-6,
                    settings.min_periods, settings.level)
    lead = settings.lead_ns * 1e-9
    tail = settings.after_ns * 1e-9
    longest = settings.max_step_ns * 1e-9

    p_rise, p_fall = node_glitch(time, data[settings.dac_p], cycle, lead, tail, longest,
                                 settings.dac_p)
    n_rise, n_fall = node_glitch(time, data[settings.dac_n], cycle, lead, tail, longest,
                                 settings.dac_n)

    # Net differential area per period, as an input error at the record's frequency.
    # Rdac matches Rin (the same poly), so it cancels here.
    net_p = p_rise + p_fall
    net_n = n_rise + n_fall
    error = (net_p - net_n) * cycle.mean_frequency / SPAN_V

    femto = 1e15 / settings.rdac_ohm
    return [
        ("p_rise_fc", p_rise * femto),
        ("p_fall_fc", p_fall * femto),
        ("n_rise_fc", n_rise * femto),
        ("n_fall_fc", n_fall * femto),
        ("net_p_fc", net_p * femto),
        ("net_n_fc", net_n * femto),
        ("net_diff_fc", (net_p - net_n) * femto),
        ("freq_mhz", cycle.mean_frequency * 1e-6),
        ("error_pct_fs", error * 100),
    ]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
