# ------------------------------------------------------------------------------
# test_decks.py    Decks run one after another for a command bench
# ------------------------------------------------------------------------------

import os

import pytest

CORNER = {
    "SIGNOFF_CORNER":  "tt",
    "SIGNOFF_VDD":     "1.8",
    "SIGNOFF_VCM":     "0.9",
    "SIGNOFF_VREFP":   "1.15",
    "SIGNOFF_VREFN":   "0.65",
}

# A divider that writes its record, and a deck that ngspice refuses
DIVIDER = """divider
.include corner.spice
V1 top 0 {value}
R1 top mid 1k
R2 mid 0 3k
.control
op
let ratio = v(mid)/v(top)
echo "ratio = $&ratio" > divider.txt
.endc
.end
"""

BROKEN = """broken
.include corner.spice
V1 top 0 1
Q1 top 0 0 missing_model
.control
op
.endc
.end
"""


@pytest.fixture
def project(run_folder, monkeypatch):
    """A project root with the loop's files, and a corner's run folder inside it."""
    (run_folder / "spice").mkdir()
    (run_folder / "spice" / "cleduty.spice").write_text("* loop\n")
    (run_folder / "benches").mkdir()
    (run_folder / "benches" / "fixture.spice").write_text("* fixture\n.param value = 2\n")
    (run_folder / "benches" / "divider.sp").write_text(DIVIDER)
    (run_folder / "benches" / "broken.sp").write_text(BROKEN)
    folder = run_folder / "run"
    folder.mkdir()
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    values = {**CORNER, "SIGNOFF_DIR": str(folder),
              "SIGNOFF_HEADER": str(folder / "header.spice"),
              "SIGNOFF_NETLIST": str(folder / "cells.spice"),
              "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return folder


def test_decks_run_in_the_run_folder(command, project):
    result = command("decks", ["divider.sp"])
    assert result.code == 0, result.err
    assert result.out == ""
    assert (project / "divider.txt").read_text().strip() == "ratio = 0.75"
    assert "header.spice" in (project / "corner.spice").read_text()


def test_refused_deck_fails(command, project):
    result = command("decks", ["divider.sp", "broken.sp"])
    assert result.code == 1
    assert "broken.log" in result.err
    assert (project / "divider.txt").exists()


def test_missing_deck_fails(command, project):
    result = command("decks", ["missing.sp"])
    assert result.code == 1
    assert "missing.sp: cannot be read" in result.err


def test_deck_in_a_folder_fails(command, project):
    result = command("decks", ["benches/divider.sp"])
    assert result.code == 1
    assert "give the deck's file name under benches/" in result.err


def test_deck_named_twice_fails(command, project):
    result = command("decks", ["divider.sp", "divider.sp"])
    assert result.code != 0
    assert "a deck is named twice" in result.err


def test_missing_corner_fails(command, project, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER")
    result = command("decks", ["divider.sp"])
    assert result.code == 1
    assert "SIGNOFF_CORNER is not set" in result.err
