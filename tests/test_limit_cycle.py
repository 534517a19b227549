# ------------------------------------------------------------------------------
# test_limit_cycle.py    Limit-cycle figures on synthetic records
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

FREQUENCY = 4.93e6
DUTY      = 0.5023
STOP      = 4e-6
VDD       = 1.8
IDLE      = 700e-6
SWITCHED  = 100e-6
VREFP     = 1.15
VREFN     = 0.65

DAC = "v(xdut.xloop.xdac.swp)"


def write_record(records, path, rise_delay, fall_delay, inverted=True, sign=-1.0):
    time = records.grid(STOP, 0.08e-9)
    rising, falling = records.edges(FREQUENCY, DUTY, STOP)
    pwm = records.square(time, rising, falling, 0.0, VDD, 0.2e-9)

    # DAC node edges centred on the pwm edges plus their own delays
    if inverted:
        dac = records.square(time, rising + rise_delay, falling + fall_delay, VREFP, VREFN, 0.3e-9)
    else:
        dac = records.square(time, rising + rise_delay, falling + fall_delay, VREFN, VREFP, 0.3e-9)

    # Supply current rises with pwm, so its average depends on the duty
    supply = sign * (IDLE + SWITCHED * pwm / VDD)
    records.write(path, {"time": time, "v(pwm)": pwm, DAC: dac, "i(vdd)": supply})
    return path


def arguments(path, inverted=True):
    argv = ["--file", path, "--settle-us", "1.0", "--vdd", VDD]
    return argv + ["--dac-inverted"] if inverted else argv


def test_figures(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.45e-9, 0.20e-9)
    result = command("limit_cycle", arguments(path.name))
    assert result.code == 0, result.err
    figures = result.figures
    assert list(figures) == ["freq_mhz", "duty", "offset_mv", "power_mw", "delta_ns"]
    assert figures["freq_mhz"] == pytest.approx(4.93, abs=2e-6)
    assert figures["duty"] == pytest.approx(DUTY, abs=2e-6)
    assert figures["offset_mv"] == pytest.approx(2.3, abs=2e-3)
    assert figures["power_mw"] == pytest.approx(VDD * (IDLE + SWITCHED * DUTY) * 1e3, rel=1e-4)
    assert figures["delta_ns"] == pytest.approx(0.25, abs=1e-5)


def test_swapped_delays_swap_sign(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.20e-9, 0.45e-9)
    result = command("limit_cycle", arguments(path.name))
    assert result.code == 0, result.err
    assert result.figures["delta_ns"] == pytest.approx(-0.25, abs=1e-5)


def test_dac_edge_ahead_of_pwm(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", -0.10e-9, 0.30e-9, inverted=False)
    result = command("limit_cycle", arguments(path.name, inverted=False))
    assert result.code == 0, result.err
    assert result.figures["delta_ns"] == pytest.approx(-0.40, abs=1e-5)


@pytest.mark.parametrize("inverted", [True, False])
def test_wrong_dac_sense_fails(records, command, run_folder, inverted):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9, inverted=inverted)
    result = command("limit_cycle", arguments(path.name, inverted=not inverted))
    assert result.code == 1
    assert "--dac-inverted" in result.err
    assert result.out == ""


def test_far_dac_edge_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 40e-9, 0.3e-9)
    result = command("limit_cycle", arguments(path.name))
    assert result.code == 1
    assert "no falling DAC edge within" in result.err


def test_still_dac_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9)
    result = command("limit_cycle", arguments(path.name) + ["--dac", "i(vdd)"])
    assert result.code == 1
    assert "does not switch" in result.err


def test_supply_of_wrong_sign_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9, sign=1.0)
    result = command("limit_cycle", arguments(path.name))
    assert result.code == 1
    assert "i(vdd) averages" in result.err


def test_short_record_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9)
    result = command("limit_cycle", ["--file", path.name, "--settle-us", "3.0", "--vdd", VDD,
                                     "--dac-inverted"])
    assert result.code == 1
    assert "complete periods" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(command):
    result = command("limit_cycle", arguments("absent.txt"))
    assert result.code == 1
    assert "no such file" in result.err


def test_garbled_row_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9)
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:30] + " ?? " + lines[500][30:]
    path.write_text("\n".join(lines) + "\n")
    result = command("limit_cycle", arguments(path.name))
    assert result.code == 1
    assert "line 501" in result.err


def test_missing_column_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", 0.3e-9, 0.3e-9)
    result = command("limit_cycle", arguments(path.name) + ["--supply", "i(vdda)"])
    assert result.code == 1
    assert "no column 'i(vdda)'" in result.err


# ==============================================================================
# Record written by ngspice
# ==============================================================================

def test_ngspice_record(command):
    # Pulse sources whose edges and load are given in the deck beside the record
    cases = Path(__file__).parent / "cases"
    result = command("limit_cycle", ["--dir", cases, "--file", "pulse_record.txt",
                                     "--settle-us", "0.2", "--vdd", VDD, "--dac", "v(dac)",
                                     "--dac-inverted"])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"freq_mhz": 5.0, "duty": 0.551, "offset_mv": 51.0,
                                            "power_mw": 1.35, "delta_ns": -0.05}, abs=2e-6)
