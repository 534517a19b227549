# ------------------------------------------------------------------------------
# test_noise.py    Noise integration and folding against closed forms
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

F_LOW      = 1e3
F_HIGH     = 500e3
F_LC       = 3.5e6
RC         = 2.3e-7
IMAGES     = 6                      # the records end at IMAGES x 2 F_LC
INTEGRATOR = 50e-9                  # V/rtHz
COMPARATOR = 30e-9                  # V/rtHz
LATCH_GAIN = 7.0                    # comparator gain to its latch nodes

# Integral of (2 pi f RC)^2 over the band
SHAPED_BAND = (2 * np.pi * RC) ** 2 * (F_HIGH ** 3 - F_LOW ** 3) / 3


def frequencies(stop=IMAGES * 2 * F_LC, start=100.0):
    return np.geomspace(start, stop, 61)


def write_set(records, folder, comparator=None, integrator_stop=IMAGES * 2 * F_LC,
              comparator_stop=IMAGES * 2 * F_LC, gain_start=100.0, latch_gain=None,
              comparator_frequency=None):
    frequency = frequencies(integrator_stop)
    records.write(folder / "noise_int.txt",
                  {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, INTEGRATOR)})
    frequency = frequencies(start=gain_start)
    records.write(folder / "gain_int.txt",
                  {"frequency": frequency, "gain_mag": 1 / (2 * np.pi * frequency * RC)})
    frequency = frequencies(comparator_stop) if comparator_frequency is None else comparator_frequency
    density = np.full_like(frequency, COMPARATOR) if comparator is None else comparator(frequency)
    gain = np.full_like(frequency, LATCH_GAIN) if latch_gain is None else latch_gain(frequency)
    records.write(folder / "noise_cmp.txt", {"frequency": frequency, "inoise_spectrum": density,
                                             "onoise_spectrum": density * gain})


def arguments(f_high=F_HIGH):
    return ["--integrator", "noise_int.txt", "--gain", "gain_int.txt",
            "--comparator", "noise_cmp.txt", "--f-low", F_LOW, "--f-high", f_high,
            "--rc", RC, "--f-lc", F_LC]


def test_white_densities(records, command, run_folder):
    write_set(records, run_folder)
    result = command("noise", arguments())
    assert result.code == 0, result.err
    figures = result.figures

    # Integrator noise over a gain of 1/(2 pi f RC)
    vn_int = INTEGRATOR * np.sqrt(SHAPED_BAND)
    assert figures["vn_int_uvrms"] == pytest.approx(vn_int * 1e6, rel=1e-5)

    # Comparator noise folds 2 IMAGES times, the integrator's above f-lc once less
    unfolded = COMPARATOR ** 2 * SHAPED_BAND
    folded = (2 * IMAGES * COMPARATOR ** 2 + (2 * IMAGES - 1) * INTEGRATOR ** 2) * SHAPED_BAND
    assert figures["vn_cmp_unfolded_uvrms"] == pytest.approx(np.sqrt(unfolded) * 1e6, rel=1e-5)
    assert figures["vn_cmp_uvrms"] == pytest.approx(np.sqrt(folded) * 1e6, rel=1e-5)
    assert figures["vn_uvrms"] == pytest.approx(np.sqrt(vn_int ** 2 + folded) * 1e6, rel=1e-5)


def test_comparator_bandwidth_limits_folding(records, command, run_folder):
    # The latch gain drops by 1e6 just above two sampling rates, so only the
    # images below that edge fold: four of the comparator, three of the integrator
    edge = 2 * 2 * F_LC
    below = np.geomspace(100.0, edge, 41)
    frequency = np.concatenate([below, [edge * (1 + 1e-12)], np.geomspace(edge * 1.01, 12 * F_LC, 20)])
    write_set(records, run_folder, comparator_frequency=frequency,
              latch_gain=lambda f: np.where(f <= edge, LATCH_GAIN, LATCH_GAIN * 1e-6))
    result = command("noise", arguments())
    assert result.code == 0, result.err
    folded = (4 * COMPARATOR ** 2 + 3 * INTEGRATOR ** 2) * SHAPED_BAND
    assert result.figures["vn_cmp_uvrms"] == pytest.approx(np.sqrt(folded) * 1e6, rel=1e-4)


def test_time_constant_from_gain(records, command, run_folder):
    write_set(records, run_folder)
    given = command("noise", arguments()).figures
    options = arguments()
    at = options.index("--rc")
    options[at:at + 2] = ["--rc-at", 100e3]
    taken = command("noise", options)
    assert taken.code == 0, taken.err
    assert taken.figures["rc_ns"] == pytest.approx(RC * 1e9, rel=1e-6)
    assert taken.figures["vn_cmp_uvrms"] == pytest.approx(given["vn_cmp_uvrms"], rel=1e-6)


def test_time_constant_outside_band_fails(records, command, run_folder):
    write_set(records, run_folder)
    options = arguments()
    at = options.index("--rc")
    options[at:at + 2] = ["--rc-at", 2e6]
    result = command("noise", options)
    assert result.code == 1
    assert "--rc-at must lie inside the band" in result.err


def test_flicker_density_unfolded(records, command, run_folder):
    # A 1/f power density is straight in log-log, so the coarse record is exact
    corner = 1e6
    write_set(records, run_folder,
              comparator=lambda frequency: COMPARATOR * np.sqrt(corner / frequency))
    result = command("noise", arguments())
    assert result.code == 0, result.err
    expected = COMPARATOR ** 2 * corner * (2 * np.pi * RC) ** 2 * (F_HIGH ** 2 - F_LOW ** 2) / 2
    assert result.figures["vn_cmp_unfolded_uvrms"] == pytest.approx(np.sqrt(expected) * 1e6,
                                                                    rel=1e-5)


def test_narrow_band(records, command, run_folder):
    write_set(records, run_folder)
    result = command("noise", arguments(f_high=250e3))
    assert result.code == 0, result.err
    band = (2 * np.pi * RC) ** 2 * (250e3 ** 3 - F_LOW ** 3) / 3
    assert result.figures["vn_int_uvrms"] == pytest.approx(INTEGRATOR * np.sqrt(band) * 1e6,
                                                           rel=1e-5)


# ==============================================================================
# Second fold at the slowest limit cycle
# ==============================================================================

@pytest.mark.parametrize("f_range, stop", [
    (2.1e6, IMAGES * 2 * F_LC),                  # 4.2 MHz rate, ten images to 42 MHz
    (7e6, 2 * IMAGES * 2 * F_LC),                # 14 MHz rate, six images to 84 MHz
])
def test_range_fold(records, command, run_folder, f_range, stop):
    write_set(records, run_folder, integrator_stop=stop, comparator_stop=stop)
    result = command("noise", arguments() + ["--f-lc-range", f_range])
    assert result.code == 0, result.err
    figures = result.figures
    images = round(stop / (2 * f_range))
    folded = (2 * images * COMPARATOR ** 2 + (2 * images - 1) * INTEGRATOR ** 2) * SHAPED_BAND
    assert figures["vn_cmp_range_uvrms"] == pytest.approx(np.sqrt(folded) * 1e6, rel=1e-5)
    vn_int = INTEGRATOR * np.sqrt(SHAPED_BAND)
    assert figures["vn_range_uvrms"] == pytest.approx(np.sqrt(vn_int ** 2 + folded) * 1e6,
                                                      rel=1e-5)

    # The fold at f-lc is untouched
    images = round(stop / (2 * F_LC))
    folded = (2 * images * COMPARATOR ** 2 + (2 * images - 1) * INTEGRATOR ** 2) * SHAPED_BAND
    assert figures["vn_cmp_uvrms"] == pytest.approx(np.sqrt(folded) * 1e6, rel=1e-5)


def test_range_fold_absent_without_option(records, command, run_folder):
    write_set(records, run_folder)
    result = command("noise", arguments())
    assert result.code == 0, result.err
    assert "vn_range_uvrms" not in result.figures
    assert "vn_cmp_range_uvrms" not in result.figures


def test_range_fold_short_record_fails(records, command, run_folder):
    # 7 MHz needs records to 70 MHz
    write_set(records, run_folder)
    result = command("noise", arguments() + ["--f-lc-range", 7e6])
    assert result.code == 1
    assert "noise_int.txt: covers" in result.err


@pytest.mark.parametrize("value", ["0", "-2.24e6", "fast", "nan"])
def test_range_fold_bad_value_fails(records, command, run_folder, value):
    write_set(records, run_folder)
    result = command("noise", arguments() + [f"--f-lc-range={value}"])
    assert result.code == 2
    assert "--f-lc-range" in result.err
    assert result.figures == {}


@pytest.mark.parametrize("value", [F_HIGH, 100e3])
def test_range_fold_inside_band_fails(records, command, run_folder, value):
    write_set(records, run_folder)
    result = command("noise", arguments() + ["--f-lc-range", value])
    assert result.code == 1
    assert "--f-lc-range must lie above the band end" in result.err


# ==============================================================================
# Comparator referral through ngspice
# ==============================================================================

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
PAIR_OHMS = 3e3                     # 1 kohm and 2 kohm in the case deck
CASE_LC   = 5e6                     # 10 MHz rate, ten images to the deck's 100 MHz


def test_comparator_noise_per_differential_volt(records, command, run_folder, noise_referral):
    frequency = np.geomspace(F_LOW, 1e8, 61)
    records.write(run_folder / "noise_int.txt",
                  {"frequency": frequency, "onoise_spectrum": np.full_like(frequency, INTEGRATOR)})
    records.write(run_folder / "gain_int.txt",
                  {"frequency": frequency, "gain_mag": 1 / (2 * np.pi * frequency * RC)})
    options = arguments()
    options[options.index("noise_cmp.txt")] = noise_referral / "noise_cmp.txt"
    options[options.index("--f-lc") + 1] = CASE_LC
    result = command("noise", options)
    assert result.code == 0, result.err

    # Thermal noise of the pair, per volt across the two inputs
    density = np.sqrt(4 * BOLTZMANN * KELVIN * PAIR_OHMS)
    unfolded = density ** 2 * SHAPED_BAND
    folded = (20 * density ** 2 + 19 * INTEGRATOR ** 2) * SHAPED_BAND
    assert result.figures["vn_cmp_unfolded_uvrms"] == pytest.approx(np.sqrt(unfolded) * 1e6,
                                                                    rel=1e-3)
    assert result.figures["vn_cmp_uvrms"] == pytest.approx(np.sqrt(folded) * 1e6, rel=1e-3)


def test_referral_case_drives_as_the_bench():
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    bench = {" ".join(line.split()) for line in lines}
    case = [" ".join(line.split()) for line in (ROOT / "tests" / "cases" / "noise_referral.sp")
            .read_text().splitlines() if line.startswith(("VCIN", "BCINP", "BCINN"))]
    assert len(case) == 3
    for line in case:
        assert line in bench


# ==============================================================================
# Coverage and settings
# ==============================================================================

@pytest.mark.parametrize("short, message", [
    ({"comparator_stop": 30e6}, "noise_cmp.txt: covers"),
    ({"integrator_stop": 400e3}, "noise_int.txt: covers"),
    ({"gain_start": 2e3}, "gain_int.txt: covers"),
])
def test_short_record_fails(records, command, run_folder, short, message):
    write_set(records, run_folder, **short)
    result = command("noise", arguments())
    assert result.code == 1
    assert message in result.err


def test_band_past_limit_cycle_fails(records, command, run_folder):
    write_set(records, run_folder)
    result = command("noise", arguments(f_high=4e6))
    assert result.code == 1
    assert "below the limit-cycle frequency" in result.err


def test_zero_density_fails(records, command, run_folder):
    write_set(records, run_folder, comparator=lambda frequency: np.where(frequency > 1e7, 0, 1e-8))
    result = command("noise", arguments())
    assert result.code == 1
    assert "must be positive" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

@pytest.mark.parametrize("name", ["noise_int.txt", "gain_int.txt", "noise_cmp.txt"])
def test_missing_file_fails(records, command, run_folder, name):
    write_set(records, run_folder)
    (run_folder / name).unlink()
    result = command("noise", arguments())
    assert result.code == 1
    assert f"{name}: no such file" in result.err


def test_garbled_row_fails(records, command, run_folder):
    write_set(records, run_folder)
    path = run_folder / "gain_int.txt"
    lines = path.read_text().splitlines()
    lines[7] += " 1.0"
    path.write_text("\n".join(lines) + "\n")
    result = command("noise", arguments())
    assert result.code == 1
    assert "line 8 has 3 fields" in result.err


def test_missing_column_fails(records, command, run_folder):
    write_set(records, run_folder)
    result = command("noise", arguments() + ["--comparator-output-column", "onoise_total"])
    assert result.code == 1
    assert "no column 'onoise_total'" in result.err
