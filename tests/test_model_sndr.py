# ------------------------------------------------------------------------------
# test_model_sndr.py    SNDR from edge times on known pulse trains
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure import MeasureError
from measure.sndr import analyse, pulses

CARRIER = 5e6
TONE    = 100e3
BAND    = 500e3
START   = 2e-6
RECORD  = 100e-6


def natural_pwm(duty, stop=START + RECORD, first=13.7e-9):
    # Trailing-edge PWM, naturally sampled: each pulse rises on the carrier and
    # falls where the carrier's ramp meets duty(t). Its band holds duty(t)
    # exactly; the rest lies around the carrier and its harmonics.
    period = 1 / CARRIER
    rising = np.arange(first, stop + period, period)
    low, high = rising.copy(), rising + period
    for _ in range(80):
        middle = (low + high) / 2
        below = (middle - rising) / period < duty(middle)
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return rising, (low + high) / 2


def two_tones(mean, amplitude, error):
    def duty(time):
        return (mean + amplitude * np.sin(2 * np.pi * TONE * time + 0.3)
                + error * np.sin(2 * np.pi * 3 * TONE * time + 1.1))
    return duty


def square(duty_cycle, stop=START + RECORD, first=0.37e-6):
    rising = np.arange(first, stop + 1 / TONE, 1 / TONE)
    return rising, rising + duty_cycle / TONE


# ==============================================================================
# Known answers
# ==============================================================================

def test_tone_against_known_error():
    # 0.25 of duty at 100 kHz against 2.5e-4 at 300 kHz is 60 dB
    rising, falling = natural_pwm(two_tones(0.4, 0.25, 2.5e-4))
    result = analyse(rising, falling, START, START + RECORD, TONE, BAND)
    assert result.sndr_db == pytest.approx(60.0, abs=0.02)
    assert result.amplitude == pytest.approx(0.25, abs=1e-4)
    assert result.mean == pytest.approx(0.4, abs=1e-4)
    assert result.pulses == pytest.approx(RECORD * CARRIER, abs=1)
    assert result.bins == 50 - 4 - 9


def test_disturbance_at_the_record_ends_is_windowed_away():
    # A start-up burst of wide pulses in the first and last 0.3 us
    quiet = two_tones(0.4, 0.25, 2.5e-4)

    def duty(time):
        edge = (time < START + 0.3e-6) | (time > START + RECORD - 0.3e-6)
        return np.where(edge, 0.9, quiet(time))

    rising, falling = natural_pwm(duty)
    result = analyse(rising, falling, START, START + RECORD, TONE, BAND)
    assert result.sndr_db == pytest.approx(60.0, abs=0.05)


def test_doubled_error_costs_6_db():
    rising, falling = natural_pwm(two_tones(0.4, 0.25, 5e-4))
    result = analyse(rising, falling, START, START + RECORD, TONE, BAND)
    assert result.sndr_db == pytest.approx(20 * np.log10(500), abs=0.02)


def test_clean_tone_is_far_above_the_row():
    rising, falling = natural_pwm(two_tones(0.5, 0.25, 0.0))
    result = analyse(rising, falling, START, START + RECORD, TONE, BAND)
    assert result.sndr_db > 100


def test_square_wave_harmonics():
    # Duty 0.25 at 100 kHz: harmonic n has amplitude 2 sin(n pi D) / (n pi), so
    # up to 450 kHz the noise is the 2nd and 3rd, and the 4th is missing
    rising, falling = square(0.25)
    result = analyse(rising, falling, START, START + RECORD, TONE, 450e3)
    signal = np.sin(np.pi / 4) ** 2
    noise = np.sin(np.pi / 2) ** 2 / 4 + np.sin(3 * np.pi / 4) ** 2 / 9
    assert result.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=1e-3)
    assert result.amplitude == pytest.approx(2 / np.pi * np.sin(np.pi / 4), rel=1e-4)
    assert result.mean == pytest.approx(0.25, abs=1e-4)


def test_swapped_edges_read_as_the_complement():
    rising, falling = natural_pwm(two_tones(0.4, 0.25, 2.5e-4))
    straight = analyse(rising, falling, START, START + RECORD, TONE, BAND)
    swapped = analyse(falling, rising, START, START + RECORD, TONE, BAND)
    assert swapped.mean == pytest.approx(0.6, abs=1e-4)
    assert swapped.sndr_db == pytest.approx(straight.sndr_db, abs=0.01)


def test_window_starts_inside_a_pulse():
    # First edge in the record is a falling one
    rising, falling = square(0.25, first=1.9e-6)
    assert rising[0] < START < falling[0]
    result = analyse(rising, falling, START, START + RECORD, TONE, 450e3)
    signal = np.sin(np.pi / 4) ** 2
    noise = np.sin(np.pi / 2) ** 2 / 4 + np.sin(3 * np.pi / 4) ** 2 / 9
    assert result.sndr_db == pytest.approx(10 * np.log10(signal / noise), abs=1e-3)


def test_pulses_clipped_to_the_window():
    begin, end = pulses([1.0, 3.0, 5.0], [2.0, 4.0, 6.0], 1.5, 5.5)
    assert begin.tolist() == [1.5, 3.0, 5.0]
    assert end.tolist() == [2.0, 4.0, 5.5]


def test_train_that_starts_high():
    begin, end = pulses([3.0], [2.0, 4.0], 0.0, 10.0)
    assert begin.tolist() == [0.0, 3.0]
    assert end.tolist() == [2.0, 4.0]


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_edges_that_do_not_alternate_fail():
    with pytest.raises(MeasureError, match="do not alternate"):
        pulses([1.0, 2.0], [3.0, 4.0], 0.0, 10.0)


def test_unsorted_edges_fail():
    with pytest.raises(MeasureError, match="rising edge times do not increase"):
        pulses([3.0, 1.0], [2.0, 4.0], 0.0, 10.0)


def test_garbled_edge_fails():
    with pytest.raises(MeasureError, match="not a list of numbers"):
        pulses([1.0, np.nan], [2.0, 4.0], 0.0, 10.0)


def test_missing_edges_fail():
    with pytest.raises(MeasureError, match="no edges"):
        pulses([], [], 0.0, 10.0)


def test_empty_window_fails():
    with pytest.raises(MeasureError, match="is empty"):
        pulses([1.0], [2.0], 5.0, 5.0)


def test_tone_too_close_to_dc_fails():
    rising, falling = square(0.25)
    with pytest.raises(MeasureError, match="bins from DC"):
        analyse(rising, falling, START, START + 20e-6, TONE, BAND)


def test_tone_outside_the_band_fails():
    rising, falling = square(0.25)
    with pytest.raises(MeasureError, match="not inside"):
        analyse(rising, falling, START, START + RECORD, TONE, 120e3)


def test_record_with_one_pulse_fails():
    with pytest.raises(MeasureError, match="fewer than two pulses"):
        analyse([0.0], [10.0], 2.0, 3.0, 10.0, 50.0)
