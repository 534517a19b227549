# ------------------------------------------------------------------------------
# limit_cycle.py    Zero-input frequency, duty, offset, power and DAC skew
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError
from measure.common import SPAN_V, count, non_negative, parser, positive, resolve, run
from measure.edges import crossings, periods, window_mean
from measure.table import read_table

PROG = "measure.limit_cycle"


def arguments(argv):
    options = parser(PROG, "Zero-input limit cycle of the modulator from a transient record.")
    options.add_argument("--file", required=True, help="wrdata record of the transient")
    options.add_argument("--settle-us", type=non_negative, required=True,
                         help="start of the measured window, us")
    options.add_argument("--vdd", type=positive, required=True,
                         help="supply voltage that power is computed at, V")
    options.add_argument("--pwm", default="v(pwm)", help="modulator output column")
    options.add_argument("--dac", default="v(xdut.xloop.xdac.swp)",
                         help="DAC switch node column, before Rdac")
    options.add_argument("--supply", default="i(vdd)",
                         help="current of the source from vdd to ground; ngspice gives it "
                              "negative while the circuit draws current")
    options.add_argument("--dac-inverted", action="store_true",
                         help="the DAC node falls when pwm rises, as the p side does (it goes "
                              "to vrefn while pwm is high); without this flag the node is "
                              "expected to follow pwm")
    options.add_argument("--level", type=float,
                         help="pwm threshold, V (default: halfway between its extremes)")
    options.add_argument("--min-periods", type=count, default=5,
                         help="fewest complete periods accepted")
    return options.parse_args(argv)


def nearest_delay(edges, targets, limit, label):
    if len(edges) == 0:
        raise MeasureError(f"DAC node has no {label} edge")
    later = np.clip(np.searchsorted(edges, targets), 0, len(edges) - 1)
    earlier = np.clip(later - 1, 0, len(edges) - 1)
    delay = np.where(np.abs(edges[earlier] - targets) < np.abs(edges[later] - targets),
                     edges[earlier] - targets, edges[later] - targets)
    worst = int(np.argmax(np.abs(delay)))
    if abs(delay[worst]) > limit:
        raise MeasureError(
            f"no {label} DAC edge within {limit * 1e9:.3g} ns of the pwm edge "
            f"at {targets[worst]:.6g} s")
    return delay


def dac_skew(time, dac, cycle, inverted):
    # Settled levels, taken halfway through each half-period
    during_high = np.interp((cycle.start + cycle.falling) / 2, time, dac).mean()
    during_low = np.interp((cycle.falling + cycle.stop) / 2, time, dac).mean()
    swing = during_high - during_low
    if abs(swing) < 1e-3:
        raise MeasureError("DAC node does not switch with pwm")
    if (swing < 0) != inverted:
        sense = "falls" if swing < 0 else "rises"
        hint = "drop --dac-inverted" if inverted else "give --dac-inverted"
        raise MeasureError(f"DAC node {sense} while pwm is high; {hint} if that is intended")
    level = (during_high + during_low) / 2

    # A DAC edge may lead its pwm edge, so pair each pwm edge with the nearest DAC
    # edge of the expected direction rather than the next one.
    up = crossings(time, dac, level, "rising")
    down = crossings(time, dac, level, "falling")
    answer_rise, answer_fall = (down, up) if inverted else (up, down)
    names = ("falling", "rising") if inverted else ("rising", "falling")
    limit = 0.25 * min(cycle.high.min(), (cycle.period - cycle.high).min())
    rise_delay = nearest_delay(answer_rise, cycle.start, limit, names[0])
    fall_delay = nearest_delay(answer_fall, cycle.falling, limit, names[1])
    return rise_delay.mean() - fall_delay.mean()


def main(argv):
    settings = arguments(argv)
    path = resolve(settings.dir, settings.file)
    data = read_table(path, [settings.pwm, settings.dac, settings.supply], scale="time")
    time = data["time"]

    # Periods
    cycle = periods(time, data[settings.pwm], settings.settle_us * 1e-6,
                    settings.min_periods, settings.level)
    duty = cycle.mean_duty

    # Supply power over the same whole periods
    current = float(window_mean(time, data[settings.supply], cycle.rising[0], cycle.rising[-1]))
    if current >= 0:
        raise MeasureError(
            f"{settings.supply} averages {current:.4g} A; a source from vdd to ground "
            f"reads negative while it supplies the circuit")

    # DAC edge skew, rise minus fall
    delta = dac_skew(time, data[settings.dac], cycle, settings.dac_inverted)

    return [
        ("freq_mhz", cycle.mean_frequency * 1e-6),
        ("duty", duty),
        ("offset_mv", (duty - 0.5) * SPAN_V * 1e3),
        ("power_mw", -settings.vdd * current * 1e3),
        ("delta_ns", delta * 1e9),
    ]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
