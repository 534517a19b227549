# ------------------------------------------------------------------------------
# test_flow.py    Slack and violations from flow report excerpts
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"

CORNERS = ["--corner", "slow", "--corner", "fast"]


def arguments(timing="flow_timing.rpt", drc="flow_drc.rpt", antennas="flow_antennas.log"):
    return ["--timing", timing, "--drc", drc, "--antennas", antennas, *CORNERS]


def section(corner, delay, groups):
    rows = "\n".join(f"{name:<32}{slack:>14.4f}" for name, slack in groups)
    return (f"corner {corner} {delay}\nGroup                                    Slack\n"
            f"{'-' * 46}\n{rows}\n\n")


def write_timing(folder, sections, name="timing.rpt"):
    (folder / name).write_text("".join(section(*part) for part in sections))
    return name


def copy_case(folder, name):
    (folder / name).write_text((CASES / name).read_text())


@pytest.fixture
def cases(run_folder):
    for name in ("flow_timing.rpt", "flow_drc.rpt", "flow_antennas.log"):
        copy_case(run_folder, name)
    return run_folder


# ==============================================================================
# Known answers
# ==============================================================================

def test_report_excerpts(command, cases):
    # setup from the slow corner's path-delay group, hold from the fast
    # corner's removal check; three routing violations and two antenna nets
    result = command("flow", arguments())
    assert result.code == 0, result.err
    assert result.out.splitlines() == ["setup_slack_ns = 4.390500", "hold_slack_ns = 0.109900",
                                       "violations = 5"]


def test_clean_layout_counts_zero(command, cases):
    (cases / "empty_drc.rpt").write_text("")
    (cases / "clean.log").write_text("[INFO ANT-0002] Found 0 net violations.\n"
                                     "[INFO ANT-0001] Found 0 pin violations.\n")
    result = command("flow", arguments(drc="empty_drc.rpt", antennas="clean.log"))
    assert result.code == 0, result.err
    assert result.figures["violations"] == 0


@pytest.mark.parametrize("first", ["slow", "fast"])
@pytest.mark.parametrize("worst", ["slow", "fast"])
def test_worst_corner_in_either_order(command, cases, first, worst):
    # the negative slack stays negative, and the smaller one wins wherever it is
    slack = {corner: {"max": [("clk", 2.5), ("path delay", 4.0)],
                      "min": [("clk", 0.3), ("asynchronous", 0.6)]}
             for corner in ("slow", "fast")}
    slack[worst]["max"] = [("clk", -0.25), ("path delay", 4.0)]
    slack[worst]["min"] = [("clk", 0.3), ("asynchronous", 0.05)]
    order = [first, "fast" if first == "slow" else "slow"]
    name = write_timing(cases, [(corner, delay, slack[corner][delay])
                                for corner in order for delay in ("max", "min")])
    result = command("flow", arguments(timing=name))
    assert result.code == 0, result.err
    assert result.figures["setup_slack_ns"] == pytest.approx(-0.25, abs=1e-9)
    assert result.figures["hold_slack_ns"] == pytest.approx(0.05, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_group_in_either_order(command, cases, order):
    groups = [("clk", 1.2), ("asynchronous", 0.6)]
    groups = [groups[index] for index in order]
    name = write_timing(cases, [(corner, delay, groups)
                                for corner in ("slow", "fast") for delay in ("max", "min")])
    result = command("flow", arguments(timing=name))
    assert result.code == 0, result.err
    assert result.figures["setup_slack_ns"] == pytest.approx(0.6, abs=1e-9)
    assert result.figures["hold_slack_ns"] == pytest.approx(0.6, abs=1e-9)


# ==============================================================================
# Missing and garbled reports
# ==============================================================================

@pytest.mark.parametrize("missing", ["timing", "drc", "antennas"])
def test_missing_report_fails(command, cases, missing):
    result = command("flow", arguments(**{missing: "absent.txt"}))
    assert result.code == 1
    assert result.out == ""
    assert "no such file" in result.err


@pytest.mark.parametrize("text, message", [
    ("corner slow max\nGroup  Slack\nclk    5.36x\n", "not a path group"),
    ("corner slow max\nNo paths found.\n", "not a path group"),
    ("clk    5.3618\n", "before any corner"),
    ("", "no max report for corner slow"),
])
def test_garbled_timing_fails(command, cases, text, message):
    (cases / "garbled.rpt").write_text(text)
    result = command("flow", arguments(timing="garbled.rpt"))
    assert result.code == 1
    assert message in result.err


def test_missing_corner_fails(command, cases):
    name = write_timing(cases, [("slow", "max", [("clk", 5.0)]), ("slow", "min", [("clk", 0.2)])])
    result = command("flow", arguments(timing=name))
    assert result.code == 1
    assert "no max report for corner fast" in result.err


def test_empty_corner_fails(command, cases):
    name = write_timing(cases, [(corner, delay, [] if (corner, delay) == ("fast", "min")
                                 else [("clk", 1.0)])
                                for corner in ("slow", "fast") for delay in ("max", "min")])
    result = command("flow", arguments(timing=name))
    assert result.code == 1
    assert "the min report for corner fast has no paths" in result.err


def test_repeated_corner_fails(command, cases):
    name = write_timing(cases, [(corner, delay, [("clk", 1.0)])
                                for corner in ("slow", "fast", "slow") for delay in ("max", "min")])
    result = command("flow", arguments(timing=name))
    assert result.code == 1
    assert "repeats corner slow max" in result.err


def test_garbled_drc_fails(command, cases):
    (cases / "drc.rpt").write_text("Number of violations = 0\n")
    result = command("flow", arguments(drc="drc.rpt"))
    assert result.code == 1
    assert "not a detailed-route DRC report" in result.err


@pytest.mark.parametrize("text", ["", "[INFO ANT-0001] Found 3 pin violations.\n",
                                  "[INFO ANT-0002] Found 0 net violations.\n" * 2])
def test_garbled_antennas_fail(command, cases, text):
    (cases / "antennas.log").write_text(text)
    result = command("flow", arguments(antennas="antennas.log"))
    assert result.code == 1
    assert "antenna summaries" in result.err
