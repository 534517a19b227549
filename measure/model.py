# ------------------------------------------------------------------------------
# model.py    Behavioural model from block runs, against the transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.common import count, join_values, non_negative, positive, run
from measure.edges import crossings, periods
from measure.sndr import analyse
from measure.table import read_table

PROG = "measure.model"

# signoff's own .spiceinit and the configuration's init lines
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa", "set numdgt=15"]

KIT_CELLS    = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PWM_LOAD     = "sky130_fd_sc_hd__inv_1"
LOOP_DEVICES = ("XRINP", "XRINN", "XCP", "XCN")
FIGURE       = re.compile(r"^(\w+) = (\S+)$")

ENVIRONMENT = {
    "name":    "SIGNOFF_CORNER",
    "folder":  "SIGNOFF_DIR",
    "header":  "SIGNOFF_HEADER",
    "netlist": "SIGNOFF_NETLIST",
    "vdd":     "SIGNOFF_VDD",
    "vcm":     "SIGNOFF_VCM",
    "vrefp":   "SIGNOFF_VREFP",
    "vrefn":   "SIGNOFF_VREFN",
}

# Model parameter, printed figure and the figure's unit in SI (None: in dB)
PARAMETERS = (
    ("r_in",       "r_in_kohm",     1e3),
    ("r_dac",      "r_dac_kohm",    1e3),
    ("v_dac_high", "v_dac_high_v",  1.0),
    ("v_dac_low",  "v_dac_low_v",   1.0),
    ("c_int",      "c_int_pf",      1e-12),
    ("c_vg",       "c_vg_pf",       1e-12),
    ("a0",         "a0_db",         None),
    ("gbw",        "gbw_mhz",       1e6),
    ("vocm",       "vocm_v",        1.0),
    ("trip_hi",    "trip_hi_mv",    1e-3),
    ("trip_lo",    "trip_lo_mv",    1e-3),
    ("delay_rise", "delay_rise_ns", 1e-9),
    ("delay_fall", "delay_fall_ns", 1e-9),
)


# ==============================================================================
# Corner and run folders
# ==============================================================================

@dataclass(frozen=True)
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    vcm: float
    vrefp: float
    vrefn: float


def corner(environment):
    text = {}
    for key, name in ENVIRONMENT.items():
        if not environment.get(name):
            raise MeasureError(f"{name} is not set; the command runs as a signoff command bench")
        text[key] = environment[name]
    values = {}
    for key in ("vdd", "vcm", "vrefp", "vrefn"):
        try:
            values[key] = float(text[key])
        except ValueError:
            raise MeasureError(f"{ENVIRONMENT[key]} is '{text[key]}', not a number") from None
    paths = {key: Path(text[key]) for key in ("folder", "header", "netlist")}
    if not paths["folder"].is_dir():
        raise MeasureError(f"{paths['folder']}: run folder does not exist")
    for key in ("header", "netlist"):
        if not paths[key].is_file():
            raise MeasureError(f"{paths[key]}: no such file")
    return Corner(name=text["name"], **paths, **values)


def kit_cell(environment, name=PWM_LOAD):
    if not environment.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the pwm load cannot be found")
    path = Path(environment["PDK_ROOT"]) / KIT_CELLS
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    found = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError(f"{path}: no subcircuit {name}")
    return found.group(0) + "\n"


def loop_devices(path):
    """Rin and C as cleduty_loop draws them, each wrapped as its own subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # cleduty_loop's lines with their continuations joined
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt cleduty_loop "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and line and not line.startswith("*"):
            lines.append(line)

    found = {line.split()[0].upper(): line.split() for line in lines}
    result = ["* Rin and C as cleduty_loop draws them, copied by measure.model"]
    for name in LOOP_DEVICES:
        if name not in found:
            raise MeasureError(f"{path}: cleduty_loop has no device {name}")
        fields = found[name]
        model = next((index for index, field in enumerate(fields)
                      if field.startswith("sky130_fd_pr__")), None)
        if model is None or model < 3:
            raise MeasureError(f"{path}: {name} is not a kit device with two nodes or more")
        cell = "loop_" + name[1:].lower()
        result += [f".subckt {cell} {' '.join(fields[1:model])}", " ".join(fields),
                   f".ends {cell}"]
    return "\n".join(result) + "\n"


def transistor_files(corner, root, environment):
    return {
        "corner.spice": "\n".join([
            "* corner.spice    written by measure.model",
            f".include {corner.header}",
            f".include {corner.netlist}",
            f".include {root / 'spice' / 'cleduty.spice'}",
            f".include {root / 'benches' / 'fixture.spice'}",
            ".include pwm_load.spice",
        ]) + "\n",
        "pwm_load.spice": kit_cell(environment),
        ".spiceinit": "\n".join(SPICEINIT) + "\n",
    }


def model_files(corner, osdi, parameters):
    card = " ".join(f"{name}={parameters[name]:.9g}" for name, _, _ in PARAMETERS)
    return {
        "corner.spice": "\n".join([
            "* corner.spice    written by measure.model",
            f".param vdd={corner.vdd:g} vcm={corner.vcm:g} vrefp={corner.vrefp:g} "
            f"vrefn={corner.vrefn:g}",
            f".model cleduty_model cleduty_apwm {card}",
        ]) + "\n",
        ".spiceinit": "\n".join(SPICEINIT + [f"osdi {osdi}"]) + "\n",
    }


# ==============================================================================
# ngspice
# ==============================================================================

def figures(text, wanted, log):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    missing = [name for name in wanted if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasureError(f"{log}: no figure {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def simulate(folder, deck, files, wanted, root):
    """One ngspice run of a bench deck in its own folder; returns the figures it echoes."""
    folder.mkdir(parents=True, exist_ok=True)
    source = root / "benches" / deck
    try:
        (folder / deck).write_text(source.read_text())
    except OSError as error:
        raise MeasureError(f"{source}: cannot be read ({error})") from None
    for name, text in files.items():
        (folder / name).write_text(text)

    log = folder / (Path(deck).stem + ".log")
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise MeasureError(f"{log}: ngspice exited with {done.returncode}")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise MeasureError(f"{log}: {errors[0].strip()}")
    return figures(text, wanted, log)


# ==============================================================================
# Parameters from the block runs
# ==============================================================================

PASSIVE    = ("r_in_kohm", "r_dac_kohm", "v_dac_high", "v_dac_low", "c_int_pf")
OTA        = ("op_ok", "vocm", "a0_db", "gbw_mhz", "vg_load")
COMPARATOR = ("start_low", "start_high", "slow_start_low", "slow_start_high", "edge_hi_mv",
              "edge_lo_mv", "dac_rise_ns", "dac_fall_ns", "trip_hi_mv", "trip_lo_mv")
BRANCHES   = ("start_low", "start_high", "slow_start_low", "slow_start_high")


def loop_slope(r_in, r_dac, swing, c_int, gbw):
    """Differential slope of the integrator outputs at zero input, V/s.

    The OTA holds its inputs apart by slope / (2 pi gbw) while it ramps, which
    takes that share of the DAC current through Rin and Rdac.
    """
    return swing / r_dac / (c_int + (1 / r_in + 1 / r_dac) / (2 * np.pi * gbw))


def passive_parameters(passive):
    result = {
        "r_in": passive["r_in_kohm"] * 1e3,
        "r_dac": passive["r_dac_kohm"] * 1e3,
        "v_dac_high": passive["v_dac_high"],
        "v_dac_low": passive["v_dac_low"],
        "c_int": passive["c_int_pf"] * 1e-12,
    }
    for name in ("r_in", "r_dac", "c_int"):
        if not result[name] > 0:
            raise MeasureError(f"{name} came out as {result[name]:g}")
    if not result["v_dac_high"] > result["v_dac_low"]:
        raise MeasureError(f"DAC levels {result['v_dac_high']:g} V and "
                           f"{result['v_dac_low']:g} V are not in order")
    return result


def ota_parameters(ota, c_int):
    if ota["op_ok"] != 1:
        raise MeasureError("the held integrator's operating point is off vocm or lost its hold")
    result = {
        "a0": 10 ** (ota["a0_db"] / 20),
        "gbw": ota["gbw_mhz"] * 1e6,
        "c_vg": ota["vg_load"] * c_int,
        "vocm": ota["vocm"],
    }
    if not result["gbw"] > 0:
        raise MeasureError(f"gbw came out as {result['gbw']:g} Hz")
    if not result["a0"] > 1:
        raise MeasureError(f"OTA gain came out as {ota['a0_db']:g} dB")
    if result["c_vg"] < 0:
        raise MeasureError(f"virtual-ground load came out negative ({ota['vg_load']:g} of C)")
    return result


def comparator_parameters(comparator, slope):
    for name in BRANCHES:
        if comparator[name] != 1:
            branch = name.rsplit("_", 1)[-1]
            raise MeasureError(f"a comparator ramp did not start on the out-{branch} branch")
    trip_hi = comparator["trip_hi_mv"] * 1e-3
    trip_lo = comparator["trip_lo_mv"] * 1e-3
    if not trip_hi > trip_lo:
        raise MeasureError(f"trip points {trip_hi:g} V and {trip_lo:g} V are not in order")

    # Delay from the trip crossing at the loop's slope to the DAC switch nodes
    rise = (comparator["edge_hi_mv"] * 1e-3 - trip_hi) / slope + comparator["dac_rise_ns"] * 1e-9
    fall = (trip_lo - comparator["edge_lo_mv"] * 1e-3) / slope + comparator["dac_fall_ns"] * 1e-9
    for name, value in (("rise", rise), ("fall", fall)):
        if not value > 0:
            raise MeasureError(f"comparator {name} delay came out as {value * 1e9:.4g} ns")
    return {"trip_hi": trip_hi, "trip_lo": trip_lo, "delay_rise": rise, "delay_fall": fall}


def block_parameters(corner, root, environment):
    common = transistor_files(corner, root, environment)
    devices = loop_devices(root / "spice" / "cleduty.spice")

    passive = simulate(corner.folder / "passive", "model_passive.sp",
                       {**common, "loop_devices.spice": devices}, PASSIVE, root)
    result = passive_parameters(passive)

    ota = simulate(corner.folder / "ota", "model_ota.sp", common, OTA, root)
    result.update(ota_parameters(ota, result["c_int"]))

    slope = loop_slope(result["r_in"], result["r_dac"],
                       result["v_dac_high"] - result["v_dac_low"], result["c_int"], result["gbw"])
    comparator = simulate(corner.folder / "comparator", "model_comparator.sp",
                          {**common, "ramp.spice": f".param slope = {slope:.9g}\n"},
                          COMPARATOR, root)
    result.update(comparator_parameters(comparator, slope))
    return result, slope


def parameter_figures(parameters, slope):
    result = [(figure, 20 * np.log10(parameters[name]) if scale is None
               else parameters[name] / scale) for name, figure, scale in PARAMETERS]
    return result + [("slope_mv_ns", slope * 1e-6)]


# ==============================================================================
# Model and loop runs
# ==============================================================================

def osdi_file(text):
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; build the model with 'make model'")
    return path.resolve()


def model_record(corner, osdi, parameters, name, deck, values, root):
    folder = corner.folder / name
    files = model_files(corner, osdi, parameters)
    files["values.spice"] = values
    simulate(folder, deck, files, (), root)
    return folder / "pwm.txt"


def loop_record(corner, name, vin, root, environment):
    folder = corner.folder / name
    files = transistor_files(corner, root, environment)
    files["values.spice"] = f".param vin = {vin:.9g}\n"
    simulate(folder, "model_loop.sp", files, (), root)
    return folder / "pwm.txt"


def cycle(path, settle, minimum):
    data = read_table(path, ["v(pwm)"], scale="time")
    try:
        return periods(data["time"], data["v(pwm)"], settle, minimum)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def frequency_errors(model, transistor):
    """Each |f_model - f_transistor| / f_transistor in percent, and the worst."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise MeasureError("model and transistor frequencies do not pair up")
    if not (np.isfinite(model).all() and np.isfinite(transistor).all()):
        raise MeasureError("a frequency is not a number")
    if not (transistor > 0).all() or not (model > 0).all():
        raise MeasureError("a frequency is not positive")
    error = np.abs(model - transistor) / transistor * 100
    return error, float(error.max())


# ==============================================================================
# Benches
# ==============================================================================

def dc_values(vin):
    return f".param vin = {vin:.9g}\n"


def zero(settings, context):
    corner, root, environment, osdi = context
    parameters, slope = block_parameters(corner, root, environment)
    record = model_record(corner, osdi, parameters, "model", "model_apwm.sp", dc_values(0.0),
                          root)
    result = cycle(record, settings.settle_us * 1e-6, settings.min_periods)
    return parameter_figures(parameters, slope) + [
        ("model_freq_mhz", result.mean_frequency * 1e-6),
        ("model_duty", result.mean_duty),
    ]


def agreement(settings, context):
    corner, root, environment, osdi = context
    vin = [value for value in settings.vin]
    if len(vin) != len(set(vin)):
        raise MeasureError("an input voltage is given twice")
    parameters, slope = block_parameters(corner, root, environment)

    model, transistor, duty = [], [], []
    for index, value in enumerate(vin):
        record = model_record(corner, osdi, parameters, f"model_{index}", "model_apwm.sp",
                              dc_values(value), root)
        result = cycle(record, settings.model_settle_us * 1e-6, settings.min_periods)
        model.append(result.mean_frequency)
        duty.append(result.mean_duty)
    for index, value in enumerate(vin):
        record = loop_record(corner, f"loop_{index}", value, root, environment)
        result = cycle(record, settings.settle_us * 1e-6, settings.min_periods)
        transistor.append(result.mean_frequency)

    error, worst = frequency_errors(model, transistor)
    figures = parameter_figures(parameters, slope)
    for index in range(len(vin)):
        figures += [
            (f"model_freq_mhz_{index}", model[index] * 1e-6),
            (f"transistor_freq_mhz_{index}", transistor[index] * 1e-6),
            (f"model_duty_{index}", duty[index]),
            (f"error_pct_{index}", float(error[index])),
        ]
    return figures + [("freq_error_pct", worst)]


def tone(settings, context):
    corner, root, environment, osdi = context
    parameters, slope = block_parameters(corner, root, environment)
    settle = settings.settle_us * 1e-6
    record = settings.record_us * 1e-6
    values = "\n".join([
        f".param amplitude = {settings.amplitude:.9g}",
        f".param tone = {settings.tone_khz * 1e3:.9g}",
        f".csparam stop = {settle + record:.9g}",
    ]) + "\n"
    path = model_record(corner, osdi, parameters, "tone", "model_tone.sp", values, root)

    # Edges interpolated in the record, the pulse train rebuilt from them exactly
    data = read_table(path, ["v(pwm)"], scale="time")
    level = corner.vdd / 2
    rising = crossings(data["time"], data["v(pwm)"], level, "rising")
    falling = crossings(data["time"], data["v(pwm)"], level, "falling")
    if data["time"][-1] < settle + record * (1 - 1e-9):
        raise MeasureError(f"{path}: record ends at {data['time'][-1]:g} s, "
                           f"before {settle + record:g} s")
    spectrum = analyse(rising, falling, settle, settle + record, settings.tone_khz * 1e3,
                       settings.band_khz * 1e3)
    return parameter_figures(parameters, slope) + [
        ("sndr_db", spectrum.sndr_db),
        ("tone_duty", spectrum.amplitude),
        ("duty", spectrum.mean),
        ("pulses", spectrum.pulses),
        ("noise_bins", spectrum.bins),
    ]


# ==============================================================================
# Command line
# ==============================================================================

def voltage(text):
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a voltage") from None


def arguments(argv):
    joined = join_values(argv, "--vin")

    options = argparse.ArgumentParser(
        prog=PROG, description="Behavioural model of the loop with its parameters from block "
                               "runs at the signoff corner.")
    options.add_argument("--osdi", default="build/model/cleduty_apwm.osdi",
                         help="compiled model (default: build/model/cleduty_apwm.osdi)")
    options.add_argument("--min-periods", type=count, default=5,
                         help="fewest complete periods accepted in each record")
    benches = options.add_subparsers(dest="bench", required=True)

    bench = benches.add_parser("zero", help="the model alone at zero input")
    bench.add_argument("--settle-us", type=non_negative, required=True,
                       help="start of the model's measured window, us")

    bench = benches.add_parser("agreement", help="model against the transistor loop")
    bench.add_argument("--vin", type=voltage, action="append", required=True,
                       help="differential DC input, V; give one per input")
    bench.add_argument("--settle-us", type=non_negative, required=True,
                       help="start of the transistor loop's measured window, us")
    bench.add_argument("--model-settle-us", type=non_negative, required=True,
                       help="start of the model's measured window, us")

    bench = benches.add_parser("tone", help="SNDR of the model on a tone")
    bench.add_argument("--amplitude", type=positive, required=True,
                       help="tone amplitude, V peak differential")
    bench.add_argument("--tone-khz", type=positive, required=True, help="tone frequency, kHz")
    bench.add_argument("--band-khz", type=positive, required=True,
                       help="upper end of the band, kHz")
    bench.add_argument("--settle-us", type=non_negative, required=True,
                       help="start of the record, us")
    bench.add_argument("--record-us", type=positive, required=True,
                       help="length of the record, us")
    return options.parse_args(joined)


def main(argv, environment=None):
    environment = os.environ if environment is None else environment
    settings = arguments(argv)
    osdi = osdi_file(settings.osdi)
    context = (corner(environment), Path.cwd(), environment, osdi)
    return {"zero": zero, "agreement": agreement, "tone": tone}[settings.bench](settings, context)


if __name__ == "__main__":
    sys.exit(run(PROG, main))
