# ------------------------------------------------------------------------------
# test_linearity.py    DC transfer, bow and gain error
# ------------------------------------------------------------------------------

import numpy as np
import pytest

INPUTS = [-0.3, -0.15, 0.0, 0.15, 0.3]
GAIN   = 0.98
BOW    = 0.05
OFFSET = 0.002


def transfer(vin):
    return 0.5 + OFFSET + GAIN * vin + BOW * vin ** 2


def write_input(records, path, duty):
    time = records.grid(1.6e-6, 0.09e-9)
    rising, falling = records.edges(5.1e6, duty, 1.6e-6)
    records.write(path, {"time": time,
                         "v(pwm)": records.square(time, rising, falling, 0.0, 1.8, 0.2e-9)})
    return path.name


def arguments(records, folder, inputs):
    argv = ["--settle-us", "0.3"]
    for index, vin in enumerate(inputs):
        name = write_input(records, folder / f"pwm_{index}.txt", transfer(vin))
        argv.append(f"--vin={vin}:{name}")
    return argv


def test_bow_and_error(records, command, run_folder):
    result = command("linearity", arguments(records, run_folder, INPUTS))
    assert result.code == 0, result.err

    # A bow b x^2 on five even points leaves 2 b h^2 against the best line
    assert result.figures["inl_pct_fs"] == pytest.approx(2 * BOW * 0.15 ** 2 * 100, abs=2e-5)

    # Worst against the ideal line is at -0.3 V: gain, bow and offset add there
    worst = (1 - GAIN) * 0.3 + BOW * 0.09 + OFFSET
    assert result.figures["error_pct_fs"] == pytest.approx(worst * 100, abs=2e-5)
    for index, vin in enumerate(INPUTS):
        assert result.figures[f"duty_{index}"] == pytest.approx(transfer(vin), abs=2e-6)


def test_order_of_inputs(records, command, run_folder):
    reverse = INPUTS[::-1]
    result = command("linearity", arguments(records, run_folder, reverse))
    assert result.code == 0, result.err
    assert result.figures["inl_pct_fs"] == pytest.approx(0.225, abs=2e-5)
    assert result.figures["error_pct_fs"] == pytest.approx(1.25, abs=2e-5)
    assert result.figures["duty_0"] == pytest.approx(transfer(0.3), abs=2e-6)
    assert result.figures["duty_4"] == pytest.approx(transfer(-0.3), abs=2e-6)


def test_straight_transfer_has_no_bow(records, command, run_folder):
    argv = ["--settle-us", "0.3"]
    for index, vin in enumerate([-0.2, 0.05, 0.3]):
        name = write_input(records, run_folder / f"line_{index}.txt", 0.5 + 0.9 * vin)
        argv.append(f"--vin={vin}:{name}")
    result = command("linearity", argv)
    assert result.code == 0, result.err
    assert result.figures["inl_pct_fs"] == pytest.approx(0.0, abs=2e-5)
    assert result.figures["error_pct_fs"] == pytest.approx(3.0, abs=2e-5)


def test_flag_and_value_apart(records, command, run_folder):
    argv = ["--settle-us", "0.3"]
    for index, vin in enumerate(INPUTS[:3]):
        name = write_input(records, run_folder / f"p{index}.txt", transfer(vin))
        argv += ["--vin", f"{vin}:{name}"]
    result = command("linearity", argv)
    assert result.code == 0, result.err
    assert result.figures["duty_0"] == pytest.approx(transfer(-0.3), abs=2e-6)


def test_two_inputs_fail(records, command, run_folder):
    result = command("linearity", arguments(records, run_folder, INPUTS[:2]))
    assert result.code == 1
    assert "at least three" in result.err


def test_repeated_input_fails(records, command, run_folder):
    result = command("linearity", arguments(records, run_folder, [0.0, 0.15, 0.15]))
    assert result.code == 1
    assert "twice" in result.err


def test_bad_input_syntax_fails(command):
    result = command("linearity", ["--settle-us", "0.3", "--vin=zero:pwm_0.txt"])
    assert result.code == 2
    assert "VIN:FILE" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(records, command, run_folder):
    argv = arguments(records, run_folder, INPUTS)
    (run_folder / "pwm_3.txt").unlink()
    result = command("linearity", argv)
    assert result.code == 1
    assert "pwm_3.txt: no such file" in result.err
    assert result.out == ""


def test_garbled_row_fails(records, command, run_folder):
    argv = arguments(records, run_folder, INPUTS)
    path = run_folder / "pwm_1.txt"
    lines = path.read_text().splitlines()
    lines[200] = " ".join(lines[200].split()[:1])
    path.write_text("\n".join(lines) + "\n")
    result = command("linearity", argv)
    assert result.code == 1
    assert "pwm_1.txt: line 201 has 1 fields" in result.err


def test_missing_column_fails(records, command, run_folder):
    argv = arguments(records, run_folder, INPUTS)
    result = command("linearity", argv + ["--pwm", "v(out)"])
    assert result.code == 1
    assert "no column 'v(out)'" in result.err


def test_record_without_periods_fails(records, command, run_folder):
    argv = arguments(records, run_folder, INPUTS)
    time = np.linspace(0, 1.6e-6, 1000)
    records.write(run_folder / "pwm_2.txt", {"time": time, "v(pwm)": np.full_like(time, 1.8)})
    result = command("linearity", argv)
    assert result.code == 1
    assert "pwm_2.txt: signal does not switch" in result.err
