#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cleduty_comparator.py    Drawn comparator core for sky130A
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as kdb

# ==============================================================================
# Device sizes
# ==============================================================================

# Width is per finger. Keep this table equal to spice/cleduty_comparator.spice,
# where W is the total over nf fingers.

SIZES = {
    #         model          w      l      fingers  m
    "XM1A":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1B":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1C":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1D":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1E":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1F":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1G":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM1H":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2A":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2B":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2C":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2D":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2E":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2F":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2G":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM2H":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM0P":  ("pfet_lvt",    24.0,  0.5,   30,      1),
    "XM0N":  ("pfet_lvt",    24.0,  0.5,   30,      1),
    "XM3":   ("nfet_lvt",    5.5,   0.45,  1,       1),
    "XM4":   ("nfet_lvt",    5.5,   0.45,  1,       1),
    "XM5":   ("nfet_lvt",    3.5,   0.15,  1,       7),
    "XM6":   ("nfet_lvt",    3.5,   0.15,  1,       7),
    "XM7":   ("nfet_lvt",    1.5,   0.15,  1,       1),
    "XM8":   ("nfet_lvt",    1.5,   0.15,  1,       1),
    "XM9":   ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM10":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM11":  ("nfet_lvt",    1.5,   0.15,  1,       1),
    "XM12":  ("nfet_lvt",    1.5,   0.15,  1,       1),
    "XM13":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM14":  ("pfet_lvt",    4.0,   0.35,  1,       1),
    "XM15":  ("nfet",        1.0,   0.15,  1,       1),
    "XM16":  ("pfet",        2.0,   0.15,  1,       1),
    "XM17":  ("nfet",        2.0,   0.15,  1,       2),
    "XM18":  ("pfet",        2.0,   0.15,  1,       4),
    "XM19":  ("nfet",        1.0,   0.15,  1,       1),
    "XM20":  ("pfet",        2.0,   0.15,  1,       1),
    "XM21":  ("nfet",        2.0,   0.15,  1,       2),
    "XM22":  ("pfet",        2.0,   0.15,  1,       4),
}

#              w      l
RDEG_SIZE = (4.0,   1.3)

# ==============================================================================
# Connections
# ==============================================================================

#           drain        gate         source
NETS = {
    "XM1A":  ("x",        "inp",       "source_p"),
    "XM1B":  ("x",        "inp",       "source_p"),
    "XM1C":  ("x",        "inp",       "source_p"),
    "XM1D":  ("x",        "inp",       "source_p"),
    "XM1E":  ("x",        "inp",       "source_p"),
    "XM1F":  ("x",        "inp",       "source_p"),
    "XM1G":  ("x",        "inp",       "source_p"),
    "XM1H":  ("x",        "inp",       "source_p"),
    "XM2A":  ("y",        "inn",       "source_n"),
    "XM2B":  ("y",        "inn",       "source_n"),
    "XM2C":  ("y",        "inn",       "source_n"),
    "XM2D":  ("y",        "inn",       "source_n"),
    "XM2E":  ("y",        "inn",       "source_n"),
    "XM2F":  ("y",        "inn",       "source_n"),
    "XM2G":  ("y",        "inn",       "source_n"),
    "XM2H":  ("y",        "inn",       "source_n"),
    "XM0P":  ("source_p", "bias",      "vdd"),
    "XM0N":  ("source_n", "bias",      "vdd"),
    "XM3":   ("x",        "x",         "vss"),
    "XM4":   ("y",        "y",         "vss"),
    "XM5":   ("x",        "y",         "vss"),
    "XM6":   ("y",        "x",         "vss"),
    "XM7":   ("rail_p",   "x",         "vss"),
    "XM8":   ("mirror_y", "y",         "vss"),
    "XM9":   ("mirror_y", "mirror_y",  "vdd"),
    "XM10":  ("rail_p",   "mirror_y",  "vdd"),
    "XM11":  ("rail_n",   "y",         "vss"),
    "XM12":  ("mirror_x", "x",         "vss"),
    "XM13":  ("mirror_x", "mirror_x",  "vdd"),
    "XM14":  ("rail_n",   "mirror_x",  "vdd"),
    "XM15":  ("drive_p",  "rail_p",    "vss"),
    "XM16":  ("drive_p",  "rail_p",    "vdd"),
    "XM17":  ("out",      "drive_p",   "vss"),
    "XM18":  ("out",      "drive_p",   "vdd"),
    "XM19":  ("drive_n",  "rail_n",    "vss"),
    "XM20":  ("drive_n",  "rail_n",    "vdd"),
    "XM21":  ("outb",     "drive_n",   "vss"),
    "XM22":  ("outb",     "drive_n",   "vdd"),
}

PORTS = ["inp", "inn", "out", "outb", "bias", "vdd", "vss"]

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
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "lvtn":    (125, 44),
    "npc":     (95, 20),
    "rpm":     (86, 20),
}

CONTACT      = 0.17    # licon and mcon
LICON_PITCH  = 0.34
MCON_PITCH   = 0.36
SD_WIDTH     = 0.48    # diffusion between gates
PAD          = 0.33    # poly and li around a gate contact
PAD_OFFSET   = 0.20    # diffusion edge to gate pad
ENDCAP       = 0.15
IMPLANT      = 0.125
WELL         = 0.18
M1_WIDTH     = 0.32
VIA1         = 0.15
VIA2         = 0.20
BUS_WIDTH    = 0.30
BUS_PITCH    = 0.60
TRUNK_WIDTH  = 0.40
TRUNK_PITCH  = 1.50
ISLAND_GAP   = 1.60
STUB_OFFSET  = 0.50    # island edge to gate stub centre
STUB_SPACE   = 0.46    # met1 stub pitch
END_MCONS    = 2
GATHERED_GAP = 0.75    # between the islands of a gathered row
BAR_SPACE    = 0.40    # li gap between stacked gate bars
CLEARANCE    = 0.30    # gate bar to first bus
RAIL_GAP     = 0.35    # stub centre to the cut end of a tap rail
TAP_HEIGHT   = 0.50
TAP_GAP      = 1.20    # tap strip to diffusion, gate bars between
TAP_GAP_BARE = 0.60    # tap strip to diffusion, nothing between
ROW_GAP      = 0.20    # channel to next tap strip
WELL_GAP     = 1.00
RES_HEAD     = 2.30    # kit rule: contact head at least 2.16 um
RES_MARGIN   = 1.60

OUT = Path("build/layout/cleduty_comparator.gds")

layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("cleduty_comparator")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# A row drawn upside down is drawn in its own frame and mirrored about axis.
# A dry frame draws nothing and only collects stubs.
frame = {"axis": None, "dry": False}


def grid(value):
    return int(round(value * 200)) * 5


def box(layer, x1, y1, x2, y2):
    if frame["dry"]:
        return
    if frame["axis"] is not None:
        y1, y2 = 2 * frame["axis"] - y1, 2 * frame["axis"] - y2
    top.shapes(index[layer]).insert(
        kdb.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def square(layer, xc, yc, size):
    box(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def column(count, pitch, centre):
    first = centre - (count - 1) * pitch / 2
    return [first + i * pitch for i in range(count)]


# ==============================================================================
# Finger rows
# ==============================================================================

def fingers_of(name):
    model, w, l, fingers, m = SIZES[name]
    drain, gate, source = NETS[name]
    finger = {"model": model, "w": w, "l": l,
              "gate": gate, "drain": drain, "source": source}
    return [dict(finger) for _ in range(fingers * m)]


def dummy(model, w, l, net):
    return {"model": model, "w": w, "l": l,
            "gate": net, "drain": net, "source": net}


def islands_of(fingers, share=True):
    """Orient the fingers so that neighbours share diffusion where they can."""
    ends = [((f["source"], f["drain"]), (f["drain"], f["source"])) for f in fingers]

    def joins(a, b):
        same = all(fingers[a][key] == fingers[b][key] for key in ("model", "w", "l"))
        return share and same

    # Fewest diffusion breaks over both orientations of every finger, then
    # fewest drain columns, since each drain column adds a stub to its net.
    def drains(i, k, shared):
        left, right = ends[i][k]
        return 0.01 * ((left == fingers[i]["drain"] and not shared) + (right == fingers[i]["drain"]))

    cost = [[drains(0, 0, False), drains(0, 1, False)]]
    back = [[0, 0]]
    for i in range(1, len(fingers)):
        row, link = [], []
        for k in (0, 1):
            options = []
            for j in (0, 1):
                shared = joins(i - 1, i) and ends[i - 1][j][1] == ends[i][k][0]
                options.append((cost[-1][j] + (0 if shared else 1) + drains(i, k, shared), j))
            best = min(options)
            row.append(best[0])
            link.append(best[1])
        cost.append(row)
        back.append(link)

    choice = [0 if cost[-1][0] <= cost[-1][1] else 1]
    for i in range(len(fingers) - 1, 0, -1):
        choice.insert(0, back[i][choice[0]])

    # An island has one gate bar above and one below, so a third gate net
    # starts a new island even where the diffusion could be shared.
    islands = []
    for i, finger in enumerate(fingers):
        left, right = ends[i][choice[i]]
        if islands and joins(i - 1, i) and islands[-1]["nets"][-1] == left:
            current = islands[-1]
            gates = {f["gate"] for f in current["fingers"]} | {finger["gate"]}
            if len(gates) <= 2:
                current["fingers"].append(finger)
                current["nets"].append(right)
                continue
        islands.append({"fingers": [finger], "nets": [left, right]})
    return islands


def island_width(island):
    return sum(f["l"] for f in island["fingers"]) + SD_WIDTH * len(island["nets"])


def draw_island(island, x0, y0, stubs, down=()):
    """Draw one diffusion island from its bottom-left corner; collect stubs."""
    model = island["fingers"][0]["model"]
    w = island["fingers"][0]["w"]
    pmos = model.startswith("pfet")
    x1 = x0 + island_width(island)
    y1 = y0 + w

    box("diff", x0, y0, x1, y1)
    box("psdm" if pmos else "nsdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if model.endswith("lvt"):
        box("lvtn", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)

    # Source and drain columns take mcons only at the end their stub leaves
    # from, the supply at the tap end and the rest at the channel end, so no
    # met1 runs the length of the finger beside a neighbour of another net.
    licons = int((w - 0.12 - CONTACT) / LICON_PITCH) + 1
    licon_span = CONTACT + (licons - 1) * LICON_PITCH
    mcons = int((licon_span + 0.16 - CONTACT) / MCON_PITCH) + 1
    yc = y0 + w / 2
    reach = licon_span / 2 + 0.08

    # The islands of a gathered row contact both gate nets above, the second
    # bar beyond the first, so that no stub runs round the far end.
    gate_nets = list(island.get("bars", []))
    for f in island["fingers"]:
        if f["gate"] not in gate_nets:
            gate_nets.append(f["gate"])
    stacked = "toward" in island
    bar_mid = [y1 + PAD_OFFSET + PAD / 2 + (PAD + BAR_SPACE) * side for side in range(2)]

    # Columns on a net of the bars join them straight: li up to the first bar,
    # met1 over it to the second.
    tied = {net: [] for net in gate_nets}
    x = x0
    centres = []
    for k, net in enumerate(island["nets"]):
        xc = x + SD_WIDTH / 2
        centres.append(xc)
        x += SD_WIDTH
        if k < len(island["fingers"]):
            x += island["fingers"][k]["l"]
        for y in column(licons, LICON_PITCH, yc):
            square("licon", xc, y, CONTACT)
        if stacked and net in gate_nets:
            tied[net].append(xc)
            if net == gate_nets[0]:
                box("li", xc - PAD / 2, yc - reach, xc + PAD / 2, bar_mid[0])
                continue
        ends = column(mcons, MCON_PITCH, yc)
        ends = ends[:END_MCONS] if net in down else ends[-END_MCONS:]
        for y in ends:
            square("mcon", xc, y, CONTACT)
        box("li", xc - PAD / 2, yc - reach, xc + PAD / 2, yc + reach)
        if stacked and net in gate_nets:
            box("met1", xc - M1_WIDTH / 2, min(ends) - CONTACT / 2 - 0.06,
                xc + M1_WIDTH / 2, bar_mid[1] + CONTACT / 2 + 0.06)
            continue
        stubs.append((xc, min(ends) - CONTACT / 2 - 0.06, max(ends) + CONTACT / 2 + 0.06, net))

    # gates, first net contacted above, second below or stacked above
    for side, net in enumerate(gate_nets):
        sign = 1 if side == 0 or stacked else -1
        edge = y1 if side == 0 or stacked else y0
        pad_near = edge + sign * (PAD_OFFSET + (PAD + BAR_SPACE) * (side if stacked else 0))
        pad_far = pad_near + sign * PAD
        pad_mid = (pad_near + pad_far) / 2
        xs = []
        for k, f in enumerate(island["fingers"]):
            if f["gate"] != net:
                continue
            xg = (centres[k] + centres[k + 1]) / 2
            xs.append(xg)
            half = max(f["l"], PAD) / 2
            far = y0 - ENDCAP if sign > 0 else y1 + ENDCAP
            box("poly", xg - f["l"] / 2, far, xg + f["l"] / 2, pad_mid)
            box("poly", xg - half, pad_near, xg + half, pad_far)
            square("licon", xg, pad_mid, CONTACT)
        if not xs:
            continue

        # outer islands of a gathered row run their bars on into the main one
        toward = island.get("toward")
        if toward:
            bridge = x1 + GATHERED_GAP + 0.2 if toward == "right" else x0 - GATHERED_GAP - 0.2
            # reaching the far edge too carries an outer neighbour's bar on
            far_edge = x0 + PAD / 2 if toward == "right" else x1 - PAD / 2
            span = xs + [bridge, far_edge] + tied.get(net, [])
            box("li", min(span) - PAD / 2, pad_near, max(span) + PAD / 2, pad_far)
            # a diode's drain column meets its own bar here
            if side == 1:
                for xt in tied.get(net, []):
                    square("mcon", xt, pad_mid, CONTACT)
            box("npc", min(xs) - 0.2, pad_mid - 0.185 - (PAD + BAR_SPACE) * side,
                max(xs) + 0.2, pad_mid + 0.185)
            continue
        if tied.get(net):
            xstub = min(tied[net], key=lambda xt: abs(xt - TRUNK[net]))
            if side == 1:
                for xt in tied[net]:
                    square("mcon", xt, pad_mid, CONTACT)
        else:
            xstub = x0 - STUB_OFFSET if side == 0 else x1 + STUB_OFFSET
        edges = island.get("bridged", {}).get(net, [])
        span = xs + [xstub] + tied.get(net, []) + [x0 + PAD / 2 if e == "left" else x1 - PAD / 2 for e in edges]
        box("li", min(span) - PAD / 2, pad_near, max(span) + PAD / 2, pad_far)
        # Stacked bars take npc over every gate of the island, so that a bar
        # whose gates end short of the other's leaves no npc notch.
        npc_low = pad_mid - 0.185 - (PAD + BAR_SPACE) * (side if stacked else 0)
        npc_xs = [(centres[k] + centres[k + 1]) / 2 for k in range(len(island["fingers"]))] if stacked else xs
        box("npc", min(npc_xs) - 0.2, npc_low, max(npc_xs) + 0.2, pad_mid + 0.185)
        if not (tied.get(net) and side == 1):
            square("mcon", xstub, pad_mid, CONTACT)
        stubs.append((xstub, pad_mid - CONTACT / 2 - 0.06, pad_mid + CONTACT / 2 + 0.06, net))

    return x1


def draw_tap(x0, x1, y0, pmos, gaps=()):
    """Tap strip; its met1 rail leaves gaps for stubs that pass through."""
    y1 = y0 + TAP_HEIGHT
    box("tap", x0, y0, x1, y1)
    box("nsdm" if pmos else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    yc = (y0 + y1) / 2
    box("li", x0 + 0.04, yc - 0.165, x1 - 0.04, yc + 0.165)

    pieces = [(x0, x1)]
    for gap in sorted(gaps):
        cut = []
        for low, high in pieces:
            if low < gap + RAIL_GAP and high > gap - RAIL_GAP:
                cut += [(low, gap - RAIL_GAP), (gap + RAIL_GAP, high)]
            else:
                cut.append((low, high))
        pieces = [(low, high) for low, high in cut if high - low > 0.4]

    count = int((x1 - x0 - 0.2) / 0.5)
    for x in column(count, 0.5, (x0 + x1) / 2):
        square("licon", x, yc, CONTACT)
        if any(low + 0.145 <= x <= high - 0.145 for low, high in pieces):
            square("mcon", x, yc, CONTACT)
    for low, high in pieces:
        if any(low + 0.145 <= x <= high - 0.145 for x in column(count, 0.5, (x0 + x1) / 2)):
            box("met1", low, yc - 0.2, high, yc + 0.2)
    return yc


# ==============================================================================
# Placement
# ==============================================================================

def abba(count, offset=0):
    return ["AB"[((i + 1) // 2 + offset) % 2] for i in range(count)]


def tail_rows():
    """Both halves over two rows, finger pairs in ABBA order, the second row
    the complement of the first."""
    a, b = fingers_of("XM0P"), fingers_of("XM0N")
    unit = 2
    labels = (len(a) + len(b)) // unit // 2
    rows = []
    for r in range(2):
        order = []
        for label in abba(labels, r):
            source = a if label == "A" else b
            order += [source.pop() for _ in range(unit)]
        rows.append(order)
    return rows


def pair_rows():
    side_a = [f for name in ("XM1A", "XM1B", "XM1C", "XM1D", "XM1E", "XM1F", "XM1G", "XM1H")
              for f in fingers_of(name)]
    side_b = [f for name in ("XM2A", "XM2B", "XM2C", "XM2D", "XM2E", "XM2F", "XM2G", "XM2H")
              for f in fingers_of(name)]
    half = len(side_a) // 2
    rows = []
    for r, (part_a, part_b) in enumerate(((side_a[:half], side_b[:half]),
                                          (side_a[half:], side_b[half:]))):
        order = [(part_a if label == "A" else part_b).pop(0)
                 for label in abba(len(part_a) + len(part_b), r)]
        end = dummy(order[0]["model"], order[0]["w"], order[0]["l"], "vdd")
        rows.append([end] + order + [dict(end)])
    return rows


def latch_row():
    """Cross devices in one island in ABBA order, the long diodes
    beside it and the x and y copies of the output stages outside them, all
    under the same gate bars."""
    side_x = fingers_of("XM5")
    side_y = fingers_of("XM6")
    latch = [(side_x if label == "A" else side_y).pop(0)
             for label in abba(len(side_x) + len(side_y))]
    return (fingers_of("XM7") + fingers_of("XM12") + fingers_of("XM3") + latch
            + fingers_of("XM4") + fingers_of("XM8") + fingers_of("XM11"))


def output_rows():
    nmos = ["XM17", "XM15", "XM19", "XM21"]
    pmos = ["XM18", "XM16", "XM10", "XM9", "XM13", "XM14", "XM20", "XM22"]
    return ([f for n in nmos for f in fingers_of(n)],
            [f for n in pmos for f in fingers_of(n)])


n_out, p_out = output_rows()
pair_2, pair_1 = pair_rows()
tail_1, tail_2 = tail_rows()

# The pair rows send their sources and gates down through their taps and
# only their drains up. The latch hangs upside down over the channel of
# pair_2, so that one short channel holds x and y for pair_2, the latch and
# the output stage gates, and one met3 link joins it to the channel of pair_1.
# Supplies go straight to the row's own tap, vdd for a row in an n-well and
# vss for one on the substrate. Swapped rows put source_n before source_p.

#  row       fingers     share   swapped  gathered  well
ROWS = {
    "tail_1": (tail_1,      True,   False,   False,    True),
    "tail_2": (tail_2,      True,   False,   False,    True),
    "rdeg":   (None,        True,   True,    False,    False),
    "pair_1": (pair_1,      True,   False,   False,    True),
    "pair_2": (pair_2,      True,   True,    False,    True),
    "latch":  (latch_row(), True,   False,   True,     False),
    "n_out":  (n_out,       True,   False,   False,    False),
    "p_out":  (p_out,       True,   False,   False,    True),
}

# Trunks are placed as mirror pairs about the centre line, the latch nodes
# innermost, so that both sides of the core see the same wiring. The vss
# trunk stands outside them all, so that no quiet trunk runs beside x or y.

#           left         right
TRUNKS = [
    ("x",        "y"),
    ("source_p", "source_n"),
    ("inp",      "inn"),
    ("mirror_x", "mirror_y"),
    ("rail_p",   "rail_n"),
    ("drive_p",  "drive_n"),
    ("out",      "outb"),
    ("bias",     "vdd"),
]

TRUNK = {}
for k, (left, right) in enumerate(TRUNKS):
    TRUNK[left] = -(k + 0.5) * TRUNK_PITCH
    TRUNK[right] = (k + 0.5) * TRUNK_PITCH
TRUNK["vss"] = -(len(TRUNKS) + 0.5) * TRUNK_PITCH

# The latch nodes and the pair sources get the buses nearest the devices.
FIRST = ["x", "y", "source_p", "source_n"]
MIRROR = {"x": "y", "y": "x", "source_p": "source_n", "source_n": "source_p"}
LATCH = ["x", "y"]

# The x and y buses of a channel leave one level empty between them,
# because their coupling counts about twice in the latch's regeneration. A
# vss shield there took more from x and y to ground than it saved.
SPACER = "spacer"

# ==============================================================================
# Drawing
# ==============================================================================

def draw_rdeg(y0, stubs):
    w, l = RDEG_SIZE
    x0, x1 = -l / 2 - RES_HEAD, l / 2 + RES_HEAD
    yc = y0 + w / 2
    box("poly", x0, y0, x1, y0 + w)
    box("polyres", -l / 2, y0, l / 2, y0 + w)
    margin = max(0.2, (1.27 - w) / 2 + 0.005)
    for layer in ("rpm", "psdm", "npc"):
        box(layer, x0 - 0.2, y0 - margin, x1 + 0.2, y0 + w + margin)

    # head slots as the kit draws them, 0.19 by 2 um
    slots = int((w - 0.35) / 0.36) + 1
    pitch = max(0.36, (w - 0.35) / max(slots - 1, 1))
    for sign, net in ((-1, "source_p"), (1, "source_n")):
        inner = sign * (l / 2 + 0.15)
        outer = sign * (l / 2 + 2.15)
        for y in column(slots, pitch, yc):
            box("licon", inner, y - 0.095, outer, y + 0.095)
        box("li", inner - sign * 0.08, y0, outer + sign * 0.08, y0 + w)
        xc = (inner + outer) / 2
        for x in column(4, 0.5, xc):
            square("mcon", x, yc, CONTACT)
        box("met1", xc - 0.9, yc - 0.16, xc + 0.9, yc + 0.16)
        stubs.append((xc, yc - 0.16, yc + 0.16, net))
    return y0 + w + margin


def gap_after(islands, k):
    if k + 1 == len(islands):
        return 0.0
    gathered = islands[k].get("toward") or islands[k + 1].get("toward")
    return GATHERED_GAP if gathered else ISLAND_GAP


def row_width(islands):
    return sum(island_width(i) + gap_after(islands, k) for k, i in enumerate(islands))


def draw_row(islands, width, y0, shift, stubs, down=()):
    """Draw a row of islands from the bottom of its diffusion; return its top."""
    # start on the 5 nm grid, so that no gate edge is rounded
    x = grid(shift - width / 2) / 1000
    # a gathered row lines up the tops of its islands, under common bars
    top = max(i["fingers"][0]["w"] for i in islands)
    for k, island in enumerate(islands):
        lift = top - island["fingers"][0]["w"] if "toward" in island else 0.0
        x = draw_island(island, x, y0 + lift, stubs, down) + gap_after(islands, k)
    return y0 + row_height(islands)


def tap_gap(islands):
    below = any(len({f["gate"] for f in i["fingers"]}) > 1 and "toward" not in i for i in islands)
    return TAP_GAP if below else TAP_GAP_BARE


def row_height(islands):
    """Diffusion, gate bars above it and clearance."""
    stacked = any("toward" in i for i in islands)
    return max(i["fingers"][0]["w"] for i in islands) + PAD_OFFSET + PAD + CLEARANCE + (
        PAD + BAR_SPACE if stacked else 0.0)


def to_rail(stubs, net, y_rail):
    """Run the stubs of the supply net down to the tap rail; return the rest."""
    for xs, _, high, n in stubs:
        if n == net:
            box("met1", xs - M1_WIDTH / 2, y_rail, xs + M1_WIDTH / 2, high)
    return [stub for stub in stubs if stub[3] != net]


def channel_order(stubs, swapped):
    first = [MIRROR[n] for n in FIRST] if swapped else list(FIRST)
    first += [n + "@upper" for n in first]
    nets = set(net for *_, net in stubs)
    return [(net,) for net in
            sorted(nets, key=lambda net: (first.index(net) if net in first else len(first), net))]


def pack(nets, stubs):
    """Share a bus level between nets whose buses do not overlap."""
    span = {}
    for net in nets:
        xs = [x for x, *_, n in stubs if n == net] + [TRUNK[net]]
        span[net] = (min(xs) - 0.5, max(xs) + 0.5)
    levels = []
    for net in nets:
        for level in levels:
            if all(span[net][1] < span[n][0] or span[net][0] > span[n][1] for n in level):
                level.append(net)
                break
        else:
            levels.append([net])
    return [tuple(level) for level in levels]


def crossing(below, above, order):
    """True where a stub from above must pass a lower stub of another net."""
    rank = {net: k for k, level in enumerate(order) for net in level}
    for xb, *_, low_net in below:
        for xa, *_, high_net in above:
            if (high_net != low_net and abs(xa - xb) < STUB_SPACE
                    and rank[high_net] <= rank[low_net]):
                return True
    return False


def plan(below, above, orders, blocked=()):
    """Smallest sideways shift of the upper row, and a bus order, that keep
    its stubs clear of those coming up from the row below."""
    for k in range(200):
        for shift in (k * 0.005, -k * 0.005):
            moved = [(x + shift, low, high, n) for x, low, high, n in above]
            if any(abs(x - b) < 0.55 for x, *_ in moved for b in blocked):
                continue
            for order in orders:
                if not crossing(below, moved, order):
                    return order, shift
    raise RuntimeError("no clear shift for the upper row")


def draw_channel(stubs, y0, order, buses):
    """One met2 bus a net; met1 stubs come in from the rows below and above."""
    level = {net: y0 + k * BUS_PITCH + BUS_WIDTH / 2 for k, nets in enumerate(order) for net in nets}
    vias = []
    for xs, low, high, net in stubs:
        if high < y0:
            box("met1", xs - M1_WIDTH / 2, low, xs + M1_WIDTH / 2, level[net] + M1_WIDTH / 2)
        else:
            box("met1", xs - M1_WIDTH / 2, level[net] - M1_WIDTH / 2, xs + M1_WIDTH / 2, high)

        # stubs of one net that meet from both sides share a via
        near = [x for x, n in vias if n == net and abs(x - xs) < STUB_SPACE]
        if near:
            box("met1", near[0], level[net] - M1_WIDTH / 2, xs, level[net] + M1_WIDTH / 2)
            continue
        vias.append((xs, net))
        square("via1", xs, level[net], VIA1)
    for nets in order:
        for net in nets:
            xs = [x for x, *_, n in stubs if n == net]
            if xs:
                buses.append((min(xs), max(xs), level[net], net.split("@")[0]))
    return y0 + len(order) * BUS_PITCH


def draw_trunks(buses, rails, y_top):
    """Met3 trunks joining the buses and tap rails of each net."""
    trunk = TRUNK
    for x_low, x_high, yb, net in buses:
        x_low, x_high = min(x_low, trunk[net]), max(x_high, trunk[net])
        box("met2", x_low - 0.25, yb - BUS_WIDTH / 2, x_high + 0.25, yb + BUS_WIDTH / 2)
        square("via2", trunk[net], yb, VIA2)
    for yr, net in rails:
        square("via1", trunk[net], yr, VIA1)
        square("met2", trunk[net], yr, 0.5)
        square("via2", trunk[net], yr, VIA2)

    # ports run up to the top edge, inner nets end at their last bus
    for net, xt in trunk.items():
        ys = [yb for _, _, yb, n in buses if n == net] + [yr for yr, n in rails if n == net]
        y_low = min(ys) - 0.25
        y_high = y_top if net in PORTS else max(max(ys) + 0.25, y_low + 0.8)
        box("met3", xt - TRUNK_WIDTH / 2, y_low, xt + TRUNK_WIDTH / 2, y_high)
        if net in PORTS:
            box("met3pin", xt - TRUNK_WIDTH / 2, y_high - 0.8, xt + TRUNK_WIDTH / 2, y_high)
        label = kdb.Text(net, kdb.Trans(grid(xt), grid(y_high - 0.4)))
        top.shapes(index["met3txt"]).insert(label)


def layout_row(name):
    fingers, share, swapped, gathered, _ = ROWS[name]
    if fingers is None:
        return None, RDEG_SIZE[1] + 2 * RES_HEAD + 0.4
    islands = islands_of(fingers, share)

    # pair rows are drawn mirror images about the centre, drains inward
    if name.startswith("pair"):
        for k in range(len(islands) // 2, len(islands)):
            island = islands[k]
            if island["nets"] != island["nets"][::-1]:
                islands[k] = {"fingers": island["fingers"][::-1], "nets": island["nets"][::-1]}

    # the main island's bars reach its edges only where an outer island's
    # gates join them
    if gathered:
        main = max(range(len(islands)), key=lambda k: len(islands[k]["fingers"]))
        # the main island's gates first, then any that only outer islands have
        bars = []
        for f in islands[main]["fingers"] + [f for island in islands for f in island["fingers"]]:
            if f["gate"] not in bars:
                bars.append(f["gate"])
        bridged = {net: set() for net in bars}
        for k, island in enumerate(islands):
            island["toward"] = None if k == main else "right" if k < main else "left"
            island["bars"] = bars
            if k != main:
                for f in island["fingers"]:
                    bridged[f["gate"]].add("left" if k < main else "right")
        islands[main]["bridged"] = bridged
    return islands, row_width(islands)


def dry(row, down, shift=0.0):
    frame["dry"] = True
    stubs = []
    draw_row(*row, 0.0, shift, stubs, down)
    frame["dry"] = False
    return stubs


def upper(stub):
    """The same net on its own buses, for stubs from the row above."""
    return stub[:3] + (stub[3] + "@upper",)


def supply(name):
    return "vdd" if ROWS[name][4] else "vss"


def draw():
    rows = {name: layout_row(name) for name in ROWS}
    pair_down = ("vdd", "source_p", "source_n", "inp", "inn")

    # Each pair row sends its sources and gates down through its tap and
    # only its drains up, so x and y take the lowest buses of both channels.
    sent_1 = [upper(s) for s in dry(rows["pair_1"], pair_down) if s[3] not in LATCH + ["vdd"]]
    rising = [s for s in dry(rows["pair_1"], pair_down) if s[3] in LATCH]
    sent_2 = [upper(s) for s in dry(rows["pair_2"], pair_down) if s[3] not in LATCH + ["vdd"]]
    orders = [[(a,), (SPACER,), (b,)] + channel_order(sent_2, ROWS["pair_2"][2]) for a, b in (LATCH, LATCH[::-1])]
    order_a, shift_2 = plan(rising, sent_2, orders, blocked=[TRUNK["vdd"]])

    # latch hung over the channel of pair_2
    below = [s for s in dry(rows["pair_2"], pair_down, shift_2) if s[3] in LATCH]
    above = [s for s in dry(rows["latch"], ("vss",)) if s[3] != "vss"]
    outer = [n for n in sorted(set(n for *_, n in above)) if n not in LATCH]
    orders = [[(a,), (SPACER,), (b,)] + pack(outer, above) for a, b in (LATCH, LATCH[::-1])]
    order_b, shift_latch = plan(below, above, orders)

    shifts = {"pair_2": shift_2, "latch": shift_latch}
    widest = max(width + 2 * abs(shifts.get(name, 0.0)) for name, (_, width) in rows.items())
    # Tap rails span every trunk, because a supply trunk lands on them
    # through a via stack. The rows alone can be narrower than the trunks.
    reach = max(abs(x) for x in TRUNK.values()) + TRUNK_WIDTH / 2 + 0.6
    half = max(widest / 2 + STUB_OFFSET + 1.0, reach)

    buses, rails, wells = [], [], []
    y = 0.0

    def tap_row(name, y):
        # a row on its own tap, with its channel above it
        islands, width = rows[name]
        net = supply(name)
        y_rail = draw_tap(-half, half, y, ROWS[name][4])
        rails.append((y_rail, net))
        y += TAP_HEIGHT + tap_gap(islands)
        stubs = []
        y = draw_row(islands, width, y, 0.0, stubs, (net,))
        stubs = to_rail(stubs, net, y_rail)
        return draw_channel(stubs, y, channel_order(stubs, ROWS[name][2]), buses) + ROW_GAP

    # Tail rows in their own well, each between two taps, because a 24 um
    # finger reaches past the 15 um latch-up distance from a tap on one side.
    y = tap_row("tail_1", y)
    y = tap_row("tail_2", y)
    rails.append((draw_tap(-half, half, y, True), "vdd"))
    y += TAP_HEIGHT + WELL + 0.5
    wells.append((-WELL - 0.5, y))
    y += WELL_GAP

    # RDEG stays out of the wells, so that its body is vss as in the
    # schematic. Its channel is shared with the sources and gates of pair_1.
    rails.append((draw_tap(-half, half, y, False), "vss"))
    y += TAP_HEIGHT + TAP_GAP
    res_stubs = []
    y = draw_rdeg(y + RES_MARGIN, res_stubs) + RES_MARGIN - 0.4
    channel_r = y
    order_r = channel_order(res_stubs, ROWS["rdeg"][2]) + channel_order(sent_1, ROWS["pair_1"][2])
    y += len(order_r) * BUS_PITCH + ROW_GAP

    # pair_1 through its tap, the pair's well starting under it
    well_low = y - WELL - 0.5
    y_rail = draw_tap(-half, half, y, True, gaps=[x for x, *_ in sent_1])
    rails.append((y_rail, "vdd"))
    y += TAP_HEIGHT + tap_gap(rows["pair_1"][0])
    stubs = []
    y = draw_row(*rows["pair_1"], y, 0.0, stubs, pair_down)
    stubs = to_rail(stubs, "vdd", y_rail)
    draw_channel(res_stubs + [upper(s) for s in stubs if s[3] not in LATCH], channel_r, order_r, buses)
    rising = [s for s in stubs if s[3] in LATCH]
    channel_a = y
    y += len(order_a) * BUS_PITCH + ROW_GAP

    # pair_2 through its tap
    y_rail = draw_tap(-half, half, y, True, gaps=[x + shift_2 for x, *_ in sent_2])
    rails.append((y_rail, "vdd"))
    y += TAP_HEIGHT + tap_gap(rows["pair_2"][0])
    stubs = []
    y = draw_row(*rows["pair_2"], y, shift_2, stubs, pair_down)
    stubs = to_rail(stubs, "vdd", y_rail)
    draw_channel(rising + [upper(s) for s in stubs if s[3] not in LATCH], channel_a, order_a, buses)
    rising = [s for s in stubs if s[3] in LATCH]
    wells.append((well_low, y))

    # latch in its own frame, tap at the bottom, mirrored over the channel
    channel_b = y
    channel_top = y + len(order_b) * BUS_PITCH
    islands, width = rows["latch"]
    local_top = TAP_HEIGHT + tap_gap(islands) + row_height(islands)
    axis = (channel_top + local_top) / 2
    frame["axis"] = axis
    local_rail = draw_tap(-half, half, 0.0, False)
    stubs = []
    draw_row(islands, width, TAP_HEIGHT + tap_gap(islands), shift_latch, stubs, ("vss",))
    stubs = to_rail(stubs, "vss", local_rail)
    frame["axis"] = None
    y_rail = 2 * axis - local_rail
    rails.append((y_rail, "vss"))
    stubs = [(x, 2 * axis - hi, 2 * axis - lo, n) for x, lo, hi, n in stubs]
    draw_channel(rising + stubs, channel_b, order_b, buses)
    y = 2 * axis

    # NMOS output row on the latch's tap
    islands, width = rows["n_out"]
    y += tap_gap(islands)
    stubs = []
    y = draw_row(islands, width, y, 0.0, stubs, ("vss",))
    stubs = to_rail(stubs, "vss", y_rail)
    y = draw_channel(stubs, y, channel_order(stubs, ROWS["n_out"][2]), buses)
    y += ROW_GAP + WELL_GAP

    # PMOS output row in its own well
    well_low = y - WELL - 0.5
    y = tap_row("p_out", y)
    wells.append((well_low, y))

    draw_trunks(buses, rails, y)
    for low, high in wells:
        box("nwell", -half - WELL - 0.5, low, half + WELL + 0.5, high)


draw()
OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
print(f"wrote {OUT}")
