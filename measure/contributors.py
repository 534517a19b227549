# ------------------------------------------------------------------------------
# contributors.py    Largest device noise shares from a .noise summary
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.common import count, parser, read_text, resolve, run

PROG = "measure.contributors"

TOTAL = "onoise_spectrum"
PREFIXES = ("onoise.", "onoise_")
SEPARATORS = (".", "_")
SUM_TOLERANCE = 0.01


def arguments(argv):
    options = parser(PROG, "Largest noise contributors from an ngspice .noise summary "
                           "written as an ASCII raw file.")
    options.add_argument("--file", required=True,
                         help="raw file of 'noise ... 1', written with filetype=ascii")
    options.add_argument("--top", type=count, default=5, help="entries to print")
    options.add_argument("--netlist", action="append", default=[],
                         help="deck or netlist whose subcircuits place the devices; with it, "
                              "the kit's leaf cells and their parallel copies count as one")
    options.add_argument("--schematic", action="append", default=[],
                         help="schematic of a drawn cell, read after the netlists; a group of "
                              "extracted devices takes the names of the schematic devices on "
                              "the same nets (relative to the current folder, not --dir)")
    settings = options.parse_args(argv)
    if settings.schematic and not settings.netlist:
        options.error("--schematic needs --netlist")
    return settings


# ==============================================================================
# ASCII raw file
# ==============================================================================

def read_raw(path):
    path = Path(path)
    text = read_text(path)

    # Header
    lines = text.splitlines()
    header = {}
    for index, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if not colon:
            raise MeasureError(f"{path}: line {index + 1} is not a raw file header line")
        if key == "Variables":
            break
        header[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line (write it with filetype=ascii)")
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise MeasureError(f"{path}: flags are '{header.get('Flags', '')}', expected real")
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None

    # Names
    names = []
    for offset, line in enumerate(lines[index + 1:index + 1 + variables]):
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(offset):
            raise MeasureError(f"{path}: variable line {index + 2 + offset} reads '{line.strip()}'")
        names.append(fields[1])
    values_line = index + 1 + variables
    if (len(names) != variables or values_line >= len(lines)
            or lines[values_line].strip() != "Values:"):
        raise MeasureError(f"{path}: {variables} variables announced, no 'Values:' after them")

    # Values, each point led by its index
    words = " ".join(lines[values_line + 1:]).split()
    if len(words) != points * (variables + 1):
        raise MeasureError(f"{path}: {len(words)} numbers where {points} points of "
                           f"{variables} variables need {points * (variables + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, variables + 1)
    except ValueError:
        bad = next(word for word in words if not _is_number(word))
        raise MeasureError(f"{path}: '{bad}' is not a number") from None
    if not (table[:, 0] == np.arange(points)).all():
        raise MeasureError(f"{path}: point indices are out of sequence")
    table = table[:, 1:]
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


# ==============================================================================
# Devices
# ==============================================================================

def devices(names):
    """Vectors of whole devices. A part is a device's name followed by '.' or
    '_' and a last field, as in 'onoise.m.xdut.x2.mfet.id' or 'onoise_r1_thermal'."""
    spectra = [name for name in names if name.startswith(PREFIXES) and name != TOTAL]
    known = set(spectra)

    def is_part(name):
        for separator in SEPARATORS:
            stem, found, last = name.rpartition(separator)
            if found and stem in known and "." not in last:
                return True
        return False

    return [name for name in spectra if not is_part(name)]


def label(name):
    for prefix in PREFIXES:
        if name.startswith(prefix):
            return name[len(prefix):]
    return name


# ==============================================================================
# Leaf cells from the netlists
# ==============================================================================

def netlist_lines(path):
    path = Path(path)
    text = read_text(path)
    joined = []
    for line in text.lower().splitlines():
        line = re.sub(r"\{[^}]*\}", "{}", line.split(";")[0].split(" $ ")[0]).strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def leaf_cells(paths):
    """{instance path: (cell, nets)} for every instance of a subcircuit that
    the netlists do not define, with nets named from the top."""
    definitions, top, body, skipping = {}, [], None, False
    for path in paths:
        for line in netlist_lines(path):
            words = line.split()
            if words[0] == ".control":
                skipping = True
            elif words[0] == ".endc":
                skipping = False
            elif skipping:
                continue
            elif words[0] == ".subckt" and len(words) > 1:
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                body = definitions[words[1]] = (ports, [])
            elif words[0] == ".ends":
                body = None
            elif words[0].startswith("x"):
                (top if body is None else body[1]).append(words)

    cells = {}

    def place(instances, prefix, nets, depth):
        if depth > 50:
            raise MeasureError("subcircuits nest more than 50 deep")
        for words in instances:
            terms = [word for word in words[1:] if "=" not in word]
            if not terms:
                continue
            name, cell, connections = words[0], terms[-1], terms[:-1]
            path = prefix + name
            outside = [nets.get(node, node if node in ("0", "gnd") else prefix + node)
                       for node in connections]
            if cell in definitions:
                ports, inner = definitions[cell]
                if len(ports) != len(outside):
                    raise MeasureError(f"{path}: {len(outside)} nodes on {cell} of "
                                       f"{len(ports)} ports")
                place(inner, path + ".", dict(zip(ports, outside)), depth + 1)
            else:
                cells[path] = (cell, outside)

    place(top, "", {}, 0)
    return cells


# Magic names a poly resistor after its width (res_high_po_0p35), where the
# schematic gives the width as a parameter.
WIDTH_SUFFIX = re.compile(r"(__res_\w+_po)_\d+p\d+$")


def parallel_key(cell, nets):
    cell = WIDTH_SUFFIX.sub(r"\1", cell)
    # Drain and source, or a resistor's two ends, may swap between copies
    if len(nets) == 4:
        return cell, nets[1], nets[3], frozenset((nets[0], nets[2]))
    if len(nets) == 3:
        return cell, nets[2], frozenset(nets[:2])
    return cell, tuple(nets)


def schematic_names(cells):
    """{parallel key: [instance paths]} of the schematic's leaf cells."""
    result = {}
    for path, (cell, nets) in cells.items():
        result.setdefault(parallel_key(cell, nets), []).append(path)
    return result


def groups(names, cells, schematic=None):
    """{group name: [vectors]}. Every device inside a leaf cell goes with its
    cell, and cells of one kind on the same nets go together. With a
    schematic, a group is named after the schematic devices on its nets."""
    leaves = sorted(cells, key=len, reverse=True)
    members = {}
    for name in names:
        _, dot, inside = label(name).partition(".")
        owner = next((leaf for leaf in leaves if dot and inside.startswith(leaf + ".")), None)
        key = ("device", label(name)) if owner is None else parallel_key(*cells[owner])
        members.setdefault(key, []).append((owner or label(name), name))
    result = {}
    for key, entries in members.items():
        owners = sorted({owner for owner, _ in entries})
        if schematic and key in schematic:
            owners = sorted(schematic[key])
        title = owners[0]
        if len(owners) > 1:
            title += f" and {len(owners) - 1} more in parallel"
        result[title] = [name for _, name in entries]
    return result


def trapezoid(frequency, value):
    return float(np.sum(np.diff(frequency) * (value[1:] + value[:-1]) / 2))


# ==============================================================================
# Shares
# ==============================================================================

def main(argv):
    settings = arguments(argv)
    path = resolve(settings.dir, settings.file)
    data = read_raw(path)
    if next(iter(data)) != "frequency":
        raise MeasureError(f"{path}: first variable is '{next(iter(data))}', not frequency")
    if TOTAL not in data:
        raise MeasureError(f"{path}: no '{TOTAL}'")
    frequency = data["frequency"]
    if len(frequency) < 2 or (np.diff(frequency) <= 0).any():
        raise MeasureError(f"{path}: frequency must increase over two points or more")
    if (frequency <= 0).any() or any((vector < 0).any() for vector in data.values()):
        raise MeasureError(f"{path}: frequency and densities must not be negative")

    # Power of each device over the whole record
    names = devices(data)
    if not names:
        raise MeasureError(f"{path}: no device spectra (run noise with a summary of 1)")
    total = trapezoid(frequency, data[TOTAL] ** 2)
    if total <= 0:
        raise MeasureError(f"{path}: total noise is zero")
    power = {name: trapezoid(frequency, data[name] ** 2) for name in names}

    # Devices add in power to the total, so a part taken for a device shows here
    summed = sum(power.values()) / total
    if abs(summed - 1) > SUM_TOLERANCE:
        raise MeasureError(f"{path}: the {len(names)} device spectra add up to "
                           f"{100 * summed:.2f}% of the total")

    # Devices, or leaf cells and their parallel copies
    if settings.netlist:
        netlists = [resolve(settings.dir, netlist) for netlist in settings.netlist]
        cells = leaf_cells(netlists)

        # Extraction renames the devices of a drawn cell but keeps its labelled
        # nets, so the schematic's own definitions, read last, place devices
        # on the same nets under their schematic names.
        schematic = None
        if settings.schematic:
            schematic = schematic_names(leaf_cells(netlists + settings.schematic))
        shares = {title: sum(power[name] for name in vectors)
                  for title, vectors in groups(names, cells, schematic).items()}
    else:
        shares = {label(name): power[name] for name in names}

    ranked = sorted(shares, key=lambda title: (-shares[title], title))[:settings.top]
    for place, title in enumerate(ranked, 1):
        print(f"contributor {place} is {title}", file=sys.stderr)
    return [(f"contrib_{place}_pct", 100 * shares[title] / total)
            for place, title in enumerate(ranked, 1)]


if __name__ == "__main__":
    sys.exit(run(PROG, main))
