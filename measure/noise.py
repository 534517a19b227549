# ------------------------------------------------------------------------------
# noise.py    Input-referred modulator noise from .noise runs
# ------------------------------------------------------------------------------

import sys

import numpy as np

from measure import MeasureError
from measure.common import parser, positive, resolve, run
from measure.table import read_table

PROG = "measure.noise"

GRID_POINTS = 4001
ALIAS_BLOCK = 64
COVER_TOLERANCE = 1e-6
REACH = 10


def arguments(argv):
    options = parser(PROG, "Input-referred noise of the modulator from .noise and .ac runs.")
    options.add_argument("--integrator", required=True,
                         help="integrator differential output noise density, V/rtHz")
    options.add_argument("--gain", required=True,
                         help="integrator |differential output / differential input|")
    options.add_argument("--comparator", required=True,
                         help="comparator noise at its latch and referred to its input, V/rtHz")
    options.add_argument("--f-low", type=positive, required=True, help="band start, Hz")
    options.add_argument("--f-high", type=positive, required=True, help="band end, Hz")
    time_constant = options.add_mutually_exclusive_group(required=True)
    time_constant.add_argument("--rc", type=positive,
                               help="integrator time constant Rin C at the corner, s")
    time_constant.add_argument("--rc-at", type=positive,
                               help="take Rin C from the integrator gain 1/(2 pi f RC) "
                                    "at this frequency, Hz")
    options.add_argument("--f-lc", type=positive, required=True,
                         help="limit-cycle frequency; trip-level noise is sampled at "
                              "twice this rate, Hz")
    options.add_argument("--f-lc-range", type=positive,
                         help="a second limit-cycle frequency, the lowest over the input "
                              "range, folded the same way for the vn_range figures, Hz")
    options.add_argument("--integrator-column", default="onoise_spectrum")
    options.add_argument("--gain-column", default="gain_mag")
    options.add_argument("--comparator-column", default="inoise_spectrum")
    options.add_argument("--comparator-output-column", default="onoise_spectrum")
    return options.parse_args(argv)


class PowerCurve:
    """Square of a record, interpolated in log-log and zero outside its band."""

    def __init__(self, path, frequency, density):
        if (frequency <= 0).any() or (density <= 0).any():
            raise MeasureError(f"{path}: frequency and density must be positive")
        self.low = frequency[0]
        self.high = frequency[-1]
        self.log_frequency = np.log(frequency)
        self.log_power = 2 * np.log(density)

    def __call__(self, frequency, above=0.0):
        inside = ((frequency >= self.low * (1 - COVER_TOLERANCE))
                  & (frequency <= self.high * (1 + COVER_TOLERANCE)) & (frequency > above))
        result = np.zeros_like(frequency)
        result[inside] = np.exp(np.interp(np.log(frequency[inside]), self.log_frequency,
                                          self.log_power))
        return result


def load(folder, name, column, low, high):
    path = resolve(folder, name)
    data = read_table(path, [column], scale="frequency")
    frequency = data["frequency"]
    if frequency[0] > low * (1 + COVER_TOLERANCE) or frequency[-1] < high * (1 - COVER_TOLERANCE):
        raise MeasureError(
            f"{path}: covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
            f"needs {low:.4g} to {high:.4g} Hz")
    return PowerCurve(path, frequency, data[column])


def trapezoid(frequency, value):
    return float(np.sum(np.diff(frequency) * (value[1:] + value[:-1]) / 2))


def main(argv):
    settings = arguments(argv)
    low, high, f_lc = settings.f_low, settings.f_high, settings.f_lc
    if low >= high:
        raise MeasureError("--f-low must lie below --f-high")
    if high >= f_lc:
        raise MeasureError("the band must end below the limit-cycle frequency")
    f_range = settings.f_lc_range
    if f_range is not None and high >= f_range:
        raise MeasureError("--f-lc-range must lie above the band end")

    # Records; both trip-level densities must reach well past the sampling rate to fold
    reach = REACH * max(f_lc, f_range or f_lc)
    integrator = load(settings.dir, settings.integrator, settings.integrator_column, low, reach)
    comparator = load(settings.dir, settings.comparator, settings.comparator_column, low, reach)
    latch = load(settings.dir, settings.comparator, settings.comparator_output_column, low, reach)
    gain = load(settings.dir, settings.gain, settings.gain_column, low, high)

    # Time constant, given or from the integrator's own gain at this corner
    if settings.rc is not None:
        rc = settings.rc
    else:
        if not low <= settings.rc_at <= high:
            raise MeasureError("--rc-at must lie inside the band")
        at = np.array([settings.rc_at])
        rc = float(1 / (2 * np.pi * settings.rc_at * np.sqrt(gain(at)[0])))

    grid = np.geomspace(low, high, GRID_POINTS)
    shaping = (2 * np.pi * grid * rc) ** 2

    # The comparator passes trip-level noise only within its own bandwidth, so
    # every density at its input is weighted by its gain against the gain at f-low
    reference = latch(np.array([low]))[0] / comparator(np.array([low]))[0]

    def weight(frequency):
        result = np.zeros_like(frequency)
        inside = comparator(frequency) > 0
        result[inside] = latch(frequency[inside]) / comparator(frequency[inside]) / reference
        return result

    # Integrator noise referred to the input through its own gain
    vn_int = np.sqrt(trapezoid(grid, integrator(grid) / gain(grid)))

    # Trip-level noise: the comparator's own, plus the integrator's above the
    # limit-cycle frequency, sampled at every edge and folded into the band. The
    # integrator's part below it is signal-band noise already counted above.
    def fold(limit_cycle):
        def trip_level(frequency):
            return ((comparator(frequency) + integrator(frequency, above=limit_cycle))
                    * weight(frequency))

        rate = 2 * limit_cycle
        last = int(np.ceil(max(comparator.high, integrator.high) / rate))
        folded = np.zeros_like(grid)
        for first in range(0, last + 1, ALIAS_BLOCK):
            k = np.arange(first, min(first + ALIAS_BLOCK, last + 1))[:, None]
            folded += trip_level(k * rate + grid).sum(axis=0)
            folded += trip_level((k + 1) * rate - grid).sum(axis=0)
        return np.sqrt(trapezoid(grid, folded * shaping))

    vn_cmp = fold(f_lc)
    vn_cmp_unfolded = np.sqrt(trapezoid(grid, comparator(grid) * shaping))

    figures = [
        ("rc_ns", rc * 1e9),
        ("vn_int_uvrms", vn_int * 1e6),
        ("vn_cmp_uvrms", vn_cmp * 1e6),
        ("vn_cmp_unfolded_uvrms", vn_cmp_unfolded * 1e6),
        ("vn_uvrms", np.hypot(vn_int, vn_cmp) * 1e6),
    ]

    # Slowest limit cycle over the input range
    if f_range is not None:
        vn_cmp_range = fold(f_range)
        figures += [
            ("vn_cmp_range_uvrms", vn_cmp_range * 1e6),
            ("vn_range_uvrms", np.hypot(vn_int, vn_cmp_range) * 1e6),
        ]
    return figures


if __name__ == "__main__":
    sys.exit(run(PROG, main))
