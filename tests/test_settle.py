# ------------------------------------------------------------------------------
# test_settle.py    Settling time into a relative band
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.settle import settle_time


def test_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 2.0 * (1 - np.exp(-time / 1e-6))
    assert settle_time(time, value, 2.0, 0.05, 0.0) == pytest.approx(1e-6 * np.log(20), rel=1e-6)


def test_last_excursion_counts():
    time = np.arange(6.0)
    value = np.array([0.0, 0.5, 1.2, 0.9, 1.03, 1.0])
    assert settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(3 + 0.05 / 0.13)


def test_excursion_above_band():
    time = np.arange(5.0)
    value = np.array([0.0, 0.9, 1.2, 1.01, 1.0])
    assert settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(2 + 0.15 / 0.19)


def test_negative_final_value():
    time = np.arange(4.0)
    value = np.array([0.0, -1.5, -2.05, -2.0])
    assert settle_time(time, value, -2.0, 0.05, 0.0) == pytest.approx(1 + 0.4 / 0.55)


def test_already_settled_at_start():
    time = np.linspace(0, 1, 11)
    value = np.where(time < 0.35, 0.0, 1.0)
    assert settle_time(time, value, 1.0, 0.01, 0.45) == pytest.approx(0.45)


def test_start_between_samples():
    # Only the part after start counts, with the value at start interpolated
    time = np.arange(4.0)
    value = np.array([0.0, 0.0, 2.0, 1.0])
    assert settle_time(time, value, 1.0, 0.1, 1.5) == pytest.approx(2 + 0.9)


def test_never_settles():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="end of the record"):
        settle_time(time, 1 + 0.2 * np.cos(40 * time), 1.0, 0.05, 0.0)


@pytest.mark.parametrize("final, tolerance, start", [(0.0, 0.05, 0.0), (1.0, 0.0, 0.0),
                                                     (1.0, 0.05, 2.0)])
def test_bad_settings_fail(final, tolerance, start):
    with pytest.raises(MeasureError):
        settle_time([0.0, 1.0], [1.0, 1.0], final, tolerance, start)


def test_unequal_records_fail():
    with pytest.raises(MeasureError, match="equal"):
        settle_time([0.0, 1.0, 2.0], [1.0, 1.0], 1.0, 0.05, 0.0)
