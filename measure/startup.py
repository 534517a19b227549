# ------------------------------------------------------------------------------
# startup.py    Start-up settling of the bias and the limit cycle
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError
from measure.common import count, parser, positive, resolve, run
from measure.edges import periods
from measure.settle import settle_time
from measure.table import read_table

PROG = "measure.startup"


def arguments(argv):
    options = parser(PROG, "Settling after a fast supply ramp of the loop and a slow "
                           "ramp of the bias generator alone.")
    options.add_argument("--loop", required=True, help="whole-loop record after the fast ramp")
    options.add_argument("--bias", required=True, help="bias-alone record after the slow ramp")
    options.add_argument("--loop-ramp-us", type=positive, required=True,
                         help="end of the loop's supply ramp, us")
    options.add_argument("--bias-ramp-us", type=positive, required=True,
                         help="end of the bias generator's supply ramp, us")
    options.add_argument("--current", action="append", required=True,
                         help="bias current column, present in both records")
    options.add_argument("--pwm", default="v(pwm)", help="pwm column of the loop record")
    options.add_argument("--final-us", type=positive, default=1.5,
                         help="closing stretch of each record that gives the final values, us")
    options.add_argument("--tolerance", type=positive, default=0.05,
                         help="relative band around the final value")
    options.add_argument("--min-periods", type=count, default=4,
                         help="limit-cycle periods needed in the closing stretch")
    return options.parse_args(argv)


def closing_mean(time, value, stretch):
    tail = time >= time[-1] - stretch
    if tail.sum() < 2:
        raise MeasureError("the closing stretch holds fewer than two points")
    return float(np.trapezoid(value[tail], time[tail]) / (time[tail][-1] - time[tail][0]))


def period_settling(record, settings, ramp, stretch, name):
    time = record["time"]
    closing = periods(time, record[settings.pwm], time[-1] - stretch, settings.min_periods)
    final_period = float(np.mean(closing.period))
    every = periods(time, record[settings.pwm], ramp, settings.min_periods,
                    level=closing.level)
    outside = np.flatnonzero(np.abs(every.period - final_period)
                             > settings.tolerance * final_period)
    settle = every.start[0] if len(outside) == 0 else every.stop[outside[-1]]
    closing_start = time[-1] - stretch
    if settle > closing_start:
        raise MeasureError(
            f"the limit-cycle period of the {name} record settles only at "
            f"{settle * 1e6:.4g} us, inside its closing stretch from "
            f"{closing_start * 1e6:.4g} us")
    return max(float(settle) - ramp, 0.0), final_period


def main(argv):
    settings = arguments(argv)
    stretch = settings.final_us * 1e-6
    loop_ramp = settings.loop_ramp_us * 1e-6
    bias_ramp = settings.bias_ramp_us * 1e-6
    loop = read_table(resolve(settings.dir, settings.loop), [*settings.current, settings.pwm],
                      scale="time")
    bias = read_table(resolve(settings.dir, settings.bias), settings.current, scale="time")
    for name, record, ramp in (("loop", loop, loop_ramp), ("bias", bias, bias_ramp)):
        if record["time"][-1] - stretch <= ramp:
            raise MeasureError(f"the {name} record ends before its ramp and closing stretch")

    figures = []

    # Limit-cycle period, against the closing stretch's mean period. A record
    # that settles only inside that stretch is refused, because the stretch then
    # gives no final value.
    time = loop["time"]
    closing_start = time[-1] - stretch
    period_settle, final_period = period_settling(loop, settings, loop_ramp, stretch, "loop")
    figures.append(("period_settle_us", period_settle * 1e6))
    figures.append(("final_freq_mhz", 1e-6 / final_period))
    latest = period_settle

    # Each bias current: the loop's own final value is the reference for both
    # records, so a bias generator that rests in a wrong state never settles
    for index, name in enumerate(settings.current):
        reference = closing_mean(time, loop[name], stretch)
        in_loop = settle_time(time, loop[name], reference, settings.tolerance, loop_ramp)
        if in_loop > closing_start:
            raise MeasureError(
                f"{name} settles only at {in_loop * 1e6:.4g} us, inside the loop "
                f"record's closing stretch from {closing_start * 1e6:.4g} us")
        try:
            alone = settle_time(bias["time"], bias[name], reference, settings.tolerance,
                                bias_ramp)
        except MeasureError as error:
            raise MeasureError(
                f"{name} of the bias generator alone never comes within "
                f"{settings.tolerance:g} of its value in the running loop ({error})") from None
        alone_final = closing_mean(bias["time"], bias[name], stretch)
        figures.append((f"current_{index}_ua", reference * 1e6))
        figures.append((f"current_{index}_alone_error_pct",
                        100 * (alone_final - reference) / reference))
        latest = max(latest, in_loop - loop_ramp, alone - bias_ramp)

    figures.insert(0, ("settle_us", latest * 1e6))

    return figures


if __name__ == "__main__":
    sys.exit(run(PROG, main))
