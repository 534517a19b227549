#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cleduty_bias.py    Drawn bias generator for sky130A
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

# ==============================================================================
# Layers and rules
# ==============================================================================

LAYERS = {
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "met3pin": (70, 16),
    "met3txt": (70, 5),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
}

CONTACT      = 0.17    # licon and mcon
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
SD_WIDTH     = 0.29    # diffusion between gates, the schematic's junction figure
SD_SHORT     = 0.48    # the same beside 0.15 um gates, for pad and li spacing
PAD          = 0.33    # poly and li around a gate contact
PAD_OFFSET   = 0.20    # diffusion edge to gate pad
ENDCAP       = 0.15
IMPLANT      = 0.125
WELL         = 0.18
M1_WIDTH     = 0.32
VIA1         = 0.15
VIA2         = 0.20
VIA3         = 0.20
BUS_WIDTH    = 0.30
BUS_PITCH    = 0.60
TRUNK_WIDTH  = 0.40
TRUNK_PITCH  = 1.00
ISLAND_GAP   = 1.60
STUB_OFFSET  = 0.50    # island edge to gate stub centre
TAP_WIDTH    = 0.50
TAP_GAP      = 1.20    # side tap to diffusion, gate stub between
TAP_GAP_LOW  = 0.60    # bottom tap to diffusion
CLEARANCE    = 0.30    # gate bar to first bus
ROW_GAP      = 1.00
WELL_GAP     = 2.00
RES_HEAD     = 2.30    # kit rule: contact head at least 2.16 um
RES_GAP      = 1.40    # between resistor bodies
RISER        = 0.70    # resistor edge to the riser of its lower head
CAP_MARGIN   = 1.00    # bottom plate beyond capm
STRAP        = 0.60    # met4 straps

OUT = Path("build/layout/cleduty_bias.gds")

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("cleduty_bias")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(
        kdb.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def column(count, pitch, centre):
    first = centre - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# ==============================================================================
# Devices
# ==============================================================================

# Each island is one diffusion under one gate net, given as its source and
# drain columns from left to right. Widths are per finger; keep them equal to
# spice/cleduty_bias.spice.

def island(model, w, l, gate, columns):
    return {"model": model, "w": w, "l": l, "gate": gate, "columns": columns}


def alternate(outer, inner, fingers):
    return [outer if k % 2 == 0 else inner for k in range(fingers + 1)]


# Replica pair in common centroid, B A BB A B, at the comparator pair's 4 um
# finger, which keeps both in the same model bin.
def pair_islands():
    a = island("pfet_lvt", 4.0, 0.35, "step_low", alternate("source_a", "drain_a", 4))
    b = island("pfet_lvt", 4.0, 0.35, "step_high", alternate("source_b", "drain_b", 4))
    bb = island("pfet_lvt", 4.0, 0.35, "step_high", alternate("source_b", "drain_b", 8))
    return [b, a, bb, dict(a), dict(b)]


# Replica tails as one island of 90 um fingers, in pairs ABBA about shared
# vdd columns. The kit's widest bin ends at 100 um a finger.
def tail_islands():
    columns = ["vdd"]
    for label in "ABBAABBA":
        columns += ["source_a" if label == "A" else "source_b", "vdd"]
    return [island("pfet_lvt", 90.0, 0.5, "replica_gate", columns)]


def mirror_islands():
    return [
        island("pfet", 2.0, 4.0, "pbias", ["vdd", "pbias"]),                     # XPM
        island("pfet", 20.0, 4.0, "pbias", ["vdd", "amp_drain"]),              # XPB
        island("pfet", 0.42, 8.0, "vss", ["vdd", "start"]),                      # XSP
    ]


def nmos_islands():
    return [
        island("nfet_lvt", 10.0, 0.5, "drain_a", ["vss", "amp_drain"]),        # XNG
        island("nfet_lvt", 3.6, 0.25, "drain_b", alternate("vss", "drain_a", 7)),  # XNC
        island("nfet_lvt", 11.0, 0.9, "drain_b", ["vss", "drain_b"]),            # XND
        island("nfet_lvt", 4.0, 0.5, "drain_b", ["vss", "start"]),               # XSN
        island("nfet", 1.0, 1.0, "start", ["vss", "replica_gate"]),              # XSI
        island("nfet", 4.0, 2.0, "bias_ota", ["vss", "iref"]),                   # XMO
        island("nfet", 0.8, 4.0, "bias_ota", ["vss", "pbias"]),                  # XNM
    ]


# Resistors: name, w, l, upper head, lower head. The loop's own resistors sit
# between the NMOS row and the replica pair, the filter beside the string.
LOOP_RESISTORS = [
    ("XRL", 1.0, 5.0, "amp_drain",    "loop_out"),
    ("XRR", 4.0,  1.3, "source_a",     "source_b"),
    ("XRO", 1.0, 10.0, "iref",         "bias_ota"),
]
FILTER_RESISTORS = [
    ("XRF", 0.35, 60.0, "replica_gate", "bias_cmp"),
]

# Reference string from vrefp down to vss, node k between units k and k + 1
STRING = ["vrefp", *[f"step{k}" for k in range(22, 15, -1)], "step_high", "step14", "vrefn",
          "vocm", "step11", "step10", "step_low", "step8", *[f"step{k}" for k in range(7, 0, -1)],
          "vss"]
UNIT = (1.0, 30.0)
TAPS = {"vrefp", "step_high", "vrefn", "vocm", "step_low", "vss"}

#            w      l      top plate
CAPS = {
    "XCB":  (32.0,  32.0,  "replica_gate"),
    "XCF":  (40.0,  40.0,  "bias_cmp"),
}

PORTS = ["iref", "vrefp", "vrefn", "bias_ota", "bias_cmp", "vocm", "loop_out",
         "replica_gate", "vdd", "vss"]

# Trunks from the rows outward, each with its net's label, which is how the
# benches reach inner nets after extraction. The fast nodes of the replica
# loop come first, each with an empty place beside it, because every
# femtofarad on them and between them costs phase margin at the loop's
# 100 MHz crossover.
FAST = ["drain_a", "amp_drain", "drain_b", "source_a", "source_b"]
ORDER = ["drain_a", None, "amp_drain", None, "drain_b", None, "source_a", None, "source_b", None,
         "loop_out", "replica_gate", "vdd", "vss", "pbias", "start", "iref", "bias_ota",
         "bias_cmp", "step_low", "step_high", "vocm", "vrefn", "vrefp"]
TRUNK = {net: -(k + 1) * TRUNK_PITCH for k, net in enumerate(ORDER) if net}

# ==============================================================================
# Transistor rows
# ==============================================================================

def sd_width(isl):
    return SD_WIDTH if isl["l"] >= 0.35 else SD_SHORT


def island_width(isl):
    return (len(isl["columns"]) - 1) * isl["l"] + sd_width(isl) * len(isl["columns"])


def draw_island(isl, x0, y0, stubs, supply):
    """One diffusion, gates contacted above; every column strapped in met1."""
    w, l = isl["w"], isl["l"]
    pmos = isl["model"].startswith("pfet")
    x1 = x0 + island_width(isl)
    y1 = y0 + w
    box("diff", x0, y0, x1, y1)
    box("psdm" if pmos else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if isl["model"].endswith("lvt"):
        box("lvtn", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    licons = int((w - 0.12 - CONTACT) / LICON_PITCH) + 1
    span = CONTACT + (licons - 1) * LICON_PITCH
    mcons = max(int((span + 0.16 - CONTACT) / MCON_PITCH) + 1, 1)
    yc = y0 + w / 2
    reach = span / 2 + 0.08

    # source and drain columns, supplies down to the tap rail and the rest up
    x = x0
    centres = []
    sd = sd_width(isl)
    for net in isl["columns"]:
        xc = x + sd / 2
        centres.append(xc)
        x += sd + l
        for y in column(licons, LICON_PITCH, yc):
            square("licon", xc, y, CONTACT)
        box("li", xc - PAD / 2, yc - reach, xc + PAD / 2, yc + reach)
        ends = column(mcons, MCON_PITCH, yc)
        for y in ends:
            square("mcon", xc, y, CONTACT)
        low, high = min(ends) - CONTACT / 2 - 0.06, max(ends) + CONTACT / 2 + 0.06
        if net == supply:
            stubs.append((xc, None, high, net))
        else:
            stubs.append((xc, low, None, net))

    # gates joined by one li bar above the diffusion
    pad_near = y1 + PAD_OFFSET
    far = y0 - ENDCAP
    pad_mid = pad_near + PAD / 2
    xs = [(centres[k] + centres[k + 1]) / 2 for k in range(len(centres) - 1)]
    for xg in xs:
        box("poly", xg - l / 2, far, xg + l / 2, pad_mid)
        half = max(l, PAD) / 2
        box("poly", xg - half, pad_near, xg + half, pad_near + PAD)
        square("licon", xg, pad_mid, CONTACT)
    xstub = x1 + STUB_OFFSET
    box("li", min(xs) - PAD / 2, pad_near, xstub + PAD / 2, pad_near + PAD)
    box("npc", min(xs) - max(l, PAD) / 2 - 0.1, pad_mid - 0.185, max(xs) + max(l, PAD) / 2 + 0.1,
        pad_mid + 0.185)
    square("mcon", xstub, pad_mid, CONTACT)
    stubs.append((xstub, pad_mid - CONTACT / 2 - 0.06, None, isl["gate"]))
    return x1


def draw_tap(x0, x1, y0, y1, pmos, rails):
    """Tap strip with li, contacts and a met1 strap; also a rail when wide."""
    box("tap", x0, y0, x1, y1)
    box("nsdm" if pmos else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)
    along_x = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.3) / 0.5) + 1
    centre = (x0 + x1) / 2 if along_x else (y0 + y1) / 2
    for p in column(count, 0.5, centre):
        xc, yc = (p, (y0 + y1) / 2) if along_x else ((x0 + x1) / 2, p)
        square("licon", xc, yc, CONTACT)
        square("mcon", xc, yc, CONTACT)
    if along_x:
        yc = (y0 + y1) / 2
        box("met1", x0, yc - 0.2, x1, yc + 0.2)
        rails.append((yc, "vdd" if pmos else "vss"))
    else:
        xc = (x0 + x1) / 2
        box("met1", xc - M1_WIDTH / 2, y0, xc + M1_WIDTH / 2, y1)


def draw_channel(stubs, y0, buses):
    """One met2 bus a net above the row; met1 stubs come up into it."""
    nets = []
    for *_, net in stubs:
        if net not in nets:
            nets.append(net)

    # fast nets on the lowest levels, for short stubs, an empty level after each
    levels = []
    for net in [net for net in nets if net in FAST]:
        levels += [net, None]
    levels += [net for net in nets if net not in FAST]
    level = {net: y0 + k * BUS_PITCH + BUS_WIDTH / 2 for k, net in enumerate(levels) if net}
    for xs, low, net in stubs:
        box("met1", xs - M1_WIDTH / 2, low, xs + M1_WIDTH / 2, level[net] + M1_WIDTH / 2)
        square("via1", xs, level[net], VIA1)
    for net in nets:
        xs = [x for x, _, n in stubs if n == net]
        buses.append((min(xs), max(xs), level[net], net))
    return y0 + len(levels) * BUS_PITCH


def draw_row(islands, y0, pmos, buses, rails):
    """Islands on a tap rail with taps at both ends; return the row's top."""
    supply = "vdd" if pmos else "vss"
    width = sum(island_width(i) for i in islands) + ISLAND_GAP * (len(islands) - 1)
    x0 = 0.0
    x1 = x0 + width + STUB_OFFSET
    y_diff = y0 + TAP_WIDTH + TAP_GAP_LOW
    height = max(i["w"] for i in islands)

    left, right = x0 - TAP_GAP - TAP_WIDTH, x1 + TAP_GAP
    draw_tap(left, right + TAP_WIDTH, y0, y0 + TAP_WIDTH, pmos, rails)

    # side taps keep tall fingers within the latch-up distance
    for xt in (left, right):
        draw_tap(xt, xt + TAP_WIDTH, y0 + TAP_WIDTH, y_diff + height, pmos, rails)
        box("li", xt + 0.04, y0 + 0.04, xt + TAP_WIDTH - 0.04, y0 + TAP_WIDTH + 0.1)
        box("met1", xt + TAP_WIDTH / 2 - M1_WIDTH / 2, y0 + 0.05, xt + TAP_WIDTH / 2 + M1_WIDTH / 2,
            y0 + TAP_WIDTH + 0.1)

    stubs = []
    x = x0
    for isl in islands:
        x = draw_island(isl, x, y_diff, stubs, supply) + ISLAND_GAP
    y_rail = y0 + TAP_WIDTH / 2
    for xs, low, high, net in stubs:
        if low is None:
            box("met1", xs - M1_WIDTH / 2, y_rail, xs + M1_WIDTH / 2, high)
    y_channel = y_diff + height + PAD_OFFSET + PAD + CLEARANCE
    rising = [(xs, low, net) for xs, low, high, net in stubs if low is not None]
    top_y = draw_channel(rising, y_channel, buses)
    return (left - WELL - 0.5, right + TAP_WIDTH + WELL + 0.5), top_y + ROW_GAP


# ==============================================================================
# Resistors
# ==============================================================================

def draw_resistor(xc, y0, w, l):
    """Vertical res_high_po; returns the centres of its lower and upper heads."""
    y1 = y0 + l + 2 * RES_HEAD
    box("poly", xc - w / 2, y0, xc + w / 2, y1)
    box("polyres", xc - w / 2, y0 + RES_HEAD, xc + w / 2, y1 - RES_HEAD)
    margin = max(0.2, (1.27 - w) / 2 + 0.005)
    for layer in ("rpm", "psdm", "npc"):
        box(layer, xc - w / 2 - margin, y0 - 0.2, xc + w / 2 + margin, y1 + 0.2)

    # head slots as the kit draws them, 0.19 by 2 um
    slots = int((w - 0.35) / 0.36) + 1
    pitch = max(0.36, (w - 0.35) / max(slots - 1, 1))
    heads = []
    for inner, outer in ((y0 + RES_HEAD - 0.15, y0 + RES_HEAD - 2.15),
                         (y1 - RES_HEAD + 0.15, y1 - RES_HEAD + 2.15)):
        for x in column(slots, pitch, xc):
            box("licon", x - 0.095, inner, x + 0.095, outer)
        sign = 1 if outer > inner else -1
        box("li", xc - w / 2, inner - sign * 0.08, xc + w / 2, outer + sign * 0.08)
        yh = (inner + outer) / 2
        for y in column(4, 0.5, yh):
            square("mcon", xc, y, CONTACT)
        half = max(w, M1_WIDTH) / 2
        box("met1", xc - half, yh - 0.9, xc + half, yh + 0.9)
        heads.append(yh)
    return heads


def place_resistors(x, y0, resistors, stubs, tops):
    """Resistors side by side, each lower head on a met1 riser beside its body."""
    for _, rw, rl, upper_net, lower_net in resistors:
        xc = x + rw / 2
        low, high = draw_resistor(xc, y0, rw, rl)
        tops.append(high)
        stubs.append((xc, high, upper_net))
        xr = xc + rw / 2 + RISER
        box("met1", xc, low - M1_WIDTH / 2, xr + M1_WIDTH / 2, low + M1_WIDTH / 2)
        stubs.append((xr, low - M1_WIDTH / 2, lower_net))
        x = xr + 2.5
    return x


def resistor_channel(stubs, tops, buses):
    return draw_channel(stubs, max(tops) + 1.2 + 0.9, buses) + ROW_GAP


def draw_string(y0, buses):
    """The string with a dummy at each end, then the tail-gate filter."""
    w, l = UNIT
    pitch = w + RES_GAP
    stubs = []
    tops = []

    # units 0 and 24 are dummies, shorted over their bodies and tied to vss
    heads = {}
    for k in range(len(STRING) + 1):
        heads[k] = draw_resistor(k * pitch, y0, w, l)
        tops.append(heads[k][1])
    for k in (0, len(STRING)):
        box("met1", k * pitch - M1_WIDTH / 2, heads[k][0], k * pitch + M1_WIDTH / 2, heads[k][1])
        stubs.append((k * pitch, heads[k][1], "vss"))

    # node k joins units k and k + 1, at the top for even k
    for k, net in enumerate(STRING):
        upper = k % 2 == 0
        yh = heads[k + 1][1 if upper else 0]
        xa = pitch / 2 if k == 0 else k * pitch
        box("met1", xa, yh - M1_WIDTH / 2, (k + 1) * pitch, yh + M1_WIDTH / 2)
        if net in TAPS and net != "vss":
            stubs.append(((k + 0.5) * pitch, yh - M1_WIDTH / 2, net))

    x = place_resistors(len(STRING) * pitch + 3.0, y0, FILTER_RESISTORS, stubs, tops)
    return resistor_channel(stubs, tops, buses), x


def draw_loop_resistors(y0, buses):
    stubs, tops = [], []
    x = place_resistors(0.0, y0, LOOP_RESISTORS, stubs, tops)
    return resistor_channel(stubs, tops, buses), x


# ==============================================================================
# MIM capacitors
# ==============================================================================

def draw_caps(x0, y0, straps):
    """Bottom plates on vdd, top plates in met4; each net leaves on a met4 strap."""
    y = y0
    for name, (w, l, net) in CAPS.items():
        box("met3", x0 - CAP_MARGIN, y - CAP_MARGIN, x0 + w + CAP_MARGIN, y + l + CAP_MARGIN + 2.0)
        box("capm", x0, y, x0 + w, y + l)
        box("met4", x0 + 0.5, y + 0.5, x0 + w - 0.5, y + l - 0.5)
        for vx in column(int((w - 2) / 2) + 1, 2.0, x0 + w / 2):
            for vy in column(int((l - 2) / 2) + 1, 2.0, y + l / 2):
                square("via3", vx, vy, VIA3)
        straps.append((y + l / 2, x0 + 0.5, net))

        # vdd leaves from the plate's margin above the capm
        yv = y + l + CAP_MARGIN
        for vx in column(int((w - 2) / 2) + 1, 2.0, x0 + w / 2):
            square("via3", vx, yv, VIA3)
        box("met4", x0, yv - STRAP / 2, x0 + w, yv + STRAP / 2)
        straps.append((yv, x0, "vdd"))
        y += l + CAP_MARGIN + 2.0 + 3.0
    return y


# ==============================================================================
# Trunks
# ==============================================================================

def draw_trunks(buses, rails, straps, y_top):
    """Met3 trunks, left of the rows, join each net's buses, rails and straps."""
    for x_low, x_high, yb, net in buses:
        xt = TRUNK[net]
        box("met2", xt - 0.25, yb - BUS_WIDTH / 2, x_high + 0.25, yb + BUS_WIDTH / 2)
        square("via2", xt, yb, VIA2)
    for yr, net in rails:
        xt = TRUNK[net]
        box("met1", xt - 0.25, yr - 0.2, 0.0, yr + 0.2)
        square("via1", xt, yr, VIA1)
        square("met2", xt, yr, 0.5)
        square("via2", xt, yr, VIA2)
    for ys, x_end, net in straps:
        xt = TRUNK[net]
        box("met4", xt - STRAP / 2, ys - STRAP / 2, x_end + 0.5, ys + STRAP / 2)
        square("via3", xt, ys, VIA3)

    for net, xt in TRUNK.items():
        ys = ([yb for *_, yb, n in buses if n == net] + [yr for yr, n in rails if n == net]
              + [y for y, _, n in straps if n == net])
        if not ys:
            raise RuntimeError(f"net {net} reaches no trunk")
        y_low = min(ys) - 0.3
        y_high = y_top if net in PORTS else max(ys) + 0.3
        box("met3", xt - TRUNK_WIDTH / 2, y_low, xt + TRUNK_WIDTH / 2, y_high)
        if net in PORTS:
            box("met3pin", xt - TRUNK_WIDTH / 2, y_high - 0.8, xt + TRUNK_WIDTH / 2, y_high)
        label = kdb.Text(net, kdb.Trans(grid(xt), grid(y_high - 0.4)))
        top.shapes(index["met3txt"]).insert(label)


# ==============================================================================
# Drawing
# ==============================================================================

def draw():
    buses, rails, straps = [], [], []

    # string, NMOS row and the loop's resistors on the substrate
    y, x_right = draw_string(0.0, buses)
    _, y = draw_row(nmos_islands(), y + WELL_GAP, False, buses, rails)
    y, _ = draw_loop_resistors(y + 1.0, buses)

    # PMOS rows in one n-well
    y += WELL_GAP
    well_low = y
    spans = []
    for islands in (pair_islands(), mirror_islands(), tail_islands()):
        span, y = draw_row(islands, y, True, buses, rails)
        spans.append(span)
    box("nwell", min(s[0] for s in spans), well_low - WELL - 0.5,
        max(s[1] for s in spans), y - ROW_GAP + 0.2)

    # capacitors to the right of the string, clear of every trunk
    draw_caps(x_right + 4.0, 0.0, straps)
    draw_trunks(buses, rails, straps, y + 1.0)


draw()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}")
