# ------------------------------------------------------------------------------
# test_edges.py    Crossings, periods and window averages
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.edges import crossings, periods, window_mean
from measure.table import read_table

CASES = Path(__file__).parent / "cases"


# ==============================================================================
# Crossings
# ==============================================================================

def test_crossing_of_ngspice_ramp():
    # The source ramps 0 to 1 V from 10 to 11 ns, so it passes 0.5 V at 10.5 ns
    data = read_table(CASES / "wrdata_tran.txt")
    rising = crossings(data["time"], data["v(in)"], 0.5, "rising")
    np.testing.assert_allclose(rising, [10.5e-9], rtol=1e-8)
    assert len(crossings(data["time"], data["v(in)"], 0.5, "falling")) == 0


def test_rising_and_falling_apart(records):
    time = records.grid(1e-6, 0.08e-9)
    rising, falling = records.edges(4.93e6, 0.37, 1e-6)
    wave = records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)
    np.testing.assert_allclose(crossings(time, wave, 0.9, "rising"), rising, rtol=0, atol=1e-15)
    np.testing.assert_allclose(crossings(time, wave, 0.9, "falling"), falling, rtol=0, atol=1e-15)


def test_unknown_direction_fails():
    with pytest.raises(MeasureError, match="neither"):
        crossings([0, 1], [0, 1], 0.5, "up")


# ==============================================================================
# Periods
# ==============================================================================

def test_frequency_and_duty(records):
    time = records.grid(3e-6, 0.08e-9)
    rising, falling = records.edges(4.93e6, 0.37, 3e-6)
    wave = records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)
    cycle = periods(time, wave, 1e-6, 5)
    assert cycle.rising[0] >= 1e-6
    assert cycle.rising[0] == pytest.approx(rising[rising >= 1e-6][0], abs=1e-15)
    assert cycle.count == 9
    np.testing.assert_allclose(cycle.frequency, 4.93e6, rtol=1e-9)
    np.testing.assert_allclose(cycle.duty, 0.37, rtol=1e-9)
    assert cycle.mean_frequency == pytest.approx(4.93e6, rel=1e-9)
    assert cycle.mean_duty == pytest.approx(0.37, rel=1e-9)
    assert cycle.level == pytest.approx(0.9)


def test_duty_follows_each_period(records):
    time = records.grid(2e-6, 0.08e-9)
    rising = np.cumsum([50e-9, 180e-9, 220e-9, 200e-9, 260e-9, 190e-9, 210e-9])
    duty = np.array([0.3, 0.6, 0.5, 0.7, 0.45, 0.55])
    falling = rising[:-1] + duty * np.diff(rising)
    wave = records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)
    cycle = periods(time, wave, 0.0, 3)
    np.testing.assert_allclose(cycle.duty, duty, rtol=1e-9)
    np.testing.assert_allclose(cycle.period, np.diff(rising), rtol=1e-9)


def test_too_few_periods_fail(records):
    time = records.grid(3e-6, 0.08e-9)
    rising, falling = records.edges(4.93e6, 0.5, 3e-6)
    wave = records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)
    with pytest.raises(MeasureError, match="only 4 complete periods"):
        periods(time, wave, 2.0e-6, 5)


def test_glitch_splits_period(records):
    time = records.grid(1e-6, 0.08e-9)
    rising = np.array([0.1e-6, 0.3e-6, 0.5e-6, 0.7e-6])
    falling = np.array([0.2e-6, 0.42e-6, 0.62e-6])
    wave = records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)
    wave[(time > 0.40e-6) & (time < 0.41e-6)] = 0.0
    cycle = periods(time, wave, 0.0, 1)
    assert cycle.count == 4
    np.testing.assert_allclose(cycle.high, [0.1e-6, 0.1e-6, 0.01e-6, 0.12e-6], atol=0.1e-9)


def test_flat_signal_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError, match="does not switch"):
        periods(time, np.full_like(time, 1.8), 0.0, 1)


def test_settle_past_record_fails():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError, match="ends before"):
        periods(time, np.sin(time * 3e7), 2e-6, 1)


# ==============================================================================
# Window averages
# ==============================================================================

def test_window_mean_of_ramp():
    # Trapezoids are exact on a straight line, whatever the limits
    time = np.array([0.0, 0.3, 0.35, 1.0, 1.7, 2.0])
    value = 2 * time + 1
    mean = window_mean(time, value, [0.1, 0.32, 0.0], [1.9, 0.34, 2.0])
    np.testing.assert_allclose(mean, [3.0, 1.66, 3.0], rtol=1e-12)


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="outside"):
        window_mean([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)
