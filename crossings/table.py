#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# table.py    Crossing run figures as reStructuredText tables
# ------------------------------------------------------------------------------

import argparse
import math
import re
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
CAUSE = re.compile(r"(error|failed|not available|out of interval)", re.IGNORECASE)


# ==============================================================================
# Reading a run
# ==============================================================================

def read_figures(run_folder):
    figures = {}
    for name in ("run.log", "post.log", "command.log"):
        path = run_folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            figures.setdefault(match.group(1), []).append(value)
    return figures


def first_cause(run_folder):
    if not run_folder.exists():
        return "not run"
    for name in ("post.log", "run.log"):
        path = run_folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if CAUSE.search(line) and not line.rstrip().endswith(":"):
                text = re.sub(r"\S*/(\S+)", r"\1", " ".join(line.split()))
                return text if len(text) <= 70 else text[:67] + "..."
    return "no value printed"


# ==============================================================================
# Formatting
# ==============================================================================

def number(value):
    if math.isnan(value) or math.isinf(value):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3:
        return f"{value:.6g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 6)}f}" if abs(value) < 1e6 else f"{value:.4g}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}"
    if "min" in spec:
        return f"at least {spec['min']}"
    return f"at most {spec['max']}"


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines)


# ==============================================================================
# Tables
# ==============================================================================

def row_table(config, spec_folder):
    corners = [corner["name"] for corner in config["corner"]]
    rows = []
    for spec in config["spec"]:
        bench, figure = spec["figure"].split(".")
        for corner in corners:
            run_folder = spec_folder / bench / corner
            values = read_figures(run_folder).get(figure)
            if not values:
                rows.append([spec["name"], corner, limit_text(spec), "", spec.get("unit", ""),
                             "fail, " + first_cause(run_folder)])
                continue
            value = values[-1]
            low = spec.get("min", -math.inf)
            high = spec.get("max", math.inf)
            status = "pass" if low <= value <= high else "fail"
            rows.append([spec["name"], corner, limit_text(spec), number(value), spec.get("unit", ""), status])
    return simple_table(["row", "corner", "limit", "figure", "unit", "status"], rows)


def figure_table(config, spec_folder, bench):
    corners = [corner["name"] for corner in config["corner"]]
    by_corner = {corner: read_figures(spec_folder / bench / corner) for corner in corners}
    names = []
    for figures in by_corner.values():
        names += [name for name in figures if name not in names]
    rows = []
    for name in names:
        cells = []
        for corner in corners:
            values = by_corner[corner].get(name, [])
            cells.append(" / ".join(number(value) for value in values) if values else "none")
        rows.append([name] + cells)
    if not rows:
        rows = [["(no figure printed)"] + ["none"] * len(corners)]
    return simple_table(["figure"] + corners, rows)


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser(description="Print a crossing run's figures as RST tables.")
    parser.add_argument("out", type=Path, help="the run's --out folder")
    parser.add_argument("--config", type=Path, default=Path("crossings/cleduty_crossings.toml"))
    parser.add_argument("--benches", action="store_true", help="also print every figure of each bench")
    parser.add_argument("--section", default="5", help="section number of the bench subsections")
    arguments = parser.parse_args()

    config = tomllib.loads(arguments.config.read_text())
    spec_folder = arguments.out / "spec"

    print(row_table(config, spec_folder))
    if arguments.benches:
        for number, bench in enumerate(config["bench"], start=1):
            title = f"{arguments.section}.{number} {bench['name']}"
            print()
            print(title)
            print("-" * len(title))
            print()
            print(f"The {bench['name']} bench printed the figures below.")
            print()
            print(figure_table(config, spec_folder, bench["name"]))


if __name__ == "__main__":
    main()
