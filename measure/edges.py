# ------------------------------------------------------------------------------
# edges.py    Threshold crossings and per-period frequency and duty
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from measure import MeasureError


def crossings(time, value, level, direction):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value < level
    if direction == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif direction == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise MeasureError(f"edge direction '{direction}' is neither rising nor falling")
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) * (time[index + 1] - time[index]) / (after - before)


def integral(time, value, points):
    """Running trapezoidal integral of value from time[0], at each of points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    points = np.asarray(points, dtype=float)
    if (points < time[0]).any() or (points > time[-1]).any():
        raise MeasureError("integration limit outside the record")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    index = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    at = np.interp(points, time, value)
    return running[index] + (points - time[index]) * (value[index] + at) / 2


def window_mean(time, value, start, stop):
    start = np.asarray(start, dtype=float)
    stop = np.asarray(stop, dtype=float)
    return (integral(time, value, stop) - integral(time, value, start)) / (stop - start)


@dataclass(frozen=True)
class Periods:
    rising: np.ndarray
    falling: np.ndarray
    level: float

    @property
    def start(self):
        return self.rising[:-1]

    @property
    def stop(self):
        return self.rising[1:]

    @property
    def period(self):
        return np.diff(self.rising)

    @property
    def high(self):
        return self.falling - self.start

    @property
    def frequency(self):
        return 1 / self.period

    @property
    def duty(self):
        return self.high / self.period

    @property
    def count(self):
        return len(self.falling)

    @property
    def span(self):
        return self.rising[-1] - self.rising[0]

    # Whole-window figures, as a counter over the same periods would see them
    @property
    def mean_frequency(self):
        return self.count / self.span

    @property
    def mean_duty(self):
        return self.high.sum() / self.span


def periods(time, value, settle, minimum, level=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    after = value[time >= settle]
    if len(after) < 2:
        raise MeasureError(f"record ends before the settle time {settle:g} s")

    # Threshold
    if level is None:
        low, high = after.min(), after.max()
        if high - low <= 1e-3 * max(abs(high), abs(low), 1.0):
            raise MeasureError(f"signal does not switch after {settle:g} s")
        level = (low + high) / 2

    # Complete periods from the first rising edge after settling
    rising = crossings(time, value, level, "rising")
    falling = crossings(time, value, level, "falling")
    rising = rising[rising >= settle]
    if len(rising) < 2:
        raise MeasureError(
            f"no complete period after {settle:g} s (level {level:g})")

    # Crossings of one level alternate, so each period holds one falling edge
    falling = falling[(falling > rising[0]) & (falling < rising[-1])]
    if len(falling) < minimum:
        raise MeasureError(
            f"only {len(falling)} complete periods after {settle:g} s, {minimum} needed")
    return Periods(rising=rising, falling=falling, level=float(level))
