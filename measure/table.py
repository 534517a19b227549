# ------------------------------------------------------------------------------
# table.py    Reader for ngspice wrdata tables with vector names
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.common import read_text

SCALES = ("time", "frequency")


def read_table(path, columns=None, scale=None):
    path = Path(path)
    text = read_text(path)

    # Header
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0][1]
    if names[0] not in SCALES:
        raise MeasureError(
            f"{path}: first column is '{names[0]}', not time or frequency "
            f"(write it with wr_vecnames and wr_singlescale set)")
    if scale is not None and names[0] != scale:
        raise MeasureError(f"{path}: scale is {names[0]}, expected {scale}")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")

    # Columns asked for
    wanted = list(dict.fromkeys(names if columns is None else [names[0], *columns]))
    for name in wanted:
        found = names.count(name)
        if found == 0:
            raise MeasureError(f"{path}: no column '{name}' (has {' '.join(names)})")
        if found > 1:
            raise MeasureError(f"{path}: column '{name}' appears {found} times")

    # Rows
    for number, fields in rows:
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, the header {len(names)}")
    try:
        values = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(
                        f"{path}: line {number} holds '{field}', not a number") from None
        raise
    bad = ~np.isfinite(values)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise MeasureError(
            f"{path}: line {rows[row][0]} holds {values[row, column]} in '{names[column]}'")

    # Scale must increase. wrdata prints 9 digits unless numdgt is raised, which
    # merges the closely spaced time points that ngspice takes after a breakpoint.
    step = np.diff(values[:, 0])
    if (step <= 0).any():
        row = int(np.flatnonzero(step <= 0)[0]) + 1
        raise MeasureError(
            f"{path}: {names[0]} does not increase at line {rows[row][0]} "
            f"(a deck that writes it needs 'set numdgt=15')")

    return {name: values[:, names.index(name)].copy() for name in wanted}
