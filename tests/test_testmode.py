# ------------------------------------------------------------------------------
# test_testmode.py    Test-mode counts on synthetic clock and pwm records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from measure.testmode import level_at, pass_margin

CLOCK  = 100e6
WINDOW = 256
VDD    = 1.8
FIRST  = 3.003e-9
DONE   = 20       # clock edge that raises done, counted from the end of the record


def clock_edges(stop):
    return np.arange(5e-9, stop, 1 / CLOCK)


def write_record(records, path, frequency, duty, stop=2.9e-6):
    time = records.grid(stop, 0.09e-9)
    edges = clock_edges(stop)
    clock = records.square(time, edges, edges + 0.5 / CLOCK, 0.0, VDD, 0.2e-9)
    rising, falling = records.edges(frequency, duty, stop, first=FIRST)
    pwm = records.square(time, rising, falling, 0.0, VDD, 0.4e-9)

    # done follows its clock edge by 1 ns and stays high
    done_at = edges[-DONE] + 1e-9
    done = records.square(time, [done_at], [], 0.0, VDD, 0.2e-9)
    records.write(path, {"time": time, "v(pwm)": pwm, "v(clk)": clock, "v(done)": done})
    return edges, rising, falling


def write_registers(path, period_count, high_count):
    path.write_text(f"period_count = {period_count:.15e}\nhigh_count = {high_count:.15e}\n")
    return path


def arguments(stages=2):
    return ["--file", "testmode.txt", "--registers", "registers.txt", "--window", WINDOW,
            "--vdd", VDD, "--sync-stages", stages]


# ==============================================================================
# Known answers
# ==============================================================================

def test_whole_periods_in_window(records, command, run_folder):
    # 6.25 MHz is 16 clock cycles, so the window holds exactly 16 periods of
    # 8 high cycles whatever the phase
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    write_registers(run_folder / "registers.txt", 16, 128)
    result = command("testmode", arguments())
    assert result.code == 0, result.err
    figures = result.figures
    assert figures["period_expected"] == 16
    assert figures["high_expected"] == 128
    assert figures["count_error"] == 0
    assert figures["high_count_margin"] == pytest.approx(16 + 256 / 64 + 1)
    assert figures["freq_mhz"] == pytest.approx(6.25, abs=1e-5)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=1e-4)


def test_duty_error_from_edges(records, command, run_folder):
    # 0.55 of 16 cycles is 8.8, and every period meets the clock at the same
    # phase, so each one is sampled high 9 times: 144 counts against 140.8
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.55)
    write_registers(run_folder / "registers.txt", 16, 144)
    result = command("testmode", arguments())
    assert result.code == 0, result.err
    assert result.figures["duty"] == pytest.approx(0.55, abs=1e-5)
    assert result.figures["duty_error_pct"] == pytest.approx(5.0, abs=1e-3)
    assert result.figures["high_expected"] == 144
    assert result.figures["count_error"] == 0


def test_reference_matches_sampling_by_hand(records, command, run_folder):
    edges, rising, falling = write_record(records, run_folder / "testmode.txt", 4.9e6, 0.5)
    last = len(edges) - DONE
    samples = [level_at(np.array([edges[index - 2]]), rising, falling)[0]
               for index in range(last - WINDOW, last + 1)]
    high = sum(samples[1:])
    period = sum(1 for before, now in zip(samples, samples[1:]) if now and not before)
    write_registers(run_folder / "registers.txt", period, high)
    result = command("testmode", arguments())
    assert result.code == 0, result.err
    assert (result.figures["period_expected"], result.figures["high_expected"]) == (period, high)
    assert result.figures["count_error"] == 0


def test_worst_register_in_both_orders(records, command, run_folder):
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    write_registers(run_folder / "registers.txt", 17, 125)
    assert command("testmode", arguments()).figures["count_error"] == 3
    write_registers(run_folder / "registers.txt", 13, 129)
    assert command("testmode", arguments()).figures["count_error"] == 3


def test_swapped_registers_show(records, command, run_folder):
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    write_registers(run_folder / "registers.txt", 128, 16)
    result = command("testmode", arguments())
    assert result.figures["count_error"] == 112
    assert result.figures["period_count"] == 128


def test_pass_window():
    # 108 counts at 5 MHz in the 2048-cycle window
    assert pass_margin(102, 1024 + 108, 2048) == pytest.approx(102 + 2048 / 408 + 1 - 108)
    assert pass_margin(13, 128, 256) == pytest.approx(13 + 256 / 52 + 1)
    assert pass_margin(13, 100, 256) < 0
    assert pass_margin(0, 0, 256) < 0


# ==============================================================================
# Inputs that cannot give a figure
# ==============================================================================

def test_missing_registers_fail(records, command, run_folder):
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    result = command("testmode", arguments())
    assert result.code == 1 and "no such file" in result.err


@pytest.mark.parametrize("text, message", [
    ("period_count = 16\n", "no value for high_count"),
    ("period_count = 16\nhigh_count = 12.5\n", "not a count"),
    ("period_count = 16\nhigh_count = x\n", "not a register value"),
    ("period_count = 16\nperiod_count = 16\nhigh_count = 128\n", "given twice"),
])
def test_garbled_registers_fail(records, command, run_folder, text, message):
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    (run_folder / "registers.txt").write_text(text)
    result = command("testmode", arguments())
    assert result.code == 1 and message in result.err


def test_done_that_never_rises_fails(records, command, run_folder):
    time = records.grid(2.9e-6, 0.09e-9)
    edges = clock_edges(2.9e-6)
    clock = records.square(time, edges, edges + 0.5 / CLOCK, 0.0, VDD, 0.2e-9)
    rising, falling = records.edges(6.25e6, 0.5, 2.9e-6)
    pwm = records.square(time, rising, falling, 0.0, VDD, 0.4e-9)
    records.write(run_folder / "testmode.txt",
                  {"time": time, "v(pwm)": pwm, "v(clk)": clock, "v(done)": 0 * time})
    write_registers(run_folder / "registers.txt", 16, 128)
    result = command("testmode", arguments())
    assert result.code == 1 and "done rises 0 times" in result.err


def test_dead_loop_fails(records, command, run_folder):
    write_record(records, run_folder / "testmode.txt", 6.25e6, 0.5)
    data = np.loadtxt(run_folder / "testmode.txt", skiprows=1)
    data[:, 1] = 0.0
    records.write(run_folder / "testmode.txt", {"time": data[:, 0], "v(pwm)": data[:, 1],
                                                "v(clk)": data[:, 2], "v(done)": data[:, 3]})
    write_registers(run_folder / "registers.txt", 0, 0)
    result = command("testmode", arguments())
    assert result.code == 1 and "rising pwm edges inside the window" in result.err
