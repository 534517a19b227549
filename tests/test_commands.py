# ------------------------------------------------------------------------------
# test_commands.py    Commands run as the benches start them
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def start(module, argv, folder, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", f"measure.{module}", *map(str, argv)],
                          cwd=folder, env=environment, capture_output=True, text=True,
                          timeout=60)


def write_tone(records, path):
    time = records.grid(2e-6, 0.08e-9)
    rising, falling = records.edges(5e6, 0.5, 2e-6)
    records.write(path, {"time": time,
                         "v(pwm)": records.square(time, rising, falling, 0.0, 1.8, 0.2e-9),
                         "v(inp)": np.full_like(time, 0.9), "v(inn)": np.full_like(time, 0.9)})


def test_figures_on_stdout(records, run_folder):
    write_tone(records, run_folder / "tone.txt")
    done = start("tone", ["--file", "tone.txt", "--settle-us", "0.1", "--min-periods", "5"],
                 run_folder)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    assert done.stdout.splitlines() == ["error_pct_fs = 0.000000", "error_max_pct_fs = 0.000000",
                                        "periods = 8"]


def test_run_folder_from_environment(records, run_folder):
    # The benches start in the project root and find their records in $SIGNOFF_DIR
    folder = run_folder / "run"
    folder.mkdir()
    write_tone(records, folder / "tone.txt")
    done = start("tone", ["--file", "tone.txt", "--settle-us", "0.1", "--min-periods", "5"],
                 ROOT, signoff_dir=folder)
    assert done.returncode == 0, done.stderr
    assert "periods = 8" in done.stdout


@pytest.mark.parametrize("module, argv", [
    ("limit_cycle", ["--file", "pwm.txt", "--settle-us", "1", "--vdd", "1.8"]),
    ("linearity", ["--settle-us", "1", "--vin", "-0.3:a.txt", "--vin", "0:b.txt",
                   "--vin", "0.3:c.txt"]),
    ("tone", ["--file", "tone.txt", "--settle-us", "2"]),
    ("noise", ["--integrator", "noise_int.txt", "--gain", "gain_int.txt", "--comparator",
               "noise_cmp.txt", "--f-low", "1e3", "--f-high", "500e3", "--rc", "2.3e-7",
               "--f-lc", "3.5e6"]),
    ("loop", ["loop_dm.txt=pm_deg"]),
])
def test_missing_record_exits_non_zero(run_folder, module, argv):
    done = start(module, argv, run_folder)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "no such file" in done.stderr


def test_missing_option_exits_non_zero(run_folder):
    done = start("limit_cycle", ["--file", "pwm.txt", "--settle-us", "1"], run_folder)
    assert done.returncode == 2
    assert "--vdd" in done.stderr
