# ------------------------------------------------------------------------------
# test_loop.py    Phase margin at the upper 0 dB crossing
# ------------------------------------------------------------------------------

import numpy as np
import pytest

FREQUENCY = np.geomspace(1.0, 10e9, 1001)


def two_pole(gain, first, second):
    # T = A / ((s / w1) (1 + s / w2)), the OTA loop's usual shape
    def loop(frequency):
        s = 2j * np.pi * frequency
        return gain / ((s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))
    return loop


def two_pole_margin(gain, first, second):
    # |T| = 1 solves a quadratic in w^2
    product = gain * first
    crossing = np.sqrt(second ** 2 / 2 * (np.sqrt(1 + 4 * product ** 2 / second ** 2) - 1))
    return 90 - np.degrees(np.arctan(crossing / second)), crossing


def write_loop(records, path, loop, frequency=FREQUENCY):
    gain = loop(frequency)
    records.write(path, {"frequency": frequency, "t_re": gain.real, "t_im": gain.imag})
    return f"{path.name}"


def bisect(function, low, high):
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if function(middle) > 0 else (low, middle)
    return np.sqrt(low * high)


def test_two_pole_margins(records, command, run_folder):
    dm = write_loop(records, run_folder / "loop_dm.txt", two_pole(1.0, 40e6, 80e6))
    cm = write_loop(records, run_folder / "loop_cm.txt", two_pole(1.0, 20e6, 10e6))
    result = command("loop", [f"{dm}=pm_deg", f"{cm}=cm_pm_deg"])
    assert result.code == 0, result.err
    assert list(result.figures) == ["pm_deg", "pm_deg_ugf_mhz", "cm_pm_deg", "cm_pm_deg_ugf_mhz"]

    margin, crossing = two_pole_margin(1.0, 40e6, 80e6)
    assert margin == pytest.approx(65.53, abs=0.01)
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert result.figures["pm_deg_ugf_mhz"] == pytest.approx(crossing * 1e-6, rel=1e-3)
    margin, crossing = two_pole_margin(1.0, 20e6, 10e6)
    assert result.figures["cm_pm_deg"] == pytest.approx(margin, abs=0.02)
    assert result.figures["cm_pm_deg_ugf_mhz"] == pytest.approx(crossing * 1e-6, rel=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_repeated_figure_takes_worst(records, command, run_folder, order):
    names = [write_loop(records, run_folder / "good.txt", two_pole(1.0, 40e6, 80e6)),
             write_loop(records, run_folder / "poor.txt", two_pole(1.0, 40e6, 20e6))]
    result = command("loop", [f"{names[index]}=pm_deg" for index in order])
    assert result.code == 0, result.err
    margin, crossing = two_pole_margin(1.0, 40e6, 20e6)
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.02)
    assert result.figures["pm_deg_ugf_mhz"] == pytest.approx(crossing * 1e-6, rel=1e-3)


def test_highest_crossing_counts(records, command, run_folder):
    # A resonance lifts |T| back over 1 past the first crossing
    def loop(frequency):
        s = 2j * np.pi * frequency
        w0 = 2 * np.pi * 100e6
        return 2 * np.pi * 20e6 / s / (1 + s / (5 * w0) + (s / w0) ** 2) \
            * (1 + s / (2 * np.pi * 60e6))

    magnitude = np.abs(loop(FREQUENCY))
    assert ((magnitude[:-1] >= 1) & (magnitude[1:] < 1)).sum() == 2
    crossing = bisect(lambda frequency: np.abs(loop(frequency)) - 1, 100e6, 1e9)
    phase = np.degrees(np.unwrap(np.angle(loop(np.geomspace(1.0, crossing, 20001)))))[-1]

    name = write_loop(records, run_folder / "loop.txt", loop)
    result = command("loop", [f"{name}=pm_deg"])
    assert result.code == 0, result.err
    assert result.figures["pm_deg_ugf_mhz"] == pytest.approx(crossing * 1e-6, rel=1e-3)
    assert result.figures["pm_deg"] == pytest.approx(180 + phase, abs=0.3)


def test_unwrapped_past_minus_180(records, command, run_folder):
    # Three poles: the phase at the crossing lies beyond -180 degrees
    def loop(frequency):
        s = 2j * np.pi * frequency
        return 2 * np.pi * 100e6 / s / (1 + s / (2 * np.pi * 20e6)) / (1 + s / (2 * np.pi * 30e6))

    crossing = bisect(lambda frequency: np.abs(loop(frequency)) - 1, 1e6, 1e9)
    margin = 90 - np.degrees(np.arctan(crossing / 20e6) + np.arctan(crossing / 30e6))
    assert margin < -10
    name = write_loop(records, run_folder / "loop.txt", loop)
    result = command("loop", [f"{name}=pm_deg"])
    assert result.code == 0, result.err
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.05)


# ==============================================================================
# Loops that give no margin
# ==============================================================================

@pytest.mark.parametrize("gain, message", [
    (1e-3, "starts below 1"),
    (1e11, "still"),
])
def test_no_crossing_fails(records, command, run_folder, gain, message):
    name = write_loop(records, run_folder / "loop.txt", two_pole(gain, 1.0, 1e12))
    result = command("loop", [f"{name}=pm_deg"])
    assert result.code == 1
    assert message in result.err


def test_figure_name_checked(command):
    result = command("loop", ["loop.txt=pm deg"])
    assert result.code == 2


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(records, command, run_folder):
    name = write_loop(records, run_folder / "loop_dm.txt", two_pole(1.0, 40e6, 80e6))
    result = command("loop", [f"{name}=pm_deg", "loop_cm.txt=cm_pm_deg"])
    assert result.code == 1
    assert "loop_cm.txt: no such file" in result.err
    assert result.out == ""


def test_garbled_row_fails(records, command, run_folder):
    path = run_folder / "loop.txt"
    write_loop(records, path, two_pole(1.0, 40e6, 80e6))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace(" ", " ,", 2)
    path.write_text("\n".join(lines) + "\n")
    result = command("loop", ["loop.txt=pm_deg"])
    assert result.code == 1
    assert "line 301 holds" in result.err


def test_missing_column_fails(records, command, run_folder):
    path = run_folder / "loop.txt"
    gain = two_pole(1.0, 40e6, 80e6)(FREQUENCY)
    records.write(path, {"frequency": FREQUENCY, "t_re": gain.real, "t_imag": gain.imag})
    result = command("loop", ["loop.txt=pm_deg"])
    assert result.code == 1
    assert "no column 't_im'" in result.err


def synthetic(phase_start, phase_stop):
    # |T| falls from 100 to 0.01 over the sweep, the phase moves linearly in
    # log f, so the crossing sits at 100 kHz with the phase halfway
    def loop(frequency):
        position = np.log(frequency / FREQUENCY[0]) / np.log(FREQUENCY[-1] / FREQUENCY[0])
        magnitude = 100.0 ** (1 - 2 * position)
        phase = np.radians(phase_start + (phase_stop - phase_start) * position)
        return magnitude * np.exp(1j * phase)
    return loop


def test_phase_lead_is_taken_one_turn_down(records, command, run_folder):
    name = write_loop(records, run_folder / "loop.txt", synthetic(0.0, 400.0))
    result = command("loop", [f"{name}=pm_deg"])
    assert result.code == 0, result.err
    assert result.figures["pm_deg"] == pytest.approx(20.0, abs=0.5)
    assert result.figures["pm_deg_ugf_mhz"] == pytest.approx(0.1, rel=0.01)


def test_phase_past_a_full_turn_fails(records, command, run_folder):
    name = write_loop(records, run_folder / "loop.txt", synthetic(0.0, -800.0))
    result = command("loop", [f"{name}=pm_deg"])
    assert result.code != 0
    assert "full turn" in result.err
