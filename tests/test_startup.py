# ------------------------------------------------------------------------------
# test_startup.py    Start-up settling against known exponentials
# ------------------------------------------------------------------------------

import numpy as np
import pytest

LOOP_RAMP  = 1e-6
BIAS_RAMP  = 100e-6
PERIOD     = 200e-9
FINAL      = 20e-6                  # A
LOOP_TAU   = 0.4e-6
BIAS_TAU   = 2e-6


def rise(time, ramp, tau, final=FINAL):
    return final * (1 - np.exp(-np.clip(time - ramp, 0, None) / tau))


def loop_record(records, folder, tau=LOOP_TAU, slow_periods=6, name="startup_loop.txt",
                step_us=None):
    # Six long periods of 1.3 T after the ramp, then T; long steps keep the file small
    time = records.grid(10e-6, 0.15e-9)
    rising = list(LOOP_RAMP + 1.3 * PERIOD * np.arange(slow_periods + 1))
    rising += list(rising[-1] + PERIOD * np.arange(1, 50))
    rising = np.array([instant for instant in rising if instant < time[-1] - PERIOD])
    falling = rising + 0.5 * np.diff(np.append(rising, rising[-1] + PERIOD))
    pwm = records.square(time, rising, falling, 0.0, 1.8, 0.4e-9)
    current = rise(time, LOOP_RAMP, tau)
    if step_us is not None:
        current[time < step_us * 1e-6] *= 0.92
    records.write(folder / name, {"time": time, "i_tail": current,
                                  "i_unit": np.full_like(time, 10e-6), "v(pwm)": pwm})
    return rising


def bias_record(records, folder, tau=BIAS_TAU, final=FINAL):
    time = np.linspace(0, 110e-6, 22001)
    records.write(folder / "startup_bias.txt", {"time": time,
                                                "i_tail": rise(time, BIAS_RAMP, tau, final),
                                                "i_unit": np.full_like(time, 10e-6)})


def arguments():
    return ["--loop", "startup_loop.txt", "--bias", "startup_bias.txt",
            "--loop-ramp-us", 1, "--bias-ramp-us", 100,
            "--current", "i_tail", "--current", "i_unit"]


def test_bias_alone_is_slower(records, command, run_folder):
    rising = loop_record(records, run_folder)
    bias_record(records, run_folder)
    result = command("startup", arguments())
    assert result.code == 0, result.err
    figures = result.figures
    assert figures["settle_us"] == pytest.approx(BIAS_TAU * np.log(20) * 1e6, rel=1e-3)
    assert figures["period_settle_us"] == pytest.approx((rising[6] - LOOP_RAMP) * 1e6, rel=1e-6)
    assert figures["final_freq_mhz"] == pytest.approx(1e-6 / PERIOD, rel=1e-6)
    assert figures["current_0_ua"] == pytest.approx(FINAL * 1e6, rel=1e-3)
    assert figures["current_1_ua"] == pytest.approx(10, rel=1e-6)


def test_loop_is_slower(records, command, run_folder):
    # The worse of the two records is taken, whichever it is
    loop_record(records, run_folder, tau=1.2e-6)
    bias_record(records, run_folder, tau=0.1e-6)
    result = command("startup", arguments())
    assert result.code == 0, result.err
    # the loop's slow tail is not quite flat in the closing stretch, hence 2%
    assert result.figures["settle_us"] == pytest.approx(1.2 * np.log(20), rel=2e-2)


def test_period_sets_the_time(records, command, run_folder):
    rising = loop_record(records, run_folder, tau=0.05e-6, slow_periods=20)
    bias_record(records, run_folder, tau=0.05e-6)
    result = command("startup", arguments())
    assert result.code == 0, result.err
    assert result.figures["settle_us"] == pytest.approx((rising[20] - LOOP_RAMP) * 1e6, rel=1e-6)


def test_period_settling_in_closing_stretch_fails(records, command, run_folder):
    # The last long period ends at 8.8 us, inside the closing stretch from 8.5 us
    loop_record(records, run_folder, slow_periods=30)
    bias_record(records, run_folder)
    result = command("startup", arguments())
    assert result.code == 1
    assert "period of the loop record settles only at 8.8 us, inside its closing stretch" \
        in result.err


def test_current_settling_in_closing_stretch_fails(records, command, run_folder):
    # 8% low until 8.7 us, inside the closing stretch from 8.5 us
    loop_record(records, run_folder, step_us=8.7)
    bias_record(records, run_folder)
    result = command("startup", arguments())
    assert result.code == 1
    assert "i_tail settles only at 8.7 us, inside the loop record's closing stretch" \
        in result.err


def test_bias_stuck_low_fails(records, command, run_folder):
    # Settled on its own, but at half the current of the running loop
    loop_record(records, run_folder)
    bias_record(records, run_folder, final=FINAL / 2)
    result = command("startup", arguments())
    assert result.code == 1
    assert "i_tail of the bias generator alone never comes within" in result.err


def test_dead_loop_fails(records, command, run_folder):
    bias_record(records, run_folder)
    time = np.linspace(0, 8e-6, 8001)
    records.write(run_folder / "startup_loop.txt",
                  {"time": time, "i_tail": rise(time, LOOP_RAMP, LOOP_TAU),
                   "i_unit": np.full_like(time, 10e-6), "v(pwm)": np.zeros_like(time)})
    result = command("startup", arguments())
    assert result.code == 1
    assert "does not switch" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(records, command, run_folder):
    loop_record(records, run_folder)
    result = command("startup", arguments())
    assert result.code == 1
    assert "startup_bias.txt: no such file" in result.err


def test_garbled_row_fails(records, command, run_folder):
    loop_record(records, run_folder)
    bias_record(records, run_folder)
    path = run_folder / "startup_bias.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    result = command("startup", arguments())
    assert result.code == 1
    assert "line 6 holds" in result.err


def test_missing_column_fails(records, command, run_folder):
    loop_record(records, run_folder)
    bias_record(records, run_folder)
    result = command("startup", arguments()[:-2] + ["--current", "i_ota"])
    assert result.code == 1
    assert "no column 'i_ota'" in result.err
