# ------------------------------------------------------------------------------
# linearity.py    Duty against DC input, nonlinearity and transfer error
# ------------------------------------------------------------------------------

import argparse
import sys

import numpy as np

from measure import MeasureError
from measure.common import count, ideal_duty, join_values, non_negative, parser, resolve, run
from measure.edges import periods
from measure.table import read_table

PROG = "measure.linearity"


def point(text):
    vin, separator, name = text.partition(":")
    try:
        value = float(vin)
    except ValueError:
        value = None
    if not separator or not name or value is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not VIN:FILE")
    return value, name


def arguments(argv):
    joined = join_values(argv, "--vin")

    options = parser(PROG, "Duty of the modulator at DC inputs against the ideal transfer.")
    options.add_argument("--vin", type=point, action="append", required=True,
                         metavar="VIN:FILE",
                         help="differential DC input in V and its transient record; "
                              "give one per input")
    options.add_argument("--settle-us", type=non_negative, required=True,
                         help="start of the measured window, us")
    options.add_argument("--pwm", default="v(pwm)", help="modulator output column")
    options.add_argument("--level", type=float,
                         help="pwm threshold, V (default: halfway between its extremes)")
    options.add_argument("--min-periods", type=count, default=5,
                         help="fewest complete periods accepted in each record")
    return options.parse_args(joined)


def main(argv):
    settings = arguments(argv)
    vin = np.array([value for value, _ in settings.vin])
    if len(vin) < 3:
        raise MeasureError(f"{len(vin)} inputs given, at least three needed")
    if len(np.unique(vin)) != len(vin):
        raise MeasureError("an input voltage is given twice")

    # Duty at each input
    duty = []
    for _, name in settings.vin:
        path = resolve(settings.dir, name)
        data = read_table(path, [settings.pwm], scale="time")
        try:
            cycle = periods(data["time"], data[settings.pwm], settings.settle_us * 1e-6,
                            settings.min_periods, settings.level)
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        duty.append(cycle.mean_duty)
    duty = np.array(duty)

    # Deviation from the best-fit line and from the ideal transfer, in % FS
    slope, intercept = np.polyfit(vin, duty, 1)
    inl = np.abs(duty - (slope * vin + intercept)).max() * 100
    error = np.abs(duty - ideal_duty(vin)).max() * 100

    figures = [("inl_pct_fs", inl), ("error_pct_fs", error)]
    figures += [(f"duty_{index}", value) for index, value in enumerate(duty)]
    return figures


if __name__ == "__main__":
    sys.exit(run(PROG, main))
