#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    Results table from the last signoff runs
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("cleduty", "comparator", "bias", "dac", "margins")

# What each row's figure is simulated on
SOURCE = {
    "limit_cycle_frequency": "transistors, drawn blocks extracted",
    "frequency_mismatch":    "transistors, drawn blocks extracted, 30 samples a corner",
    "duty_nonlinearity":     "transistors, drawn blocks extracted",
    "transfer_corners":      "transistors, drawn blocks extracted",
    "transfer_typical":      "transistors, drawn blocks extracted",
    "input_noise":           ".noise estimate, drawn blocks extracted",
    "input_noise_range":     ".noise estimate, drawn blocks extracted",
    "input_offset":          "transistors, drawn blocks extracted, 30 samples",
    "power":                 "transistors, drawn blocks extracted",
    "startup":               "transistors, drawn blocks extracted",
    "startup_forced":        "transistors, drawn blocks extracted",
    "comparator_delay":      "comparator, bias generator and DAC extracted",
    "comparator_margin":     "comparator and bias generator schematics",
    "ota_phase_margin":      "OTA schematic, drawn blocks extracted as its loads",
    "cmfb_phase_margin":     "OTA schematic, drawn blocks extracted as its loads",
    "replica_phase_margin":  "bias generator extracted, comparator extracted as its load",
    "dac_switch_resistance": "DAC extracted",
    "model_agreement":       "model against transistors, drawn blocks extracted",
    "model_frequency":       "model, parameters from block runs",
    "sndr":                  "model, parameters from block runs",
    "testmode":              "transistors, drawn blocks extracted, controller RTL",
    "testmode_duty":         "transistors, drawn blocks extracted, controller RTL",
    "testmode_period_count": "transistors, drawn blocks extracted, controller RTL",
    "testmode_high_count":   "transistors, drawn blocks extracted, controller RTL",
    "controller_bench":      "controller RTL in Icarus",
    "controller_reset":      "controller RTL in Icarus",
    "flow_setup_slack":      "controller routed by OpenROAD, sky130hd",
    "flow_hold_slack":       "controller routed by OpenROAD, sky130hd",
    "flow_violations":       "controller routed by OpenROAD, sky130hd",
}

STATUS = {"pass": "met", "fail": "missed", "stretch": "printed"}


def fail(message):
    sys.exit(f"results: {message}")


# ==============================================================================
# Rows of a configuration and their figures
# ==============================================================================

def rows_of(config):
    path = ROOT / "signoff" / f"{config}.toml"
    with path.open("rb") as handle:
        settings = tomllib.load(handle)
    rows = list(settings.get("spec", []))
    include = settings.get("include")
    if include:
        with (ROOT / include).open("rb") as handle:
            rows = list(tomllib.load(handle).get("spec", [])) + rows
    return rows


def figures_of(runs, config):
    folder = runs / config
    report = folder / "report.json"
    values = folder / "spec" / "values.csv"
    for path in (report, values):
        if not path.exists():
            fail(f"{path} is missing; run 'signoff run signoff/{config}.toml' first")
    items = json.loads(report.read_text())["checks"]["spec"]["items"]
    # A row that the command itself holds open is named as such, not as missed
    status = {item["name"]: ("held open by signoff"
                             if item.get("pending", "").startswith("tool:") else item["status"])
              for item in items}
    figures = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["row"], []).append(
                (record["where"], float(record["value"]), record["unit"]))
    return status, figures


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    else:
        text = f"at most {row['max']:g}"
    text = f"{text} {unit}".strip()
    if row.get("statistic"):
        text += f" ({row['statistic']})"
    return text


def figure_text(values):
    if not values:
        return "not measured", ""
    unit = values[0][2]
    if len(values) == 1:
        where, value, _ = values[0]
        return f"{value:.4g} {unit}".strip(), where
    least = min(values, key=lambda entry: entry[1])
    most = max(values, key=lambda entry: entry[1])
    if least[1] == most[1]:
        return f"{least[1]:.4g} {unit}".strip(), f"all {len(values)}"
    typical = [value for where, value, _ in values if where == "tt"]
    text = f"{least[1]:.4g} to {most[1]:.4g} {unit}".strip()
    if typical:
        text += f" ({typical[0]:.4g} at tt)"
    if least[0] == most[0]:
        return text, least[0]
    return text, f"{least[0]}; {most[0]}"


def table(runs):
    lines = []
    for config in CONFIGS:
        status, figures = figures_of(runs, config)
        for row in rows_of(config):
            name = row["name"]
            if name not in SOURCE:
                fail(f"row {name} of {config} has no source in SOURCE")
            if name not in status and not row.get("stretch"):
                fail(f"row {name} of {config} is not in its report")
            figure, where = figure_text(figures.get(name, []))
            if row.get("stretch"):
                state = "printed"
            elif name not in figures:
                state = "not measured"
            else:
                state = STATUS.get(status[name], status[name])
            lines.append((f"{name} ({config})", limit_text(row), figure, where, SOURCE[name],
                          state))
    return lines


# ==============================================================================
# Output
# ==============================================================================

HEADER = ("row", "limit", "figure", "corners of the extremes", "simulated on", "status")


def restructured(lines, run):
    out = [".. Generated by doc/results.py from the signoff reports of",
           f".. {run}. Do not edit.", "", ".. list-table::", "   :header-rows: 1",
           "   :widths: 18 14 20 16 22 10", ""]
    for line in [HEADER, *lines]:
        out.append(f"   * - {line[0]}")
        out.extend(f"     - {cell}" for cell in line[1:])
    return "\n".join(out) + "\n"


def markdown(lines):
    out = ["| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    out.extend("| " + " | ".join(line) + " |" for line in lines)
    return "\n".join(out) + "\n"


def main():
    options = argparse.ArgumentParser(description="Results table from the signoff reports.")
    options.add_argument("--run", required=True, help="words that name the run, for the header")
    options.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                         help="folder of the signoff runs (default: build/signoff)")
    options.add_argument("--markdown", action="store_true",
                         help="print a Markdown table for the README instead")
    settings = options.parse_args()
    lines = table(settings.runs)
    if settings.markdown:
        sys.stdout.write(markdown(lines))
    else:
        (ROOT / "doc" / "results_table.rst").write_text(restructured(lines, settings.run))


if __name__ == "__main__":
    main()
