# ------------------------------------------------------------------------------
# test_model_va.py    Behavioural model against its first-order loop equations
# ------------------------------------------------------------------------------

import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.edges import periods
from measure.model import SPICEINIT
from measure.table import read_table

ROOT = Path(__file__).resolve().parents[1]

# An ideal OTA and no virtual-ground load; Rin and the 100 ohm source make 16 kohm
CARD = ("r_in=15900 r_dac=16000 v_dac_high=1.15 v_dac_low=0.65 c_int=5e-12 c_vg=0 a0=1e6 "
        "gbw=1e11 vocm=1.0 trip_hi=0.25 trip_lo=-0.25 delay_rise=1e-9 delay_fall=2e-9")

DECK = f"""model known answers
VDD  vdd   0 1.8
VINP0 inp0_src 0 0.9
RINP0 inp0_src inp0 100
VINN0 inn0_src 0 0.9
RINN0 inn0_src inn0 100
N0 inp0 inn0 pwm0 vdd 0 ideal
VINP1 inp1_src 0 1.0
RINP1 inp1_src inp1 100
VINN1 inn1_src 0 0.8
RINN1 inn1_src inn1 100
N1 inp1 inn1 pwm1 vdd 0 ideal
.model ideal cleduty_apwm {CARD}
.option reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 3u
wrdata pwm.txt v(pwm0) v(pwm1)
.endc
.end
"""


def period(vin):
    # Slopes up (pwm low) and down (pwm high), each overshooting its trip point
    # by one delay; W is the window between the trip points
    current = 0.25 / 16e3
    up = (2 * current + vin / 16e3) / 5e-12
    down = (2 * current - vin / 16e3) / 5e-12
    return (0.5 + up * 1e-9 + down * 2e-9) * (1 / up + 1 / down)


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_va")
    osdi = folder / "cleduty_apwm.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "cleduty_apwm.va"), "-o", str(osdi)],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT + [f"osdi {osdi}"]) + "\n")
    (folder / "known.sp").write_text(DECK)
    subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, check=True, capture_output=True)
    return read_table(folder / "pwm.txt", ["v(pwm0)", "v(pwm1)"], scale="time")


def test_hand_figures():
    assert 1 / period(0.0) == pytest.approx(6.0241e6, rel=1e-4)
    assert 1 / period(0.2) == pytest.approx(5.0847e6, rel=1e-4)


def test_zero_input(record):
    cycle = periods(record["time"], record["v(pwm0)"], 0.5e-6, 10)
    assert cycle.mean_frequency == pytest.approx(1 / period(0.0), rel=2e-3)
    assert cycle.mean_duty == pytest.approx(0.5, abs=1e-3)


def test_positive_input(record):
    # Unequal slopes weigh the two delays apart: swapping them moves f by 1%
    cycle = periods(record["time"], record["v(pwm1)"], 0.5e-6, 8)
    assert cycle.mean_frequency == pytest.approx(1 / period(0.2), rel=2e-3)
    assert cycle.mean_duty == pytest.approx(0.7, abs=1e-3)
    assert np.all(cycle.duty > 0.69)
