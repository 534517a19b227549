# ------------------------------------------------------------------------------
# test_table.py    Reader checks on good and broken wrdata tables
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.table import read_table

CASES = Path(__file__).parent / "cases"


# ==============================================================================
# Good tables
# ==============================================================================

def test_reads_ngspice_transient():
    data = read_table(CASES / "wrdata_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert len(data["time"]) == 11
    assert data["time"][1] == pytest.approx(1.0012628e-08, rel=1e-12)
    assert data["i(v1)"][7] == pytest.approx(-6.34622405e-04, rel=1e-12)


def test_selects_columns_and_keeps_scale():
    data = read_table(CASES / "wrdata_tran.txt", ["i(v1)"], scale="time")
    assert list(data) == ["time", "i(v1)"]


def test_wrong_scale_fails():
    with pytest.raises(MeasureError, match="expected frequency"):
        read_table(CASES / "wrdata_tran.txt", scale="frequency")


def test_complex_vector_is_ambiguous():
    # ngspice writes a complex vector as two columns under one name
    with pytest.raises(MeasureError, match="appears 2 times"):
        read_table(CASES / "wrdata_ac_complex.txt", ["v(out)"])


# ==============================================================================
# Broken tables
# ==============================================================================

GOOD = " time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n"

BROKEN = {
    "empty":           ("", "empty"),
    "blank":           ("\n  \n", "empty"),
    "header only":     (" time v(a)\n", "no data rows"),
    "no header":       (" 0 1\n 1e-9 2\n", "not time or frequency"),
    "short row":       (" time v(a)\n 0 1\n 1e-9\n", "line 3 has 1 fields"),
    "long row":        (" time v(a)\n 0 1\n 1e-9 2 3\n", "line 3 has 3 fields"),
    "text in row":     (" time v(a)\n 0 1\n 1e-9 2.0x\n", "line 3 holds '2.0x'"),
    "nan":             (" time v(a)\n 0 1\n 1e-9 nan\n", "line 3 holds nan"),
    "infinite":        (" time v(a)\n 0 1\n 1e-9 -inf\n", "line 3 holds -inf"),
    "time goes back":  (" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "does not increase at line 4"),
    "time repeats":    (" time v(a)\n 0 1\n 1e-9 2\n 1e-9 3\n", "does not increase at line 4"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_table_fails(run_folder, case):
    text, message = BROKEN[case]
    path = run_folder / "broken.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message.replace("(", r"\(")):
        read_table(path)


def test_good_table_reads(run_folder):
    path = run_folder / "good.txt"
    path.write_text(GOOD)
    data = read_table(path, ["v(a)"])
    np.testing.assert_array_equal(data["v(a)"], [1, 2, 3])


def test_missing_file_fails(run_folder):
    with pytest.raises(MeasureError, match="no such file"):
        read_table(run_folder / "absent.txt")


def test_missing_column_fails(run_folder):
    path = run_folder / "good.txt"
    path.write_text(GOOD)
    with pytest.raises(MeasureError, match=r"no column 'v\(b\)'"):
        read_table(path, ["v(b)"])


def test_nine_digit_times_fail():
    # ngspice's default wrdata precision repeats times just after a breakpoint
    with pytest.raises(MeasureError, match="does not increase at line 5 .*numdgt"):
        read_table(CASES / "wrdata_nine_digits.txt")
