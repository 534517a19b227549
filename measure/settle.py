# ------------------------------------------------------------------------------
# settle.py    Settling time into a relative band
# ------------------------------------------------------------------------------

import numpy as np

from measure import MeasureError


def settle_time(time, value, final, tolerance, start):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and value must be equal one-dimensional records")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    if not tolerance > 0 or final == 0:
        raise MeasureError("a relative band needs a positive tolerance and a non-zero final value")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} lies outside the record")
    band = tolerance * abs(final)

    # Record from start, with the value at start interpolated
    later = time > start
    at_start = np.interp(start, time, value)
    time = np.concatenate(([start], time[later]))
    value = np.concatenate(([at_start], value[later]))
    outside = np.flatnonzero(np.abs(value - final) > band)
    if len(outside) == 0:
        return float(start)
    last = outside[-1]
    if last == len(value) - 1:
        raise MeasureError(f"still outside {tolerance:g} of {final:g} at the end of the record")

    # Interpolate where the last excursion re-enters the band
    edge = final + band if value[last] > final else final - band
    step = (edge - value[last]) / (value[last + 1] - value[last])
    return float(time[last] + step * (time[last + 1] - time[last]))
