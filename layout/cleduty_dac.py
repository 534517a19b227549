#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cleduty_dac.py    Drawn feedback DAC for sky130A
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

# ==============================================================================
# Device sizes
# ==============================================================================

# Width is per finger. Keep this table equal to spice/cleduty_dac.spice, where
# W is the total over nf fingers.

#             w      l      fingers
PMOS_SIZE = (4.0,   0.35,  8)
NMOS_SIZE = (6.0,   0.15,  2)
RDAC_SIZE = (1.0,   23.7)

# The p side is drawn at negative x, the n side is its mirror image.
SIDES = {
    -1: {"gate": "d",  "switch": "swp", "out": "outp"},
    1:  {"gate": "db", "switch": "swn", "out": "outn"},
}

PORTS = ["d", "db", "vrefp", "vrefn", "outp", "outn", "vdd", "vss"]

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
    "met1pin": (68, 16),
    "met1txt": (68, 5),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "met2txt": (69, 5),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
}

CONTACT     = 0.17    # licon and mcon
LICON_PITCH = 0.34
MCON_PITCH  = 0.36
SD_WIDTH    = 0.48    # diffusion between gates
PAD         = 0.33    # poly and li around a gate contact
PAD_OFFSET  = 0.20    # diffusion edge to gate pad
ENDCAP      = 0.15
IMPLANT     = 0.125
WELL        = 0.18
M1_WIDTH    = 0.32
VIA1        = 0.15
TAP_HEIGHT  = 0.50
RES_HEAD    = 2.30    # kit rule: contact head at least 2.16 um
RES_PITCH   = 2.00

# placement, x on the p side, y from the resistors' lower ends
HALF        = 9.60    # cell half width
X_SWITCH    = -2.00   # Rdac, the NMOS switch and the switch node's met2
X_DUMMY     = X_SWITCH - RES_PITCH
X_PMOS      = -5.00
Y_PTAP      = 29.30
Y_NMOS      = 30.70
Y_PMOS      = 38.10
Y_NTAP      = 42.70
Y_WELL      = 37.40

OUT = Path("build/layout/cleduty_dac.gds")

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("cleduty_dac")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(
        kdb.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def label(layer, net, x, y):
    top.shapes(index[layer]).insert(kdb.Text(net, kdb.Trans(grid(x), grid(y))))


def column(count, pitch, centre):
    first = centre - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


def contacts(length, pitch, margin):
    return int((length - margin - CONTACT) / pitch) + 1


# ==============================================================================
# Devices
# ==============================================================================

def transistor(sign, xc, y0, size, pmos):
    """Fingers with sources at both ends; return the source and drain column
    centres, and the gate centres. Gates leave toward the gate bar between
    the NMOS and PMOS rows."""
    w, l, fingers = size
    width = fingers * l + (fingers + 1) * SD_WIDTH
    x0 = xc - width / 2
    y1 = y0 + w
    box("diff", sign * x0, y0, sign * (x0 + width), y1)
    box("psdm" if pmos else "nsdm", sign * (x0 - IMPLANT), y0 - IMPLANT,
        sign * (x0 + width + IMPLANT), y1 + IMPLANT)
    box("lvtn", sign * (x0 - WELL), y0 - WELL, sign * (x0 + width + WELL), y1 + WELL)

    # Every column carries met1 over its whole length, because li alone
    # would add tens of ohms to a switch of a few hundred.
    licons = contacts(w, LICON_PITCH, 0.12)
    mcons = contacts(CONTACT + (licons - 1) * LICON_PITCH, MCON_PITCH, -0.16)
    reach = (CONTACT + (licons - 1) * LICON_PITCH) / 2 + 0.08
    yc = y0 + w / 2
    sources, drains, gates = [], [], []
    for k in range(fingers + 1):
        x = sign * (x0 + SD_WIDTH / 2 + k * (SD_WIDTH + l))
        (sources if k % 2 == 0 else drains).append(x)
        for y in column(licons, LICON_PITCH, yc):
            square("licon", x, y, CONTACT)
        box("li", x - PAD / 2, yc - reach, x + PAD / 2, yc + reach)
        ys = column(mcons, MCON_PITCH, yc)
        for y in ys:
            square("mcon", x, y, CONTACT)
        box("met1", x - M1_WIDTH / 2, ys[0] - 0.145, x + M1_WIDTH / 2, ys[-1] + 0.145)

    # gates with their contact pads, below a PMOS row and above an NMOS row
    for k in range(fingers):
        x = sign * (x0 + SD_WIDTH + k * (SD_WIDTH + l) + l / 2)
        gates.append(x)
        half = max(l, PAD) / 2
        if pmos:
            near, far = y0 - PAD_OFFSET, y0 - PAD_OFFSET - PAD
            box("poly", x - l / 2, (near + far) / 2, x + l / 2, y1 + ENDCAP)
        else:
            near, far = y1 + PAD_OFFSET, y1 + PAD_OFFSET + PAD
            box("poly", x - l / 2, y0 - ENDCAP, x + l / 2, (near + far) / 2)
        box("poly", x - half, near, x + half, far)
        square("licon", x, (near + far) / 2, CONTACT)
    return sources, drains, gates


def resistor(xc, w, l, top_net, bottom_net):
    """Vertical poly resistor; return the centres of its two met1 heads."""
    y_body = (RES_HEAD, RES_HEAD + l)
    box("poly", xc - w / 2, 0.0, xc + w / 2, l + 2 * RES_HEAD)
    box("polyres", xc - w / 2, y_body[0], xc + w / 2, y_body[1])

    # head slots as the kit draws them, 0.19 by 2 um
    slots = int((w - 0.35) / 0.36) + 1
    pitch = max(0.36, (w - 0.35) / max(slots - 1, 1))
    heads = {}
    for sign, edge, net in ((-1, y_body[0], bottom_net), (1, y_body[1], top_net)):
        inner = edge + sign * 0.15
        outer = edge + sign * 2.15
        for x in column(slots, pitch, xc):
            box("licon", x - 0.095, inner, x + 0.095, outer)
        box("li", xc - w / 2, inner - sign * 0.08, xc + w / 2, outer + sign * 0.08)
        yc = (inner + outer) / 2
        for y in column(4, 0.5, yc):
            square("mcon", xc, y, CONTACT)
        box("met1", xc - M1_WIDTH / 2, yc - 0.9, xc + M1_WIDTH / 2, yc + 0.9)
        heads[net] = yc
    return heads


def tap_strip(y0, pmos, net):
    """Tap across the cell with its met1 rail; return the rail's centre."""
    x0, x1 = -HALF + 0.6, HALF - 0.6
    y1 = y0 + TAP_HEIGHT
    yc = (y0 + y1) / 2
    box("tap", x0, y0, x1, y1)
    box("nsdm" if pmos else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    box("li", x0 + 0.04, yc - 0.165, x1 - 0.04, yc + 0.165)
    for x in column(int((x1 - x0 - 0.2) / 0.5), 0.5, 0.0):
        square("licon", x, yc, CONTACT)
        square("mcon", x, yc, CONTACT)
    box("met1", x0, yc - 0.2, x1, yc + 0.2)
    label("met1txt", net, x1 - 0.3, yc)
    box("met1pin", x1 - 0.6, yc - 0.2, x1, yc + 0.2)
    return yc


def via(x, y):
    square("via1", x, y, VIA1)
    square("met2", x, y, M1_WIDTH)


# ==============================================================================
# Drawing
# ==============================================================================

def draw_side(sign):
    nets = SIDES[sign]
    x_switch = sign * -X_SWITCH

    # Rdac below the switch node, its dummy outside it with both heads on vss
    w, l = RDAC_SIZE
    heads = resistor(x_switch, w, l, nets["switch"], nets["out"])
    resistor(sign * -X_DUMMY, w, l, "vss", "vss")
    box("met1", sign * -X_DUMMY - M1_WIDTH / 2, RES_HEAD / 2 - 0.9,
        sign * -X_DUMMY + M1_WIDTH / 2, Y_PTAP + TAP_HEIGHT / 2 + 0.2)
    box("met1pin", x_switch - M1_WIDTH / 2, heads[nets["out"]] - 0.9,
        x_switch + M1_WIDTH / 2, heads[nets["out"]] + 0.9)
    label("met1txt", nets["out"], x_switch, heads[nets["out"]])

    # switches, vrefn sources down to their rail and vrefp sources up to the
    # n-well tap
    n_sources, n_drains, n_gates = transistor(sign, -X_SWITCH, Y_NMOS, NMOS_SIZE, False)
    p_sources, p_drains, p_gates = transistor(sign, -X_PMOS, Y_PMOS, PMOS_SIZE, True)
    rail_n = Y_NMOS - 0.44
    for x in n_sources:
        box("met1", x - M1_WIDTH / 2, rail_n, x + M1_WIDTH / 2, Y_NMOS + 1.0)
    y_ntap = Y_NTAP + TAP_HEIGHT / 2
    for x in p_sources:
        box("li", x - PAD / 2, Y_PMOS + 1.0, x + PAD / 2, y_ntap)
        box("met1", x - M1_WIDTH / 2, Y_PMOS + 1.0, x + M1_WIDTH / 2, y_ntap)

    # switch node: PMOS drains on a met2 strap, one met2 run down over the
    # NMOS drain to Rdac's head
    y_strap = Y_PMOS + PMOS_SIZE[0] / 2
    for x in p_drains:
        via(x, y_strap)
    strap = p_drains + [x_switch]
    box("met2", min(strap) - M1_WIDTH / 2, y_strap - M1_WIDTH / 2,
        max(strap) + M1_WIDTH / 2, y_strap + M1_WIDTH / 2)
    y_ndrain = Y_NMOS + NMOS_SIZE[0] / 2
    via(n_drains[0], y_ndrain)
    via(x_switch, heads[nets["switch"]])
    box("met2", x_switch - M1_WIDTH / 2, heads[nets["switch"]],
        x_switch + M1_WIDTH / 2, y_strap)
    label("met2txt", nets["switch"], x_switch, (y_ndrain + y_strap) / 2)

    # gate bar joining both rows' pads in li, with met1 along it to the port
    y_low = Y_NMOS + NMOS_SIZE[0] + PAD_OFFSET
    y_high = Y_PMOS - PAD_OFFSET
    xs = n_gates + p_gates
    x_inner = min(xs, key=abs)
    x_outer = max(xs, key=abs)
    box("li", x_outer + sign * 0.2, y_low, x_inner - sign * 0.25, y_high)
    box("npc", x_outer + sign * 0.3, y_low - 0.02, x_inner - sign * 0.3, y_high + 0.02)
    y_gate = (y_low + y_high) / 2
    for x in column(int(abs(x_outer - x_inner) / 0.5), 0.5, (x_outer + x_inner) / 2):
        square("mcon", x, y_gate, CONTACT)
    box("met1", sign * HALF, y_gate - 0.16, x_inner - sign * 0.2, y_gate + 0.16)
    box("met1pin", sign * HALF, y_gate - 0.16, sign * (HALF - 0.6), y_gate + 0.16)
    label("met1txt", nets["gate"], sign * (HALF - 0.3), y_gate)


def draw():
    for sign in SIDES:
        draw_side(sign)

    # one rpm, implant and npc box over all four resistors
    w, l = RDAC_SIZE
    reach = -X_DUMMY + w / 2 + 0.2
    for layer in ("rpm", "psdm", "npc"):
        box(layer, -reach, -0.2, reach, l + 2 * RES_HEAD + 0.2)

    # substrate tap between the resistors and the NMOS switches, vrefn rail
    # above it
    tap_strip(Y_PTAP, False, "vss")
    rail_n = Y_NMOS - 0.44
    reach = -X_SWITCH + (NMOS_SIZE[2] * NMOS_SIZE[1] + (NMOS_SIZE[2] + 1) * SD_WIDTH) / 2
    box("met1", -reach, rail_n - 0.16, reach, rail_n + 0.16)
    box("met1pin", -0.3, rail_n - 0.16, 0.3, rail_n + 0.16)
    label("met1txt", "vrefn", 0.0, rail_n)

    # PMOS switches in one well on vrefp, tap above them
    tap_strip(Y_NTAP, True, "vrefp")
    box("nwell", -HALF + 0.3, Y_WELL, HALF - 0.3, Y_NTAP + TAP_HEIGHT + WELL + 0.1)

    # vdd reaches no device; its pin stands alone
    box("met1", -0.4, Y_NTAP + 1.2, 0.4, Y_NTAP + 1.52)
    box("met1pin", -0.4, Y_NTAP + 1.2, 0.4, Y_NTAP + 1.52)
    label("met1txt", "vdd", 0.0, Y_NTAP + 1.36)


draw()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}")
