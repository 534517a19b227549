# ------------------------------------------------------------------------------
# conftest.py    Synthetic records and command runner for the tests
# ------------------------------------------------------------------------------

import importlib
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from measure.common import run

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return tmp_path


# ==============================================================================
# Records
# ==============================================================================

def write_table(path, columns):
    names = list(columns)
    values = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    header = " " + " ".join(f"{name:<19}" for name in names)
    np.savetxt(path, values, fmt="% .12e", header=header, comments="")
    return path


def time_grid(stop, step, seed=1):
    # Uneven steps so that no edge lands on a sample
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.0, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[: np.searchsorted(time, stop) + 1]


def square(time, rising, falling, low, high, edge):
    # Linear edges of length edge, centred on the given mid-level crossings. Keep
    # the sample step under half an edge, so that interpolated crossings are exact.
    state = np.zeros_like(time)
    for instant in rising:
        state += np.clip((time - instant) / edge + 0.5, 0, 1)
    for instant in falling:
        state -= np.clip((time - instant) / edge + 0.5, 0, 1)
    return low + (high - low) * state


def pwm_edges(frequency, duty, stop, first=13.7e-9):
    period = 1 / frequency
    rising = np.arange(first, stop, period)
    falling = rising + duty * period
    return rising, falling[falling < stop]


@pytest.fixture
def records():
    return SimpleNamespace(write=write_table, grid=time_grid, square=square, edges=pwm_edges)


# ==============================================================================
# Commands
# ==============================================================================

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+)$")


@pytest.fixture
def command(capsys):
    def call(module, argv):
        main = importlib.import_module(f"measure.{module}").main
        try:
            code = run(f"measure.{module}", main, [str(argument) for argument in argv])
        except SystemExit as stop:
            code = stop.code
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            figures[match.group(1)] = float(match.group(2))
        return SimpleNamespace(code=code, figures=figures, out=out, err=err)
    return call


# ==============================================================================
# ngspice cases
# ==============================================================================

# Run once for the session. A missing ngspice fails every test that uses it.
@pytest.fixture(scope="session")
def noise_referral(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_referral")
    subprocess.run(["ngspice", "-b", str(CASES / "noise_referral.sp")], cwd=folder, check=True,
                   capture_output=True)
    return folder
