#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet plots from the typical-corner bench records
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.edges import periods
from measure.noise import load
from measure.table import read_table

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
LEVELS = (-0.3, -0.15, 0.0, 0.15, 0.3)


# spec folder of a whole 'signoff run', or None for the 'signoff sim' folders
SPEC = None


def folder(bench):
    spec = SPEC if SPEC is not None else RUNS / f"cleduty.sim.{bench}" / "spec"
    return spec / bench / "tt"


def record(bench, name):
    path = folder(bench) / name
    if not path.exists():
        sys.exit(f"plots: {path} is missing; run 'make run' first")
    return read_table(path)


def save(figure, title, name):
    figure.suptitle(title)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)


def linearity_periods():
    result = []
    for index in range(len(LEVELS)):
        data = record("linearity", f"pwm_{index}.txt")
        result.append(periods(data["time"], data["v(pwm)"], 2.0e-6, 4))
    return result


# ==============================================================================
# Limit cycle at zero input
# ==============================================================================

def limit_cycle():
    data = record("limit_cycle", "pwm.txt")
    time = data["time"]
    shown = (time >= 3.4e-6) & (time <= 4.0e-6)
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(time[shown] * 1e6, data["v(pwm)"][shown], color="black", linewidth=1)
    axes[0].set_ylabel("pwm (V)")
    axes[1].plot(time[shown] * 1e6, data["v(xdut.xloop.xdac.swp)"][shown], color="tab:blue",
                 linewidth=1)
    axes[1].set_ylabel("DAC p side (V)")
    axes[1].set_xlabel("time (us)")
    save(figure, "Zero-input limit cycle, tt, drawn blocks extracted", "limit_cycle_tt.png")


# ==============================================================================
# Duty against DC input
# ==============================================================================

def transfer():
    duty = [cycle.mean_duty for cycle in linearity_periods()]
    level = np.array(LEVELS)
    error = 100 * (np.array(duty) - (0.5 + level))
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    axes[0].plot(level, duty, "o-", color="black")
    axes[0].set_ylabel("duty")
    axes[1].plot(level, error, "o-", color="tab:red")
    axes[1].set_ylabel("error (% FS)")
    axes[1].set_xlabel("differential input (V)")
    save(figure, "Duty against DC input, tt, drawn blocks extracted", "transfer_tt.png")


# ==============================================================================
# Frequency against DC input
# ==============================================================================

def frequency():
    measured = [cycle.mean_frequency * 1e-6 for cycle in linearity_periods()]
    level = np.array(LEVELS)
    centre = measured[LEVELS.index(0.0)]
    sweep = np.linspace(-0.3, 0.3, 61)
    figure, axes = plt.subplots(figsize=(6, 2.8))
    axes.plot(sweep, centre * (1 - (sweep / 0.5) ** 2), color="gray", linewidth=1,
              label="f0 (1 - (Vin/Vfs)^2)")
    axes.plot(level, measured, "o", color="black", label="transistors")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.legend(frameon=False)
    save(figure, "Limit-cycle frequency against DC input, tt, drawn blocks extracted", "frequency_tt.png")


# ==============================================================================
# Input-referred noise density
# ==============================================================================

def noise():
    records = folder("noise")
    if not records.exists():
        sys.exit(f"plots: {records} is missing; run 'make plots' from the start")
    low, high = 1e3, 500e3
    grid = np.geomspace(low, high, 400)
    integrator = load(records, "noise_int.txt", "onoise_spectrum", low, high)
    gain = load(records, "gain_int.txt", "gain_mag", low, high)
    comparator = load(records, "noise_cmp.txt", "inoise_spectrum", low, high)

    # Comparator noise is shaped by the integrator's inverse gain, as in measure.noise,
    # but shown here without the folding of its wideband part
    shaped = comparator(grid) / gain(grid)
    referred = integrator(grid) / gain(grid)
    figure, axes = plt.subplots(figsize=(6, 3.0))
    axes.loglog(grid, np.sqrt(referred) * 1e9, color="black", label="integrator")
    axes.loglog(grid, np.sqrt(shaped) * 1e9, color="tab:blue", label="comparator, shaped")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(frameon=False)
    save(figure, "Input-referred noise density, tt, .noise estimate", "noise_tt.png")


if __name__ == "__main__":
    options = argparse.ArgumentParser(description="Datasheet plots from tt bench records.")
    options.add_argument("--spec", type=Path,
                         help="spec folder of a whole signoff run, such as "
                              "build/signoff/cleduty/spec (default: the signoff sim folders)")
    SPEC = options.parse_args().spec
    limit_cycle()
    transfer()
    frequency()
    noise()
