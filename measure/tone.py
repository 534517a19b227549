# ------------------------------------------------------------------------------
# tone.py    Per-period duty against the period-averaged tone input
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure.common import count, ideal_duty, non_negative, parser, resolve, run
from measure.edges import periods, window_mean
from measure.table import read_table

PROG = "measure.tone"


def arguments(argv):
    options = parser(PROG, "Transfer error of the modulator on a tone record.")
    options.add_argument("--file", required=True, help="wrdata record of the transient")
    options.add_argument("--settle-us", type=non_negative, required=True,
                         help="start of the measured window, us")
    options.add_argument("--pwm", default="v(pwm)", help="modulator output column")
    options.add_argument("--inp", default="v(inp)", help="positive input column")
    options.add_argument("--inn", default="v(inn)", help="negative input column")
    options.add_argument("--level", type=float,
                         help="pwm threshold, V (default: halfway between its extremes)")
    options.add_argument("--min-periods", type=count, default=20,
                         help="fewest complete periods accepted")
    return options.parse_args(argv)


def main(argv):
    settings = arguments(argv)
    data = read_table(resolve(settings.dir, settings.file),
                      [settings.pwm, settings.inp, settings.inn], scale="time")
    time = data["time"]
    cycle = periods(time, data[settings.pwm], settings.settle_us * 1e-6,
                    settings.min_periods, settings.level)

    # Input averaged between the rising edges that bound each period
    vin = window_mean(time, data[settings.inp] - data[settings.inn], cycle.start, cycle.stop)
    error = cycle.duty - ideal_duty(vin)

    return [
        ("error_pct_fs", np.sqrt(np.mean(error ** 2)) * 100),
        ("error_max_pct_fs", np.abs(error).max() * 100),
        ("periods", int(cycle.count)),
    ]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
