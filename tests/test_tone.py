# ------------------------------------------------------------------------------
# test_tone.py    Per-period transfer on a synthetic tone record
# ------------------------------------------------------------------------------

import numpy as np
import pytest

AMPLITUDE = 0.25
TONE      = 1e6
PHASE     = 0.4
PERIOD    = 200e-9
STOP      = 5e-6


def tone_average(start, stop):
    omega = 2 * np.pi * TONE
    return AMPLITUDE * (np.cos(omega * start + PHASE) - np.cos(omega * stop + PHASE)) \
        / (omega * (stop - start))


def write_record(records, path, error=lambda index: 0.0):
    # Uneven periods, each with the duty that its own input average asks for
    lengths = PERIOD * (1 + 0.2 * np.sin(np.arange(40) * 1.3))
    rising = 21.3e-9 + np.concatenate(([0.0], np.cumsum(lengths)))
    rising = rising[rising < STOP]
    duty = 0.5 + tone_average(rising[:-1], rising[1:])
    duty += np.array([error(index) for index in range(len(duty))])
    falling = rising[:-1] + duty * np.diff(rising)

    time = records.grid(STOP, 0.08e-9)
    vin = AMPLITUDE * np.sin(2 * np.pi * TONE * time + PHASE)
    records.write(path, {
        "time": time,
        "v(pwm)": records.square(time, rising, falling, 0.0, 1.8, 0.2e-9),
        "v(inp)": 0.9 + vin / 2,
        "v(inn)": 0.9 - vin / 2,
    })
    return path.name, rising


def arguments(name):
    return ["--file", name, "--settle-us", "0.5", "--min-periods", "10"]


def test_exact_transfer(records, command, run_folder):
    name, _ = write_record(records, run_folder / "tone.txt")
    result = command("tone", arguments(name))
    assert result.code == 0, result.err
    assert result.figures["error_pct_fs"] == pytest.approx(0.0, abs=1e-5)
    assert result.figures["error_max_pct_fs"] == pytest.approx(0.0, abs=1e-5)
    assert result.figures["periods"] == 21


def test_known_error(records, command, run_folder):
    # 0.7% FS on even periods and 0.1% FS on odd ones
    def error(index):
        return 0.004 + 0.003 * (-1) ** index

    name, rising = write_record(records, run_folder / "tone.txt", error)
    result = command("tone", arguments(name))
    assert result.code == 0, result.err
    measured = [error(index) for index in range(len(rising) - 1) if rising[index] >= 0.5e-6]
    assert len(measured) == result.figures["periods"]
    rms = np.sqrt(np.mean(np.square(measured))) * 100
    assert rms == pytest.approx(0.4884, abs=1e-4)
    assert result.figures["error_pct_fs"] == pytest.approx(rms, abs=1e-5)
    assert result.figures["error_max_pct_fs"] == pytest.approx(0.7, abs=1e-5)


def test_swapped_inputs_show(records, command, run_folder):
    name, _ = write_record(records, run_folder / "tone.txt")
    result = command("tone", arguments(name) + ["--inp", "v(inn)", "--inn", "v(inp)"])
    assert result.code == 0, result.err
    assert result.figures["error_pct_fs"] > 10


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(command):
    result = command("tone", arguments("tone.txt"))
    assert result.code == 1
    assert "no such file" in result.err


def test_garbled_row_fails(records, command, run_folder):
    path = run_folder / "tone.txt"
    write_record(records, path)
    lines = path.read_text().splitlines()
    lines[1000] = lines[1000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = command("tone", arguments(path.name))
    assert result.code == 1
    assert "line 1001 holds" in result.err


def test_missing_column_fails(records, command, run_folder):
    name, _ = write_record(records, run_folder / "tone.txt")
    result = command("tone", arguments(name) + ["--inn", "v(inm)"])
    assert result.code == 1
    assert "no column 'v(inm)'" in result.err


def test_too_few_periods_fail(records, command, run_folder):
    name, _ = write_record(records, run_folder / "tone.txt")
    result = command("tone", ["--file", name, "--settle-us", "1.0"])
    assert result.code == 1
    assert "20 needed" in result.err
