# ------------------------------------------------------------------------------
# test_contributors.py    Device noise shares from .noise summaries
# ------------------------------------------------------------------------------

import numpy as np
import pytest

FREQUENCY = np.geomspace(1e3, 1e10, 141)

# Names as ngspice writes them, parts beside each device
MOSFET   = "onoise.m.xcmp.xm1.msky130_fd_pr__nfet_01v8"
RESISTOR = "onoise_r.xcbias.xrd1.rbody"
TOP      = "onoise_rcinp"
PARTS    = {MOSFET: [".id", ".1overf", ".rd"], RESISTOR: ["_thermal", "_1overf"],
            TOP: ["_thermal", "_1overf"]}


def write_raw(path, columns, points=None, flags="real"):
    names = list(columns)
    points = len(FREQUENCY) if points is None else points
    lines = ["Title: summary", "Date: today", "Plotname: Noise Spectral Density Curves",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for row in range(len(FREQUENCY)):
        values = [columns[name][row] for name in names]
        lines.append(f" {row}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def summary(densities, total=None):
    """Columns of a summary with white device densities, each split into equal parts."""
    columns = {"frequency": FREQUENCY, "inoise_spectrum": np.full_like(FREQUENCY, 1e-9)}
    for name, density in densities.items():
        columns[name] = np.full_like(FREQUENCY, density)
        for part in PARTS[name]:
            columns[name + part] = np.full_like(FREQUENCY, density / np.sqrt(len(PARTS[name])))
    if total is None:
        total = np.sqrt(sum(density ** 2 for density in densities.values()))
    columns["onoise_spectrum"] = np.full_like(FREQUENCY, total)
    return columns


def names(result):
    return [line.split(" is ")[1] for line in result.err.splitlines()
            if line.startswith("contributor ")]


# ==============================================================================
# Known answers
# ==============================================================================

def test_known_shares(command, run_folder):
    # Powers 9, 4 and 3 of 16
    write_raw(run_folder / "noise_devices.raw", summary({MOSFET: 3.0, RESISTOR: 2.0,
                                                         TOP: np.sqrt(3.0)}))
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"contrib_1_pct": 56.25, "contrib_2_pct": 25.0,
                                            "contrib_3_pct": 18.75}, abs=1e-5)
    assert names(result) == ["m.xcmp.xm1.msky130_fd_pr__nfet_01v8", "r.xcbias.xrd1.rbody",
                             "rcinp"]


@pytest.mark.parametrize("mosfet, resistor, order", [
    (2.0, 1.0, ["m.xcmp.xm1.msky130_fd_pr__nfet_01v8", "r.xcbias.xrd1.rbody"]),
    (1.0, 2.0, ["r.xcbias.xrd1.rbody", "m.xcmp.xm1.msky130_fd_pr__nfet_01v8"]),
])
def test_ranking_either_order(command, run_folder, mosfet, resistor, order):
    write_raw(run_folder / "noise_devices.raw", summary({MOSFET: mosfet, RESISTOR: resistor}))
    result = command("contributors", ["--file", "noise_devices.raw", "--top", 1])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"contrib_1_pct": 80.0}, abs=1e-5)
    assert names(result) == order[:1]


def test_ngspice_summary(command, noise_referral):
    # 2 kohm and 1 kohm in series with the inputs
    result = command("contributors", ["--dir", noise_referral, "--file", "noise_devices.raw"])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"contrib_1_pct": 200 / 3, "contrib_2_pct": 100 / 3},
                                           rel=1e-6)
    assert names(result) == ["rn", "r.xside.rp"]


# ==============================================================================
# Leaf cells and parallel copies from the netlist
# ==============================================================================

# Two tail fingers with drain and source swapped, a kit resistor of two ngspice
# devices, a pair device on other nets, and a project resistor that stays alone
NETLIST = """* cells
.subckt comparator inp inn out vdd vss
XT1 tail bias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1
XT2 vss bias tail vss sky130_fd_pr__nfet_01v8 w=7 l=1
XP1 out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2
+ l=0.5
XRD tail vss vss sky130_fd_pr__res_high_po w=1 l=6
RLOAD out vdd 10k
.ends comparator
XCMP cinp cinn cout vdd 0 comparator
"""

GROUPED = {
    "onoise.m.xcmp.xt1.msky130_fd_pr__nfet_01v8": 2.0,
    "onoise.m.xcmp.xt2.msky130_fd_pr__nfet_01v8": 2.0,
    "onoise.m.xcmp.xp1.msky130_fd_pr__nfet_01v8_lvt": np.sqrt(6.0),
    "onoise_r.xcmp.xrd.rbody": np.sqrt(2.0),
    "onoise_r.xcmp.xrd.rhead": 1.0,
    "onoise_r.xcmp.rload": 1.0,
}


def grouped_summary():
    columns = {"frequency": FREQUENCY, "inoise_spectrum": np.full_like(FREQUENCY, 1e-9)}
    for name, density in GROUPED.items():
        columns[name] = np.full_like(FREQUENCY, density)
    total = np.sqrt(sum(density ** 2 for density in GROUPED.values()))
    columns["onoise_spectrum"] = np.full_like(FREQUENCY, total)
    return columns


def test_parallel_copies_count_once(command, run_folder):
    # Powers 8, 6, 3 and 1 of 18
    write_raw(run_folder / "noise_devices.raw", grouped_summary())
    (run_folder / "cells.spice").write_text(NETLIST)
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice"])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"contrib_1_pct": 800 / 18, "contrib_2_pct": 600 / 18,
                                            "contrib_3_pct": 300 / 18, "contrib_4_pct": 100 / 18},
                                           abs=1e-5)
    assert names(result) == ["xcmp.xt1 and 1 more in parallel", "xcmp.xp1", "xcmp.xrd",
                             "r.xcmp.rload"]


def test_copies_on_other_nets_stay_apart(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", grouped_summary())
    moved = NETLIST.replace("XT2 vss bias tail", "XT2 vss bias out")
    (run_folder / "cells.spice").write_text(moved)
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice"])
    assert result.code == 0, result.err
    assert result.figures["contrib_2_pct"] == pytest.approx(400 / 18, abs=1e-5)
    assert names(result) == ["xcmp.xp1", "xcmp.xt1", "xcmp.xt2", "xcmp.xrd", "r.xcmp.rload"]


def test_missing_netlist_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", grouped_summary())
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice"])
    assert result.code == 1
    assert "cells.spice: no such file" in result.err


def test_netlist_port_count_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", grouped_summary())
    (run_folder / "cells.spice").write_text(NETLIST.replace("XCMP cinp cinn", "XCMP cinp"))
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice"])
    assert result.code == 1
    assert "xcmp: 4 nodes on comparator of 5 ports" in result.err


# ==============================================================================
# Extracted devices under their schematic names
# ==============================================================================

# The extracted cell splits the tail into two fingers on labelled nets and
# keeps a drawn dummy that the schematic lacks
EXTRACTED = """* cells
.subckt comparator inp inn out vdd vss
X0 tail bias vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1
X1 vss bias tail vss sky130_fd_pr__nfet_01v8 w=3.5 l=1
X2 out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends comparator
XCMP cinp cinn cout vdd 0 comparator
"""

SCHEMATIC = """* comparator schematic
.subckt comparator inp inn out vdd vss
XTAIL tail bias vss vss sky130_fd_pr__nfet_01v8 w=7 l=1 nf=2
XPAIRA out inp tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XPAIRB tail inp out vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends comparator
"""

DRAWN = {
    "onoise.m.xcmp.x0.msky130_fd_pr__nfet_01v8": 2.0,
    "onoise.m.xcmp.x1.msky130_fd_pr__nfet_01v8": 2.0,
    "onoise.m.xcmp.x2.msky130_fd_pr__nfet_01v8_lvt": np.sqrt(3.0),
    "onoise.m.xcmp.x3.msky130_fd_pr__nfet_01v8": 1.0,
}


def drawn_summary():
    columns = {"frequency": FREQUENCY, "inoise_spectrum": np.full_like(FREQUENCY, 1e-9)}
    for name, density in DRAWN.items():
        columns[name] = np.full_like(FREQUENCY, density)
    total = np.sqrt(sum(density ** 2 for density in DRAWN.values()))
    columns["onoise_spectrum"] = np.full_like(FREQUENCY, total)
    return columns


def test_schematic_names(command, run_folder):
    # Powers 8, 3 and 1 of 12
    write_raw(run_folder / "noise_devices.raw", drawn_summary())
    (run_folder / "cells.spice").write_text(EXTRACTED)
    (run_folder / "comparator.spice").write_text(SCHEMATIC)
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice",
                                      "--schematic", "comparator.spice"])
    assert result.code == 0, result.err
    assert result.figures == pytest.approx({"contrib_1_pct": 800 / 12, "contrib_2_pct": 300 / 12,
                                            "contrib_3_pct": 100 / 12}, abs=1e-5)
    assert names(result) == ["xcmp.xtail", "xcmp.xpaira and 1 more in parallel", "xcmp.x3"]


def test_schematic_on_other_nets_keeps_extracted_names(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", drawn_summary())
    (run_folder / "cells.spice").write_text(EXTRACTED)
    (run_folder / "comparator.spice").write_text(SCHEMATIC.replace("XTAIL tail bias", "XTAIL out bias"))
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice",
                                      "--schematic", "comparator.spice"])
    assert result.code == 0, result.err
    assert names(result) == ["xcmp.x0 and 1 more in parallel", "xcmp.xpaira and 1 more in parallel",
                             "xcmp.x3"]


def test_drawn_resistor_width_in_its_name(command, run_folder):
    # Magic writes res_high_po_0p35 where the schematic gives w=0.35
    columns = drawn_summary()
    columns["onoise_r.xcmp.x4.rbody"] = np.full_like(FREQUENCY, 3.0)
    columns["onoise_spectrum"] = np.full_like(FREQUENCY, np.sqrt(12.0 + 9.0))
    write_raw(run_folder / "noise_devices.raw", columns)
    extracted = EXTRACTED.replace(".ends comparator", "X4 out inn vss sky130_fd_pr__res_high_po_0p35 l=60\n.ends comparator")
    schematic = SCHEMATIC.replace(".ends comparator", "XRF out inn vss sky130_fd_pr__res_high_po w=0.35 l=60\n.ends comparator")
    (run_folder / "cells.spice").write_text(extracted)
    (run_folder / "comparator.spice").write_text(schematic)
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice",
                                      "--schematic", "comparator.spice"])
    assert result.code == 0, result.err
    assert names(result)[:2] == ["xcmp.xrf", "xcmp.xtail"]
    assert result.figures["contrib_1_pct"] == pytest.approx(900 / 21, abs=1e-5)


def test_missing_schematic_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", drawn_summary())
    (run_folder / "cells.spice").write_text(EXTRACTED)
    result = command("contributors", ["--file", "noise_devices.raw", "--netlist", "cells.spice",
                                      "--schematic", "comparator.spice"])
    assert result.code == 1
    assert "comparator.spice: no such file" in result.err


def test_schematic_without_netlist_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", drawn_summary())
    (run_folder / "comparator.spice").write_text(SCHEMATIC)
    result = command("contributors", ["--file", "noise_devices.raw", "--schematic", "comparator.spice"])
    assert result.code != 0
    assert "--schematic needs --netlist" in result.err


# ==============================================================================
# Broken inputs
# ==============================================================================

def test_missing_file_fails(command, run_folder):
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "noise_devices.raw: no such file" in result.err


def test_short_values_fail(command, run_folder):
    path = run_folder / "noise_devices.raw"
    write_raw(path, summary({MOSFET: 1.0, RESISTOR: 1.0}))
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "numbers where 141 points" in result.err


def test_garbled_value_fails(command, run_folder):
    path = run_folder / "noise_devices.raw"
    write_raw(path, summary({MOSFET: 1.0, RESISTOR: 1.0}))
    path.write_text(path.read_text().replace("\t1.000000000000000e+00\n", "\t1.0e+0x\n", 1))
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "'1.0e+0x' is not a number" in result.err


def test_complex_file_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", summary({MOSFET: 1.0}), flags="complex")
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "expected real" in result.err


def test_no_devices_fails(command, run_folder):
    write_raw(run_folder / "noise_devices.raw", summary({}, total=1.0))
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "no device spectra" in result.err


def test_devices_short_of_total_fail(command, run_folder):
    # A device missing from the summary, or a part counted as one, breaks the sum
    write_raw(run_folder / "noise_devices.raw", summary({MOSFET: 1.0, RESISTOR: 1.0}, total=2.0))
    result = command("contributors", ["--file", "noise_devices.raw"])
    assert result.code == 1
    assert "add up to 50.00% of the total" in result.err


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_bad_count_fails(command, run_folder, value):
    write_raw(run_folder / "noise_devices.raw", summary({MOSFET: 1.0}))
    result = command("contributors", ["--file", "noise_devices.raw", f"--top={value}"])
    assert result.code == 2
    assert result.figures == {}
