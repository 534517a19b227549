# ------------------------------------------------------------------------------
# test_model.py    Model parameters, agreement and command failures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import model

ROOT = Path(__file__).resolve().parents[1]

CORNER = {
    "SIGNOFF_CORNER":  "tt",
    "SIGNOFF_VDD":     "1.8",
    "SIGNOFF_VCM":     "0.9",
    "SIGNOFF_VREFP":   "1.15",
    "SIGNOFF_VREFN":   "0.65",
}

COMPARATOR = {
    "start_low":       1,
    "start_high":      1,
    "slow_start_low":  1,
    "slow_start_high": 1,
    "edge_hi_mv":      283.904,
    "edge_lo_mv":      -285.414,
    "trip_hi_mv":      265.026,
    "trip_lo_mv":      -265.908,
    "dac_rise_ns":     0.09186,
    "dac_fall_ns":     0.0581,
}


def environment(folder):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    return {**CORNER, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist)}


# ==============================================================================
# Worst of the inputs
# ==============================================================================

def test_worst_error_first():
    error, worst = model.frequency_errors([3.2e6, 4.9e6, 3.1e6], [3.1e6, 5.0e6, 3.15e6])
    assert error == pytest.approx([100 / 31, 2.0, 100 / 63])
    assert worst == pytest.approx(100 / 31)


def test_worst_error_last():
    error, worst = model.frequency_errors([3.1e6, 4.9e6, 3.2e6], [3.15e6, 5.0e6, 3.1e6])
    assert error == pytest.approx([100 / 63, 2.0, 100 / 31])
    assert worst == pytest.approx(100 / 31)


def test_error_is_against_the_transistors():
    # 10% above 4 MHz and 10% below 4.4 MHz differ
    _, worst = model.frequency_errors([4.4e6], [4.0e6])
    assert worst == pytest.approx(10.0)
    _, worst = model.frequency_errors([4.0e6], [4.4e6])
    assert worst == pytest.approx(100 * 0.4 / 4.4)


def test_unpaired_frequencies_fail():
    with pytest.raises(MeasureError, match="do not pair up"):
        model.frequency_errors([4e6, 5e6], [4e6])


def test_missing_frequencies_fail():
    with pytest.raises(MeasureError, match="do not pair up"):
        model.frequency_errors([], [])


def test_garbled_frequency_fails():
    with pytest.raises(MeasureError, match="not a number"):
        model.frequency_errors([4e6, np.nan], [4e6, 5e6])


def test_zero_frequency_fails():
    with pytest.raises(MeasureError, match="not positive"):
        model.frequency_errors([4e6, 5e6], [4e6, 0.0])


# ==============================================================================
# Parameters from block figures
# ==============================================================================

def test_comparator_delays():
    result = model.comparator_parameters(COMPARATOR, 6.19e6)
    assert result["trip_hi"] == pytest.approx(0.265026)
    assert result["trip_lo"] == pytest.approx(-0.265908)
    assert result["delay_rise"] * 1e9 == pytest.approx(18.878 / 6.19 + 0.09186, rel=1e-9)
    assert result["delay_fall"] * 1e9 == pytest.approx(19.506 / 6.19 + 0.0581, rel=1e-9)
    assert result["delay_rise"] * 1e9 == pytest.approx(3.14163, rel=1e-5)
    assert result["delay_fall"] * 1e9 == pytest.approx(3.20931, rel=1e-5)


def test_comparator_edge_inside_its_trip_point_fails():
    figures = {**COMPARATOR, "edge_hi_mv": 260.0}
    with pytest.raises(MeasureError, match="rise delay"):
        model.comparator_parameters(figures, 6.19e6)


def test_comparator_trip_points_out_of_order_fail():
    figures = {**COMPARATOR, "trip_hi_mv": -265.908, "trip_lo_mv": 265.026}
    with pytest.raises(MeasureError, match="not in order"):
        model.comparator_parameters(figures, 6.19e6)


def test_comparator_on_the_wrong_branch_fails():
    with pytest.raises(MeasureError, match="out-low branch"):
        model.comparator_parameters({**COMPARATOR, "slow_start_low": 0}, 6.19e6)
    with pytest.raises(MeasureError, match="out-high branch"):
        model.comparator_parameters({**COMPARATOR, "start_high": 0}, 6.19e6)


def test_loop_slope_of_an_ideal_integrator():
    # 0.5 V over 16 kohm into 5 pF
    assert model.loop_slope(16e3, 16e3, 0.5, 5e-12, np.inf) == pytest.approx(6.25e6, rel=1e-9)


def test_loop_slope_with_the_ota_bandwidth():
    # the OTA holds its inputs apart by slope / (2 pi 100 MHz), which takes
    # 1.98944e-13 F worth of current through the two resistors
    slope = model.loop_slope(16e3, 16e3, 0.5, 5e-12, 100e6)
    assert slope == pytest.approx(3.125e-5 / 5.198944e-12, rel=1e-6)


def test_ota_parameters():
    figures = {"op_ok": 1, "vocm": 0.9998, "a0_db": 80.0, "gbw_mhz": 76.0, "vg_load": 0.125}
    result = model.ota_parameters(figures, 5e-12)
    assert result["a0"] == pytest.approx(1e4)
    assert result["gbw"] == pytest.approx(76e6)
    assert result["c_vg"] * 1e12 == pytest.approx(0.625)
    assert result["vocm"] == pytest.approx(0.9998)


def test_ota_off_its_hold_fails():
    figures = {"op_ok": 0, "vocm": 1.0, "a0_db": 80.0, "gbw_mhz": 76.0, "vg_load": 0.125}
    with pytest.raises(MeasureError, match="operating point"):
        model.ota_parameters(figures, 5e-12)


def test_negative_virtual_ground_load_fails():
    figures = {"op_ok": 1, "vocm": 1.0, "a0_db": 80.0, "gbw_mhz": 76.0, "vg_load": -0.1}
    with pytest.raises(MeasureError, match="negative"):
        model.ota_parameters(figures, 5e-12)


def test_dac_levels_out_of_order_fail():
    figures = {"r_in_kohm": 15.9, "r_dac_kohm": 15.9, "v_dac_high": 0.65, "v_dac_low": 1.15,
               "c_int_pf": 5.0}
    with pytest.raises(MeasureError, match="not in order"):
        model.passive_parameters(figures)


def test_model_card_holds_every_parameter():
    parameters = {name: float(index + 1) for index, (name, _, _) in enumerate(model.PARAMETERS)}
    corner = model.Corner(name="tt", folder=Path("."), header=Path("h"), netlist=Path("n"),
                          vdd=1.8, vcm=0.9, vrefp=1.15, vrefn=0.65)
    files = model.model_files(corner, Path("/x/cleduty_apwm.osdi"), parameters)
    card = files["corner.spice"].splitlines()[-1].split()
    assert card[:3] == [".model", "cleduty_model", "cleduty_apwm"]
    assert card[3:] == [f"{name}={index + 1}" for index, (name, _, _)
                        in enumerate(model.PARAMETERS)]
    assert files[".spiceinit"].splitlines()[-1] == "osdi /x/cleduty_apwm.osdi"


def test_parameter_figures_in_their_units():
    parameters = {"r_in": 15.9e3, "r_dac": 15.8e3, "v_dac_high": 1.146, "v_dac_low": 0.652,
                  "c_int": 5.02e-12, "c_vg": 0.63e-12, "a0": 1e4, "gbw": 76e6, "vocm": 1.0,
                  "trip_hi": 0.265, "trip_lo": -0.264, "delay_rise": 3.1e-9,
                  "delay_fall": 3.2e-9}
    result = dict(model.parameter_figures(parameters, 5.89e6))
    assert result == pytest.approx({
        "r_in_kohm": 15.9, "r_dac_kohm": 15.8, "v_dac_high_v": 1.146, "v_dac_low_v": 0.652,
        "c_int_pf": 5.02, "c_vg_pf": 0.63, "a0_db": 80.0, "gbw_mhz": 76.0, "vocm_v": 1.0,
        "trip_hi_mv": 265.0, "trip_lo_mv": -264.0, "delay_rise_ns": 3.1, "delay_fall_ns": 3.2,
        "slope_mv_ns": 5.89})


# ==============================================================================
# ngspice logs and netlists
# ==============================================================================

def test_figures_from_a_log():
    text = "Circuit: x\nr_in_kohm = 15.9314\nnoise branch: out at 0 V\nc_int_pf = 5.02002\n"
    assert model.figures(text, ["c_int_pf", "r_in_kohm"], "x.log") == {
        "c_int_pf": 5.02002, "r_in_kohm": 15.9314}


def test_missing_figure_fails():
    with pytest.raises(MeasureError, match="no figure c_int_pf"):
        model.figures("r_in_kohm = 15.9314\n", ["r_in_kohm", "c_int_pf"], "x.log")


def test_garbled_figure_fails():
    # a measure that failed echoes its name with nothing after it
    with pytest.raises(MeasureError, match="no figure trip_hi_mv"):
        model.figures("trip_hi_mv = \ntrip_lo_mv = -265\n", ["trip_hi_mv"], "x.log")


def test_loop_devices_from_the_product():
    text = model.loop_devices(ROOT / "spice" / "cleduty.spice")
    assert ".subckt loop_rinp rinp vgp vss\n" in text
    assert ".subckt loop_cn vgn outp\n" in text
    assert "XCP vgp outn sky130_fd_pr__cap_mim_m3_1 " in text


def test_loop_without_its_resistor_fails(tmp_path):
    path = tmp_path / "cleduty.spice"
    text = (ROOT / "spice" / "cleduty.spice").read_text()
    path.write_text("\n".join(line for line in text.splitlines()
                              if not line.startswith("XRINN")))
    with pytest.raises(MeasureError, match="no device XRINN"):
        model.loop_devices(path)


# ==============================================================================
# Command
# ==============================================================================

def test_missing_osdi_fails(command, run_folder):
    result = command("model", ["--osdi", "missing.osdi", "zero", "--settle-us", "1"])
    assert result.code == 1
    assert result.out == ""
    assert "missing.osdi: no such file; build the model with 'make model'" in result.err


def test_missing_corner_fails(command, run_folder, monkeypatch):
    for name in model.ENVIRONMENT.values():
        monkeypatch.delenv(name, raising=False)
    (run_folder / "model.osdi").write_text("")
    result = command("model", ["--osdi", "model.osdi", "zero", "--settle-us", "1"])
    assert result.code == 1
    assert "SIGNOFF_CORNER is not set" in result.err


def test_garbled_corner_fails(run_folder):
    values = {**environment(run_folder), "SIGNOFF_VDD": "1.8V"}
    with pytest.raises(MeasureError, match="SIGNOFF_VDD is '1.8V', not a number"):
        model.corner(values)


def test_corner_from_the_environment(run_folder):
    result = model.corner(environment(run_folder))
    assert (result.name, result.vdd, result.vcm, result.vrefp, result.vrefn) == \
        ("tt", 1.8, 0.9, 1.15, 0.65)
    assert result.folder == run_folder


def test_repeated_input_fails(command, run_folder, monkeypatch):
    for name, value in environment(run_folder).items():
        monkeypatch.setenv(name, value)
    (run_folder / "model.osdi").write_text("")
    result = command("model", ["--osdi", "model.osdi", "agreement", "--vin", "-0.3",
                               "--vin", "0", "--vin", "-0.3", "--settle-us", "4",
                               "--model-settle-us", "1"])
    assert result.code == 1
    assert "given twice" in result.err
