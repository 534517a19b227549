# ------------------------------------------------------------------------------
# loop.py    Phase margin and unity-gain frequency of loop gains
# ------------------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np

from measure import MeasureError
from measure.common import parser, resolve, run
from measure.table import read_table

PROG = "measure.loop"


def pair(text):
    name, separator, figure = text.rpartition("=")
    if not separator or not name or not re.fullmatch(r"[A-Za-z_]\w*", figure):
        raise argparse.ArgumentTypeError(f"'{text}' is not FILE=FIGURE")
    return name, figure


def arguments(argv):
    options = parser(PROG, "Phase margin at the upper 0 dB crossing of a loop gain T, "
                           "where positive T is negative feedback (Tian probe).")
    options.add_argument("pairs", type=pair, nargs="+", metavar="FILE=FIGURE",
                         help="loop-gain record and the figure it gives; a figure named "
                              "more than once reports its smallest margin")
    options.add_argument("--re", default="t_re", help="real part column")
    options.add_argument("--im", default="t_im", help="imaginary part column")
    return options.parse_args(argv)


def margin(frequency, gain):
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] < 1:
        raise MeasureError(f"|T| starts below 1 ({magnitude[0]:.4g})")
    if magnitude[-1] >= 1:
        raise MeasureError(f"|T| is still {magnitude[-1]:.4g} at the end of the sweep")

    # Highest fall through 1, interpolated in log f against log |T|
    falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    index = falls[-1]
    log_frequency = np.log(frequency[index:index + 2])
    log_magnitude = np.log(magnitude[index:index + 2])
    share = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    crossing = np.exp(log_frequency[0] + share * (log_frequency[1] - log_frequency[0]))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])

    # A loop whose phase rises through 0 on its way to the crossing (a right
    # half-plane pole, say) unwraps to a lead; one full turn is taken off, so
    # that the margin is the angle to -180 degrees rather than over 180.
    if phase_at <= -360:
        raise MeasureError(f"the phase at the crossing is {phase_at:.4g} deg, past a full turn")
    if phase_at > 0:
        phase_at -= 360
    return 180 + phase_at, crossing


def main(argv):
    settings = arguments(argv)
    worst = {}
    for name, figure in settings.pairs:
        path = resolve(settings.dir, name)
        data = read_table(path, [settings.re, settings.im], scale="frequency")
        if (data["frequency"] <= 0).any():
            raise MeasureError(f"{path}: frequency must be positive")
        try:
            result = margin(data["frequency"], data[settings.re] + 1j * data[settings.im])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        if figure not in worst or result[0] < worst[figure][0]:
            worst[figure] = result

    figures = []
    for figure, (phase_margin, crossing) in worst.items():
        figures += [(figure, phase_margin), (f"{figure}_ugf_mhz", crossing * 1e-6)]
    return figures


if __name__ == "__main__":
    sys.exit(run(PROG, main))
