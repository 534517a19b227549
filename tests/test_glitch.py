# ------------------------------------------------------------------------------
# test_glitch.py    DAC glitch charge on synthetic switch-node records
# ------------------------------------------------------------------------------

import numpy as np
import pytest

FREQUENCY = 4.93e6
DUTY      = 0.52
STOP      = 2.5e-6
VDD       = 1.8
VREFP     = 1.15
VREFN     = 0.65
RDAC      = 16e3                    # ohm
HALF_BASE = 0.25e-9                 # s

DAC_P = "v(xdut.xloop.xdac.swp)"
DAC_N = "v(xdut.xloop.xdac.swn)"

# Glitch heights in V, each a triangle of area height * HALF_BASE
KICKS = {"p_rise": 0.30, "p_fall": -0.20, "n_rise": -0.16, "n_fall": 0.24}


def charge_fc(height):
    return height * HALF_BASE / RDAC * 1e15


def triangles(time, centres, height):
    shape = np.zeros_like(time)
    for centre in centres:
        shape += height * np.clip(1 - np.abs(time - centre) / HALF_BASE, 0, None)
    return shape


def write_record(records, path, delay=0.1e-9, kicks=KICKS, still=False):
    time = records.grid(STOP, 0.04e-9)
    rising, falling = records.edges(FREQUENCY, DUTY, STOP)
    pwm = records.square(time, rising, falling, 0.0, VDD, 0.2e-9)

    # p side goes to vrefn while pwm is high, n side to vrefp; each glitch sits
    # just ahead of its node's edge, clear of the mid level
    p_node = records.square(time, rising + delay, falling + delay, VREFP, VREFN, 0.3e-9)
    n_node = records.square(time, rising + delay, falling + delay, VREFN, VREFP, 0.3e-9)
    p_node += triangles(time, rising - 0.6e-9, kicks["p_rise"])
    p_node += triangles(time, falling - 0.6e-9, kicks["p_fall"])
    n_node += triangles(time, rising - 0.6e-9, kicks["n_rise"])
    n_node += triangles(time, falling - 0.6e-9, kicks["n_fall"])
    if still:
        n_node = np.full_like(time, VREFP)
    records.write(path, {"time": time, "v(pwm)": pwm, DAC_P: p_node, DAC_N: n_node})
    return path


def arguments(path):
    return ["--file", path, "--settle-us", "0.3", "--rdac-ohm", RDAC, "--max-step-ns", 0.04]


def test_known_charges(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    result = command("glitch", arguments(path.name))
    assert result.code == 0, result.err
    figures = result.figures
    assert list(figures) == ["p_rise_fc", "p_fall_fc", "n_rise_fc", "n_fall_fc", "net_p_fc",
                             "net_n_fc", "net_diff_fc", "freq_mhz", "error_pct_fs"]
    for name, height in KICKS.items():
        assert figures[f"{name}_fc"] == pytest.approx(charge_fc(height), rel=5e-3)
    net_p = charge_fc(KICKS["p_rise"] + KICKS["p_fall"])
    net_n = charge_fc(KICKS["n_rise"] + KICKS["n_fall"])
    assert figures["net_p_fc"] == pytest.approx(net_p, rel=2e-2)
    assert figures["net_n_fc"] == pytest.approx(net_n, rel=2e-2)
    assert figures["net_diff_fc"] == pytest.approx(net_p - net_n, rel=5e-2)

    # 0.3125 fC a period through 16 kohm at 4.93 MHz, against 1 V
    assert figures["error_pct_fs"] == pytest.approx((net_p - net_n) * 1e-15 * RDAC
                                                    * FREQUENCY * 100, rel=5e-2)


def test_delay_alone_is_no_charge(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", delay=0.4e-9,
                        kicks=dict.fromkeys(KICKS, 0.0))
    result = command("glitch", arguments(path.name))
    assert result.code == 0, result.err
    for name in KICKS:
        assert abs(result.figures[f"{name}_fc"]) < 0.01


def test_still_node_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", still=True)
    result = command("glitch", arguments(path.name))
    assert result.code == 1
    assert f"{DAC_N} does not switch with pwm" in result.err
    assert result.out == ""


def test_far_dac_edge_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt", delay=30e-9)
    result = command("glitch", arguments(path.name))
    assert result.code == 1
    assert "no edge within 1 ns" in result.err


def test_coarse_record_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    result = command("glitch", arguments(path.name)[:-2])
    assert result.code == 1
    assert "longer than 0.02 ns" in result.err


def test_long_window_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    result = command("glitch", arguments(path.name) + ["--after-ns", "40"])
    assert result.code == 1
    assert "quarter of the shortest phase" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(command):
    result = command("glitch", arguments("absent.txt"))
    assert result.code == 1
    assert "no such file" in result.err


def test_garbled_row_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    lines = path.read_text().splitlines()
    lines[700] = lines[700].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    result = command("glitch", arguments(path.name))
    assert result.code == 1
    assert "line 701 holds" in result.err


def test_missing_column_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    result = command("glitch", arguments(path.name) + ["--dac-n", "v(xdac.swn)"])
    assert result.code == 1
    assert "no column 'v(xdac.swn)'" in result.err


def test_missing_resistor_fails(records, command, run_folder):
    path = write_record(records, run_folder / "pwm.txt")
    result = command("glitch", arguments(path.name)[:-4])
    assert result.code == 2
    assert "--rdac-ohm" in result.err
