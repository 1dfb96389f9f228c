import sys

import klayout.db as db

# CAPACITOR ARRAY
# Active rows from the top, one unit of C1, C2 or C3 in each place. The pattern is point-symmetric,
# so the three capacitors share one centroid, and each takes one unit from every row.
PATTERN = [
    [1, 2, 3],
    [2, 3, 1],
    [1, 3, 2],
    [3, 2, 1],
]
CAP_SIDE = 11.03  # cap_mim_m3_1 w = l, 250 fF
# C1 is trimmed by 1.9 fF a unit. During a transfer the bottom plate of the capacitor that holds
# the residue sits on VO beside X and the top plate that transfers, which adds to C1 and not to C2
# or C3. 10.99 um is the grid step that leaves C1 just under C2 and C3, on the side that offsets the
# bottom-plate memory (figures in the design notes).
C1_SIDE = 10.99
SIDE = {1: C1_SIDE, 2: CAP_SIDE, 3: CAP_SIDE}
TOP_NET = {1: "X", 2: "T2", 3: "T3"}
BOTTOM_NET = {1: "B1", 2: "B2", 3: "B3"}

# SWITCHES
# instance, capacitor side (A), source side (B), phase, wn, wp, switch PMOS; left to right in the switch row
SWITCHES = [
    ("xb1in", "B1", "VIN", "B1IN", 1, 2, "plvt"),
    ("xb1vo", "B1", "VO", "B1VO", 2, 10, "plvt"),
    ("xb2in", "B2", "VIN", "B2IN", 1, 2, "plvt"),
    ("xb2vo", "B2", "VO", "B2VO", 1, 2, "plvt"),
    ("xb2p", "B2", "VREFP", "B2P", 1, 2, "p"),
    ("xb2m", "B2", "VCM", "B2M", 1, 5, "plvt"),
    ("xb2n", "B2", "VREFN", "B2N", 1, 2, "plvt"),
    ("xb3vo", "B3", "VO", "B3VO", 1, 2, "plvt"),
    ("xb3p", "B3", "VREFP", "B3P", 1, 2, "p"),
    ("xb3m", "B3", "VCM", "B3M", 1, 5, "plvt"),
    ("xb3n", "B3", "VREFN", "B3N", 1, 2, "plvt"),
    ("xt2cm", "T2", "VCM", "T2CM", 1, 5, "plvt"),
    ("xt3cm", "T3", "VCM", "T3CM", 1, 5, "plvt"),
    ("xt2x", "T2", "X", "T2X", 1, 5, "plvt"),
    ("xt3x", "T3", "X", "T3X", 1, 5, "plvt"),
    ("xrst", "VO", "X", "RST", 1, 5, "plvt"),
]
# tgate devices: kind, w, l
DRIVER = {
    "xdrv_n1": ("n", 0.42, 0.15),
    "xdrv_p1": ("p", 0.84, 0.15),
    "xdrv_n2": ("n", 0.42, 0.15),
    "xdrv_p2": ("p", 0.84, 0.35),
}
SWITCH_L = {"xsw_n": 0.15, "xsw_p": 0.35}
P_FINGERS = {2: 1, 5: 2, 10: 4}  # xsw_p fingers for each wp

# OP-AMP
# device: kind, w, l, fingers
OPAMP = {
    "XM1": ("nlvt", 8, 4, 2),
    "XM2": ("nlvt", 8, 4, 2),
    "XM3": ("plvt", 6.75, 3, 2),
    "XM4": ("plvt", 6.75, 3, 2),
    "XM5": ("n", 12, 2, 6),
    "XM6": ("plvt", 30, 2, 3),
    # The sink's finger width also sets the met1 gap from the last source contact up to the VBN
    # via pad. 29.85 um leaves 0.135 um there and fails met1.2, and 29.88 um leaves 0.15 um.
    "XM7A": ("n", 119.52, 2, 4),  # 29.88 um fingers, trimmed for the tt sink current
    "XM7B": ("n", 119.52, 2, 4),
    "XM7C": ("n", 119.52, 2, 4),
}
RS_LENGTH = 26  # XRS1, XRS2
RZ_LENGTH = 55  # XRZ
CC_SIDE = 17.0  # XCC

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut: metal below, metal above, size, space, enclosure below, enclosure above
CUTS = {
    "mcon": ("li", "met1", 0.17, 0.19, 0.0, 0.06),
    "via1": ("met1", "met2", 0.15, 0.17, 0.085, 0.085),
    "via2": ("met2", "met3", 0.2, 0.2, 0.085, 0.065),
    "via3": ("met3", "met4", 0.2, 0.2, 0.09, 0.065),
    "via4": ("met4", "met5", 0.8, 0.8, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]

layout = db.Layout()
layout.dbu = 0.001
LAYER = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
LABEL = {name: layout.layer(*pair) for name, pair in LABELS.items()}


# SHAPES
def grid(value):
    return int(round(value * 200.0)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    cell.shapes(LAYER[layer]).insert(box)
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def label(cell, layer, text, x, y):
    cell.shapes(LABEL[layer]).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def centre(shape):
    return (shape[0] + shape[2]) / 2


def cut_array(cell, cut, x1, y1, x2, y2, size, space):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2) / 1000.0
    y0 = grid((y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2) / 1000.0
    for i in range(nx):
        for j in range(ny):
            rect(cell, cut, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx, ny


def via(cell, cut, x1, y1, x2, y2, pad=False):
    below, above, size, space, enc_below, enc_above = CUTS[cut]
    nx, ny = cut_array(cell, cut, x1, y1, x2, y2, size, space)
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    half_x = ((nx - 1) * (size + space) + size) / 2
    half_y = ((ny - 1) * (size + space) + size) / 2
    for metal, enc in ((below, enc_below), (above, enc_above)):
        # a lone met3 or met4 pad needs 0.24 um2
        grow = 0.25 if pad and metal in ("met3", "met4") else 0.0
        hx, hy = max(half_x + enc, grow), max(half_y + enc, grow)
        rect(cell, metal, cx - hx, cy - hy, cx + hx, cy + hy)


def stack(cell, bottom, top, x, y, pad=False):
    for level in range(STACK.index(bottom), STACK.index(top)):
        cut = ["mcon", "via1", "via2", "via3", "via4"][level]
        half = CUTS[cut][2] / 2
        via(cell, cut, x - half, y - half, x + half, y + half, pad)


def bus(cell, stripes, y, reach=None):
    # met1 bus joining stripes, each stripe extended to it
    for stripe in stripes:
        rect(cell, "met1", stripe[0], min(y, stripe[1]), stripe[2], max(y, stripe[3]))
    x1 = min(s[0] for s in stripes)
    x2 = max(s[2] for s in stripes)
    if reach is not None:
        x1, x2 = min(x1, reach), max(x2, reach)
    return rect(cell, "met1", x1, y - 0.25, x2, y + 0.25)


# DEVICES
SD = 0.29  # source/drain stripe: one licon and its spacing to both gates


def length(nf, l):
    return nf * l + (nf + 1) * SD


def mos(cell, x, y, kind, w, l, nf=1, gate="top"):
    # Gates run along y over diffusion from y to y + w, with one poly bar above or below.
    # Returns the source/drain stripes (met1, left to right) and the gate strap (li).
    size = length(nf, l)
    rect(cell, "diff", x, y, x + size, y + w)
    pitch = 0.36
    n_cuts = max(1, int((w - 0.29) / pitch + 1e-6) + 1)
    c0 = grid(y + w / 2 - ((n_cuts - 1) * pitch + 0.17) / 2) / 1000.0
    top = c0 + (n_cuts - 1) * pitch + 0.17
    stripes = []
    for i in range(nf + 1):
        xs = x + i * (l + SD) + (SD - 0.17) / 2
        for j in range(n_cuts):
            rect(cell, "licon", xs, c0 + j * pitch, xs + 0.17, c0 + j * pitch + 0.17)
            rect(cell, "mcon", xs, c0 + j * pitch, xs + 0.17, c0 + j * pitch + 0.17)
        rect(cell, "li", xs, c0 - 0.08, xs + 0.17, top + 0.08)
        stripes.append(rect(cell, "met1", xs - 0.03, c0 - 0.06, xs + 0.2, top + 0.06))
    gates = [x + SD + i * (l + SD) for i in range(nf)]
    for xg in gates:
        if gate == "top":
            rect(cell, "poly", xg, y - 0.13, xg + l, y + w + 0.2)
        else:
            rect(cell, "poly", xg, y - 0.2, xg + l, y + w + 0.13)

    # The bar's contacts stay 0.235 um from p diffusion, which the p implant must clear.
    clear = 0.11 if kind.startswith("n") else 0.155
    bar = (y + w + clear, y + w + clear + 0.33) if gate == "top" else (y - clear - 0.33, y - clear)
    gx1, gx2 = gates[0] - 0.07, gates[-1] + l + 0.07
    n_gate_cuts = int((gx2 - gx1 - 0.27) / 0.34 + 1e-6) + 1
    half = ((n_gate_cuts - 1) * 0.34 + 0.17) / 2
    cx = (gx1 + gx2) / 2
    gx1, gx2 = min(gx1, cx - half - 0.05), max(gx2, cx + half + 0.05)
    rect(cell, "poly", gx1, bar[0], gx2, bar[1])
    cut_array(cell, "licon", cx - half, bar[0] + 0.08, cx + half, bar[1] - 0.08, 0.17, 0.17)
    rect(cell, "npc", gx1 - 0.1, bar[0] - 0.02, gx2 + 0.1, bar[1] + 0.02)
    strap = rect(cell, "li", min(gx1, cx - half - 0.08), bar[0] + 0.08, max(gx2, cx + half + 0.08), bar[1] - 0.08)

    implant = "nsdm" if kind.startswith("n") else "psdm"
    rect(cell, implant, x - 0.125, y - 0.125, x + size + 0.125, y + w + 0.125)
    if kind.startswith("p"):
        rect(cell, "nwell", x - 0.18, y - 0.18, x + size + 0.18, y + w + 0.18)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", x - 0.18, y - 0.18, x + size + 0.18, y + w + 0.18)
    return stripes, strap


def tap(cell, x1, y1, x2, y2, kind, metal=True):
    # substrate (p) or well (n) tie
    rect(cell, "tap", x1, y1, x2, y2)
    if kind == "p":
        rect(cell, "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    else:
        rect(cell, "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        rect(cell, "nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
    ix, iy = (0.12, 0.06) if x2 - x1 > y2 - y1 else (0.06, 0.12)
    cut_array(cell, "licon", x1 + ix, y1 + iy, x2 - ix, y2 - iy, 0.17, 0.19)
    rect(cell, "li", x1, y1, x2, y2)
    if metal:
        cut_array(cell, "mcon", x1 + ix, y1 + iy, x2 - ix, y2 - iy, 0.17, 0.19)
        rect(cell, "met1", x1, y1, x2, y2)


def hipo(cell, x, y, l):
    # res_high_po_0p35 along y; returns the bottom and top head pads (met1)
    w = 0.35
    head = 2.08
    end = y + l + 2 * head
    rect(cell, "poly", x, y, x + w, end)
    rect(cell, "polyres", x, y + head, x + w, y + head + l)
    rect(cell, "psdm", x - 0.11, y - 0.11, x + w + 0.11, end + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, x + w + 0.095, end + 0.095)
    rect(cell, "rpm", x - 0.46, y - 0.2, x + w + 0.46, end + 0.2)
    pads = []
    for y0, sign in ((y, 1), (end, -1)):
        y1 = y0 + (head + 0.08) * sign
        rect(cell, "licon", x + 0.08, y0 + 0.08 * sign, x + 0.27, y0 + 2.08 * sign)
        rect(cell, "li", x, y0, x + w, y1)
        cut_array(cell, "mcon", x + 0.09, min(y0, y1) + 0.09, x + 0.26, max(y0, y1) - 0.09, 0.17, 0.19)
        pads.append(rect(cell, "met1", x + 0.05, y0 + 0.03 * sign, x + 0.3, y0 + 2.135 * sign))
    return pads


def mim(cell, x, y, side=CAP_SIDE, band=None):
    # cap_mim_m3_1: capm over a met3 bottom plate, via3 up to a met4 top plate, which may be
    # kept to a band across the unit
    y1, y2 = band if band else (y + 0.235, y + side - 0.235)
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    cut_array(cell, "via3", x + 0.3, y1 + 0.065, x + side - 0.3, y2 - 0.065, 0.2, 0.2)
    return rect(cell, "met4", x + 0.235, y1, x + side - 0.235, y2)


# SWITCH CELL
# Row cell: VSSA rail, NMOS row, gate channel, PMOS row in the well, VDDA rail. A and B leave
# upwards on met2 and PHASE downwards. Implants and well run across the whole width, so
# neighbouring cells abut without a gap.
N_BASE = 1.0
P_BASE = 5.0
OFF_Y = 3.985
PHASE_Y = 2.6
JOG_Y = 4.35
RAIL = 0.48
TGATE_HEIGHT = 8.7


def tgate(name, wn, wp, switch_p):
    cell = layout.create_cell(name)
    nf_p = P_FINGERS[wp]
    _, wn1, ln1 = DRIVER["xdrv_n1"]
    _, wp1, lp1 = DRIVER["xdrv_p1"]
    _, wn2, ln2 = DRIVER["xdrv_n2"]
    _, wp2, lp2 = DRIVER["xdrv_p2"]
    x0 = 0.9
    x1 = x0 + length(1, lp1) + 0.6
    x2 = x1 + length(1, lp2) + 0.7
    width = x2 + length(nf_p, SWITCH_L["xsw_p"]) + 0.6
    top = TGATE_HEIGHT

    # rails
    rect(cell, "met1", 0, 0, width, RAIL)
    rect(cell, "psdm", 0, -0.03, width, 0.505)
    tap(cell, 0.2, 0.1, width - 0.2, 0.38, "p")
    rect(cell, "met1", 0, top - RAIL, width, top)
    rect(cell, "nsdm", 0, top - 0.505, width, top + 0.03)
    tap(cell, 0.2, top - 0.38, width - 0.2, top - 0.1, "n")
    rect(cell, "nwell", 0, 4.2, width, top + 0.1)

    # devices, the second inverter's drains aligned
    n1, n1_gate = mos(cell, x0, N_BASE, "n", wn1, ln1)
    p1, p1_gate = mos(cell, x0, P_BASE, "p", wp1, lp1, gate="bottom")
    n2, n2_gate = mos(cell, x1 + lp2 - ln2, N_BASE, "n", wn2, ln2)
    p2, p2_gate = mos(cell, x1, P_BASE, "p", wp2, lp2, gate="bottom")
    ns, ns_gate = mos(cell, x2 + SWITCH_L["xsw_p"] - SWITCH_L["xsw_n"], N_BASE, "nlvt", wn, SWITCH_L["xsw_n"])
    ps, ps_gate = mos(cell, x2, P_BASE, switch_p, wp / nf_p, SWITCH_L["xsw_p"], nf_p, gate="bottom")
    rect(cell, "nsdm", 0, N_BASE - 0.125, width, N_BASE + wn + 0.125)
    rect(cell, "psdm", 0, P_BASE - 0.125, width, P_BASE + 2.5 + 0.125)

    # sources to the rails
    for stripe in (n1[0], n2[0]):
        rect(cell, "met1", stripe[0], RAIL - 0.1, stripe[2], stripe[3])
    for stripe in (p1[0], p2[0]):
        rect(cell, "met1", stripe[0], stripe[1], stripe[2], top - RAIL + 0.1)

    # first inverter: PHASE in, off out
    rect(cell, "met1", n1[1][0], n1[1][1], n1[1][2], p1[1][3])
    rect(cell, "li", x0 + 0.15, n1_gate[1], x0 + 0.32, p1_gate[3])
    rect(cell, "li", 0.35, PHASE_Y - 0.085, x0 + 0.32, PHASE_Y + 0.085)
    stack(cell, "li", "met2", 0.5, PHASE_Y)
    rect(cell, "met2", 0.4, 0, 0.6, PHASE_Y)

    # second inverter: off in, on out
    rect(cell, "met1", n2[1][0], n2[1][1], n2[1][2], p2[1][3])
    rect(cell, "li", x1 + 0.33, n2_gate[1], x1 + 0.5, p2_gate[3])
    off_x = centre(n1[1])
    on_x = centre(n2[1])
    on_y = (ns_gate[1] + ns_gate[3]) / 2
    stack(cell, "li", "met1", off_x, OFF_Y)
    stack(cell, "li", "met1", on_x, on_y)

    # switch gates: off to the PMOS, on to the NMOS
    rect(cell, "li", off_x - 0.085, OFF_Y - 0.085, ps_gate[0] + 0.17, OFF_Y + 0.085)
    rect(cell, "li", ps_gate[0], OFF_Y - 0.085, ps_gate[0] + 0.17, ps_gate[3])
    rect(cell, "li", on_x - 0.085, on_y - 0.085, ns_gate[0] + 0.1, on_y + 0.085)

    # switch channels: NMOS B straight up to PMOS stripe 1, NMOS A jogs to PMOS stripe 0
    rect(cell, "met1", ns[1][0], ns[1][1], ns[1][2], ps[1][3])
    rect(cell, "met1", ns[0][0], ns[0][1], ns[0][2], JOG_Y + 0.115)
    rect(cell, "met1", ps[0][0], JOG_Y - 0.115, ns[0][2], JOG_Y + 0.115)
    rect(cell, "met1", ps[0][0], JOG_Y - 0.115, ps[0][2], ps[0][3])

    # A joins the even PMOS stripes on met1 above, B the odd ones on met2 across the middle
    a_y = P_BASE + 2.85
    b_y = P_BASE + wp / nf_p / 2
    even, odd = ps[0::2], ps[1::2]
    for stripe in even:
        rect(cell, "met1", stripe[0], stripe[1], stripe[2], a_y + 0.15)
    rect(cell, "met1", even[0][0], a_y - 0.15, even[-1][2], a_y + 0.15)
    for stripe in odd:
        stack(cell, "met1", "met2", centre(stripe), b_y)
    xa, xb = centre(even[0]), centre(odd[0])
    rect(cell, "met2", xb - 0.1, b_y, odd[-1][2] - 0.015, b_y + 0.2)
    stack(cell, "met1", "met2", xa, a_y)
    rect(cell, "met2", xa - 0.1, a_y, xa + 0.1, top)
    rect(cell, "met2", xb - 0.1, b_y, xb + 0.1, top)

    rect(cell, "boundary", 0, 0, width, top)
    return cell, width, {"A": xa, "B": xb, "PHASE": 0.5}


# ARRAY
# Magic wants 1.34 um between a capm and any met3 that is not its own bottom plate, and the
# KLayout deck refuses met1 or met2 under a capm. The bottom-plate lines therefore run on met2
# in the gaps under each row, reached by met3 tabs, and the top plates go up to met5 bars.
GAP_X = 2.0
GAP_Y = 4.0
ROWS = len(PATTERN) + 2
COLUMNS = len(PATTERN[0]) + 2
PITCH_X = CAP_SIDE + GAP_X
PITCH_Y = CAP_SIDE + GAP_Y
LINE_OFFSET = {"B1": 0.8, "B2": 1.5, "B3": 2.2}  # below a row's capm
BAR_OFFSET = {"T2": 2.0, "X": 5.5, "T3": 9.0}  # above a row's capm
DUMMY_BAND = (6.4, 8.1)  # between the X and T3 bars
SHIELD_HALF = 1.2  # met4 shield under a bar that crosses another capacitor's unit
SPINE_X = {"B1": -4.0, "B2": -3.0, "B3": -2.0}
TOP_SPINE_GAP = 3.2
ARRAY_RIGHT = COLUMNS * PITCH_X - GAP_X


def unit_origin(row, column):
    return column * PITCH_X, (ROWS - 1 - row) * PITCH_Y


def is_dummy(row, column):
    return row in (0, ROWS - 1) or column in (0, COLUMNS - 1)


def capacitor_array(cell, pattern):
    # Returns the x of each top-plate spine, right of the array with X outermost.
    spine_x = {net: ARRAY_RIGHT + 2.0 + i * TOP_SPINE_GAP for i, net in enumerate(["T3", "T2", "X"])}

    # units, and the dummy ring with both plates bridged to the next dummy
    # The bars cross the active units and the right-hand dummies. Those keep their met4 to a band
    # clear of the other bars (own bar or between bars), which takes most of the coupling off X.
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = unit_origin(row, column)
            if not is_dummy(row, column):
                capacitor = pattern[row - 1][column - 1]
                bar_y = y + BAR_OFFSET[TOP_NET[capacitor]]
                mim(cell, x, y, side=SIDE[capacitor], band=(bar_y - 1.0, bar_y + 1.0))
                continue
            if column == COLUMNS - 1 and 0 < row < ROWS - 1:
                band = (y + DUMMY_BAND[0], y + DUMMY_BAND[1])
                mim(cell, x, y, band=band)
                rect(cell, "met3", x + CAP_SIDE, band[0] - 0.2, x + CAP_SIDE + 0.9, band[1] + 0.2)
                rect(cell, "met4", x + CAP_SIDE - 0.3, band[0], x + CAP_SIDE + 0.9, band[1])
                cut_array(cell, "via3", x + CAP_SIDE + 0.35, band[0] + 0.2, x + CAP_SIDE + 0.75, band[1] - 0.2, 0.2, 0.2)
            else:
                mim(cell, x, y)
            if column + 1 < COLUMNS and is_dummy(row, column + 1):
                rect(cell, "met3", x + CAP_SIDE - 0.2, y + 3.0, x + PITCH_X + 0.2, y + CAP_SIDE - 3.0)
                rect(cell, "met4", x + CAP_SIDE - 0.3, y + 3.0, x + PITCH_X + 0.3, y + CAP_SIDE - 3.0)
                cut_array(cell, "via3", x + CAP_SIDE + 0.5, y + 3.2, x + PITCH_X - 0.5, y + CAP_SIDE - 3.2, 0.2, 0.2)
            if row > 0 and is_dummy(row - 1, column):
                rect(cell, "met3", x + 3.0, y + CAP_SIDE - 0.2, x + CAP_SIDE - 3.0, y + PITCH_Y + 0.2)
                rect(cell, "met4", x + 3.0, y + CAP_SIDE - 0.3, x + CAP_SIDE - 3.0, y + PITCH_Y + 0.3)
                cut_array(cell, "via3", x + 3.2, y + CAP_SIDE + 0.5, x + CAP_SIDE - 3.2, y + PITCH_Y - 0.5, 0.2, 0.2)

    for index, units in enumerate(pattern):
        row = index + 1
        for position, capacitor in enumerate(units):
            x, y = unit_origin(row, position + 1)
            cx = x + CAP_SIDE / 2

            # bottom plate: met3 tab down to its own line under the row
            line_y = y - LINE_OFFSET[BOTTOM_NET[capacitor]]
            rect(cell, "met3", cx - 0.5, line_y - 0.3, cx + 0.5, y)
            cut_array(cell, "via2", cx - 0.4, line_y - 0.15, cx + 0.4, line_y + 0.15, 0.2, 0.2)

            # top plate: via4 up to its own bar over the row
            bar_y = y + BAR_OFFSET[TOP_NET[capacitor]]
            cut_array(cell, "via4", cx - 0.4, bar_y - 0.4, cx + 0.4, bar_y + 0.4, 0.8, 0.8)

        # lines left to the bottom-plate spines, bars right to the top-plate spines
        x_row, y_row = unit_origin(row, 1)
        for net, offset in LINE_OFFSET.items():
            line_y = y_row - offset
            rect(cell, "met2", SPINE_X[net] - 0.3, line_y - 0.2, ARRAY_RIGHT - PITCH_X + 0.5, line_y + 0.2)
            cut_array(cell, "via2", SPINE_X[net] - 0.15, line_y - 0.1, SPINE_X[net] + 0.15, line_y + 0.1, 0.2, 0.2)
        x_dummy = unit_origin(row, COLUMNS - 1)[0]
        for net, offset in BAR_OFFSET.items():
            first = [i for i, capacitor in enumerate(units) if TOP_NET[capacitor] == net]
            if not first:
                continue
            bar_y = y_row + offset
            x_first = x_row + first[0] * PITCH_X + CAP_SIDE / 2
            rect(cell, "met5", x_first - 0.8, bar_y - 0.8, spine_x[net] + 0.8, bar_y + 0.8)
            cut_array(cell, "via4", spine_x[net] - 0.4, bar_y - 0.4, spine_x[net] + 0.4, bar_y + 0.4, 0.8, 0.8)
            # Under the bar, from its own unit to the dummy, a grounded met4 shield keeps the bar
            # off the other capacitors' plates.
            x_own = unit_origin(row, first[0] + 1)[0]
            rect(cell, "met4", x_own + CAP_SIDE + 0.065, bar_y - SHIELD_HALF, x_dummy + CAP_SIDE - 0.235,
                 bar_y + SHIELD_HALF)
        # over the dummy the shields join one grounded met4 plate with its band (a narrow joint
        # left notches that Magic's wide-metal rule refuses)
        low = min(BAR_OFFSET.values()) - SHIELD_HALF
        high = max(BAR_OFFSET.values()) + SHIELD_HALF
        rect(cell, "met4", x_dummy + 0.235, y_row + low, x_dummy + CAP_SIDE - 0.235, y_row + high)
    return spine_x


# STAGE
# Channel between the array and the switch row: one met3 track a net, met2 drops from the
# switches. The B spines come down on met3 in a staircase onto the top three tracks, and the top
# spines come down on met4 onto the bottom three, so nothing crosses on one layer.
TRACKS = ["B3", "B2", "B1", "VIN", "VREFP", "VCM", "VREFN", "VO", "T3", "T2", "X"]
PORT_TRACKS = ["VIN", "VREFP", "VCM", "VREFN", "VO"]
TRACK_TOP = -2.0
TRACK_PITCH = 0.7
LEFT = -7.0
SWITCH_X = -4.5


def track_y(net):
    return TRACK_TOP - TRACK_PITCH * TRACKS.index(net)


def stage(cell, pattern, reach):
    # A track also runs out to each x in reach.
    spine_x = capacitor_array(cell, pattern)
    row_top = track_y(TRACKS[-1]) - 1.2
    row_y = row_top - TGATE_HEIGHT
    spans = {net: [x, x] for net, x in SPINE_X.items()}
    spans.update({net: [x, x] for net, x in spine_x.items()})
    spans.update({net: [LEFT, LEFT + 1.0] for net in PORT_TRACKS})
    for net, x in reach.items():
        spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]

    # switch row
    variants = {}
    x = SWITCH_X
    for name, a_net, b_net, phase, wn, wp, switch_p in SWITCHES:
        if (wn, wp, switch_p) not in variants:
            variants[(wn, wp, switch_p)] = tgate(f"tgate_{wn}_{wp}_{switch_p}", wn, wp, switch_p)
        switch, width, pins = variants[(wn, wp, switch_p)]
        cell.insert(db.CellInstArray(switch.cell_index(), db.Trans(grid(x), grid(row_y))))
        for pin, net in (("A", a_net), ("B", b_net)):
            px = x + pins[pin]
            rect(cell, "met2", px - 0.1, row_top - 0.1, px + 0.1, track_y(net))
            stack(cell, "met2", "met3", px, track_y(net))
            spans[net] = [min(spans[net][0], px), max(spans[net][1], px)]
        px = x + pins["PHASE"]
        rect(cell, "met2", px - 0.1, row_y - 1.5, px + 0.1, row_y + 0.3)
        label(cell, "met2", phase, px, row_y - 1.3)
        x += width

    # tracks and spines
    for net in TRACKS:
        y = track_y(net)
        rect(cell, "met3", spans[net][0] - (0.25 if net in SPINE_X else 0.45), y - 0.2, spans[net][1] + 0.45, y + 0.2)
    for net, sx in SPINE_X.items():
        rect(cell, "met3", sx - 0.25, track_y(net) - 0.2, sx + 0.25, unit_origin(1, 1)[1] - LINE_OFFSET[net] + 0.2)
    for net, sx in spine_x.items():
        rect(cell, "met4", sx - 0.6, track_y(net) - 0.3, sx + 0.6, unit_origin(1, 1)[1] + BAR_OFFSET[net] + 0.6)
        cut_array(cell, "via3", sx - 0.3, track_y(net) - 0.1, sx + 0.3, track_y(net) + 0.1, 0.2, 0.2)
    for net in PORT_TRACKS:
        label(cell, "met3", net, LEFT + 0.3, track_y(net))
    label(cell, "met4", "X", spine_x["X"], track_y("X") + 2.0)

    # rails, and the dummy ring down to VSSA
    rect(cell, "met1", LEFT, row_y, SWITCH_X, row_y + RAIL)
    rect(cell, "met1", LEFT, row_top - RAIL, SWITCH_X, row_top)
    label(cell, "met1", "VSSA", LEFT + 0.3, row_y + RAIL / 2)
    label(cell, "met1", "VDDA", LEFT + 0.3, row_top - RAIL / 2)
    x0, y0 = unit_origin(ROWS - 1, 0)
    rect(cell, "met4", LEFT + 0.5, y0 + 3.0, x0 + 1.0, y0 + 5.0)
    rect(cell, "met4", LEFT + 0.5, row_y, LEFT + 1.7, y0 + 5.0)
    stack(cell, "met1", "met4", LEFT + 1.1, row_y + RAIL / 2, pad=True)
    return {"row_y": row_y, "row_top": row_top, "right": x, "spine_x": spine_x}


# OP-AMP
# The sink devices (XM7C, XM7B, XM7A) stand side by side along the bottom, each between a bus
# below and a bus above. The input row holds the tail and the pair, the degeneration and nulling
# resistors stand beside the sink, the load row sits in one well under the VDDA rail, and the
# Miller capacitor is above it.
SINK = [("XM7C", "VSSA", "M7B"), ("XM7B", "M7B", "M7A"), ("XM7A", "M7A", "OUT")]  # device, source, drain


def opamp(cell):
    # Returns the pin points: INN on met4, INP, VBN and OUT on met2, VDDA on met1.
    pins = {}
    x_s = 1.6
    x_m1 = x_s + length(OPAMP["XM5"][3], OPAMP["XM5"][2]) + 1.0
    x_m2 = x_m1 + length(OPAMP["XM1"][3], OPAMP["XM1"][2]) + 3.3

    # SINK
    # Magic wants every n diffusion within 15 um of a substrate tie, so a tie strip on li stands
    # in each gap. Sources take the outer stripes and drains the inner ones, and a met2 joint in
    # the gap carries each drain bus down to the next device's source bus.
    kind, w, l, nf = OPAMP[SINK[0][0]]
    size = length(nf, l)
    pitch = size + 1.4
    top_bus = 1.6 + w / nf + 1.0
    joints = [x_s + i * pitch + size + 0.7 for i in range(len(SINK))]
    out_x = max(joints[-1] + 0.9, x_m2 + length(OPAMP["XM2"][3], OPAMP["XM2"][2]) + 1.6)
    vbn_x = []
    for i, (name, source, drain) in enumerate(SINK):
        kind, w, l, nf = OPAMP[name]
        stripes, strap = mos(cell, x_s + i * pitch, 1.6, kind, w / nf, l, nf)
        low = bus(cell, stripes[0::2], 1.0, reach=joints[i - 1] if i else None)
        bus(cell, stripes[1::2], top_bus, reach=joints[i] if drain != "OUT" else out_x + 0.3)
        if source == "VSSA":
            rect(cell, "met1", low[0], RAIL - 0.1, low[2], 1.0)
        # gate contact over the third stripe, a source that leaves downwards and so clears the strap
        vbn_x.append(centre(stripes[2]))
        stack(cell, "li", "met2", vbn_x[-1], (strap[1] + strap[3]) / 2)
        rect(cell, "met2", vbn_x[-1] - 0.15, strap[1], vbn_x[-1] + 0.15, top_bus + 1.0)
    rect(cell, "met2", vbn_x[0] - 0.15, top_bus + 0.7, vbn_x[-1] + 0.15, top_bus + 1.0)
    for x in joints[:-1]:
        stack(cell, "met1", "met2", x, 1.0)
        stack(cell, "met1", "met2", x, top_bus)
        rect(cell, "met2", x - 0.2, 1.0, x + 0.2, top_bus)
    stack(cell, "met1", "met2", out_x, top_bus)
    for x in [0.4] + [x - 0.25 for x in joints]:
        tap(cell, x, 0.38, x + 0.5, top_bus + 0.9, "p", metal=False)

    # INPUT ROW
    y_in = top_bus + 2.4
    bus_low = top_bus + 1.75
    kind, w, l, nf = OPAMP["XM5"]
    tail, tail_strap = mos(cell, x_s, y_in, kind, w / nf, l, nf)
    bus(cell, tail[0::2], bus_low, reach=0.65)
    tail_bus = bus(cell, tail[1::2], y_in + w / nf + 1.0)
    stack(cell, "li", "met2", centre(tail[2]), (tail_strap[1] + tail_strap[3]) / 2)
    rect(cell, "met2", vbn_x[0] - 0.15, top_bus + 0.7, vbn_x[0] + 0.15, tail_strap[3])
    rect(cell, "met2", 0.5, 0.25, 0.8, bus_low)
    stack(cell, "met1", "met2", 0.65, 0.25)
    stack(cell, "met1", "met2", 0.65, bus_low)
    pins["VBN"] = (vbn_x[0], top_bus + 1.3)

    kind, w, l, nf = OPAMP["XM1"]
    m1, m1_strap = mos(cell, x_m1, y_in, kind, w / nf, l, nf)
    m2, m2_strap = mos(cell, x_m2, y_in, kind, w / nf, l, nf)
    bus(cell, m1[0::2], bus_low)
    bus(cell, m2[0::2], bus_low)
    gate_y = (m1_strap[1] + m1_strap[3]) / 2
    stack(cell, "li", "met4", centre(m1[0]), gate_y, pad=True)
    stack(cell, "li", "met2", centre(m2[0]), gate_y)
    rect(cell, "met2", centre(m2[0]) - 0.15, -0.5, centre(m2[0]) + 0.15, gate_y)
    pins["INN"] = (centre(m1[0]), gate_y)
    pins["INP"] = (centre(m2[0]), -0.5)

    # resistors
    x_rs1 = out_x + 1.5
    x_rs2 = x_rs1 + 2.5
    x_rz = x_rs2 + 2.5
    y_rs = top_bus + 1.16 - RS_LENGTH - 4.16
    rs1 = hipo(cell, x_rs1, y_rs, RS_LENGTH)
    rs2 = hipo(cell, x_rs2, y_rs, RS_LENGTH)
    rz = hipo(cell, x_rz, 1.0, RZ_LENGTH)

    # tail to the resistor tops
    head_y = (rs1[1][1] + rs1[1][3]) / 2
    rect(cell, "met1", rs1[1][0], head_y - 0.2, rs2[1][2], head_y + 0.2)
    x_tail = centre(rs1[1])
    tail_y = (tail_bus[1] + tail_bus[3]) / 2
    stack(cell, "met1", "met2", x_tail, head_y)
    rect(cell, "met2", x_tail - 0.15, head_y, x_tail + 0.15, tail_y)
    stack(cell, "met2", "met3", x_tail, tail_y)
    rect(cell, "met3", centre(tail[3]), tail_y - 0.2, x_tail, tail_y + 0.2)
    stack(cell, "met1", "met3", centre(tail[3]), tail_y)

    # resistor bottoms to the sources, S2 one level higher than S1
    for pad, x_run, y_run, x_drop in ((rs1[0], x_rs1 + 1.3, bus_low, centre(m1[1]) - 2.0),
                                      (rs2[0], x_rs2 + 1.3, bus_low + 1.55, centre(m2[1]) - 2.0)):
        y_pad = (pad[1] + pad[3]) / 2
        rect(cell, "met1", pad[0], y_pad - 0.2, x_run + 0.2, y_pad + 0.2)
        stack(cell, "met1", "met2", x_run, y_pad)
        rect(cell, "met2", x_run - 0.15, y_pad, x_run + 0.15, y_run)
        stack(cell, "met2", "met3", x_run, y_run)
        rect(cell, "met3", x_drop, y_run - 0.2, x_run, y_run + 0.2)
        stack(cell, "met2", "met3", x_drop, y_run)
        rect(cell, "met2", x_drop - 0.15, bus_low, x_drop + 0.15, y_run)
        stack(cell, "met1", "met2", x_drop, bus_low)

    # output line down to the nulling resistor
    rect(cell, "met2", out_x - 0.2, 1.85, centre(rz[0]), 2.15)
    stack(cell, "met1", "met2", centre(rz[0]), 2.0)
    pins["OUT"] = (out_x, top_bus / 2)

    # LOAD ROW
    # The mirror's drain stripes line up with the pair's, so N1 and N2 run straight up.
    y_p = y_in + OPAMP["XM1"][1] / OPAMP["XM1"][3] + 1.9
    kind, w, l, nf = OPAMP["XM3"]
    shift = l - OPAMP["XM1"][2]
    m3, m3_strap = mos(cell, x_m1 - shift, y_p, kind, w / nf, l, nf, gate="bottom")
    m4, m4_strap = mos(cell, x_m2 - shift, y_p, kind, w / nf, l, nf, gate="bottom")
    mirror_right = x_m2 - shift + length(nf, l)
    rect(cell, "lvtn", x_m1 - shift - 0.18, y_p - 0.18, mirror_right + 0.18, y_p + w / nf + 0.18)
    for a, b in ((m1[1], m3[1]), (m2[1], m4[1])):
        rect(cell, "met1", a[0], a[1], a[2], b[3])
    strap_y = (m3_strap[1] + m3_strap[3]) / 2
    rect(cell, "li", m3_strap[2] - 0.1, m3_strap[1], m4_strap[0] + 0.1, m3_strap[3])
    stack(cell, "li", "met1", centre(m3[1]), strap_y)
    kind, w, l, nf = OPAMP["XM6"]
    m6, m6_strap = mos(cell, x_s, y_p, kind, w / nf, l, nf, gate="bottom")

    # output device drains down to a bus and across to the output line
    out_y = y_p - 1.0
    x_out = centre(m6[-1]) + 0.25
    bus(cell, m6[1::2], out_y, reach=x_out)
    stack(cell, "met1", "met2", x_out, out_y)
    rect(cell, "met2", x_out, out_y - 0.15, out_x + 0.2, out_y + 0.15)
    rect(cell, "met2", out_x - 0.2, 2.0, out_x + 0.2, out_y + 0.15)

    # N2 over the mirror to the output gate
    n2_y = y_p + OPAMP["XM3"][1] / OPAMP["XM3"][3] + 1.0
    x_n2 = centre(m4[1])
    x_gate = m3[0][0] - 0.9
    rect(cell, "met1", m4[1][0], m4[1][3], m4[1][2], n2_y)
    stack(cell, "met1", "met2", x_n2, n2_y)
    rect(cell, "met2", x_gate - 0.15, n2_y - 0.15, x_n2, n2_y + 0.15)
    stack(cell, "met1", "met2", x_gate, n2_y)
    rect(cell, "met1", x_gate - 0.15, strap_y, x_gate + 0.15, n2_y)
    rect(cell, "li", m6_strap[2] - 0.1, m6_strap[1], x_gate + 0.1, m6_strap[3])
    stack(cell, "li", "met1", x_gate, strap_y)

    # VDDA rail
    width = x_rz + 2.5
    rail_y = y_p + OPAMP["XM6"][1] / OPAMP["XM6"][3] + 0.7
    rect(cell, "met1", 0, rail_y, width, rail_y + RAIL)
    tap(cell, 1.2, rail_y + 0.1, mirror_right, rail_y + 0.38, "n")
    rect(cell, "nwell", 1.0, y_p - 1.0, mirror_right + 0.6, rail_y + RAIL + 0.2)
    for stripe in m6[0::2] + m3[0::2] + m4[0::2]:
        rect(cell, "met1", stripe[0], stripe[1], stripe[2], rail_y + 0.1)
    pins["VDDA"] = (width - 0.3, rail_y + RAIL / 2)

    # MILLER CAPACITOR: top plate on N2, bottom plate up from the nulling resistor
    cc_x = mirror_right - CC_SIDE + 0.5
    cc_y = rail_y + RAIL + 2.0
    top_plate = mim(cell, cc_x, cc_y, CC_SIDE)
    stack(cell, "met2", "met4", x_n2, n2_y, pad=True)
    rect(cell, "met4", x_n2 - 0.3, n2_y, x_n2 + 0.3, top_plate[1] + 1.0)
    x_nz, y_nz = centre(rz[1]), (rz[1][1] + rz[1][3]) / 2
    stack(cell, "met1", "met3", x_nz, y_nz)
    rect(cell, "met3", x_nz - 0.3, y_nz, x_nz + 0.3, cc_y + CC_SIDE / 2 + 0.5)
    rect(cell, "met3", cc_x + CC_SIDE, cc_y + CC_SIDE / 2 - 0.5, x_nz + 0.3, cc_y + CC_SIDE / 2 + 0.5)

    # VSSA rail
    rect(cell, "met1", 0, 0, width, RAIL)
    tap(cell, 0.1, 0.1, width - 0.1, 0.38, "p")
    return pins


# CORE
OPAMP_GAP = 3.0  # from the X spine


def core(pattern):
    cell = layout.create_cell("core")
    amp = layout.create_cell("opamp")
    pins = opamp(amp)
    amp_x = ARRAY_RIGHT + 2.0 + 2 * TOP_SPINE_GAP + OPAMP_GAP
    cell.insert(db.CellInstArray(amp.cell_index(), db.Trans(grid(amp_x), 0)))
    inp_x = amp_x + pins["INP"][0]
    info = stage(cell, pattern, {"VCM": inp_x})

    # inputs: X on met4 from its spine, VCM from its track
    x_spine = info["spine_x"]["X"]
    inn_x, inn_y = amp_x + pins["INN"][0], pins["INN"][1]
    rect(cell, "met4", x_spine - 0.6, inn_y - 0.3, inn_x + 0.25, inn_y + 0.3)
    rect(cell, "met2", inp_x - 0.15, track_y("VCM"), inp_x + 0.15, pins["INP"][1] + 0.1)
    stack(cell, "met2", "met3", inp_x, track_y("VCM"))

    # supplies down the right side to the switch row's rails
    amp_right = amp_x + pins["VDDA"][0] + 0.3
    x_vdda, x_vssa = amp_right - 0.75, amp_right + 0.25
    row_y, row_top = info["row_y"], info["row_top"]
    rect(cell, "met1", info["right"], row_y, x_vssa + 0.3, row_y + RAIL)
    rect(cell, "met1", info["right"], row_top - RAIL, x_vdda + 0.3, row_top)
    rect(cell, "met1", amp_right - 0.1, 0, x_vssa + 0.3, RAIL)
    rect(cell, "met2", x_vdda - 0.15, row_top - RAIL / 2, x_vdda + 0.15, pins["VDDA"][1])
    stack(cell, "met1", "met2", x_vdda, row_top - RAIL / 2)
    stack(cell, "met1", "met2", x_vdda, pins["VDDA"][1])
    rect(cell, "met2", x_vssa - 0.15, row_y + RAIL / 2, x_vssa + 0.15, RAIL / 2)
    stack(cell, "met1", "met2", x_vssa, row_y + RAIL / 2)
    stack(cell, "met1", "met2", x_vssa, RAIL / 2)

    # op-amp ports
    for name in ("OUT", "VBN"):
        x, y = amp_x + pins[name][0], pins[name][1]
        rect(cell, "met2", x - 0.15, y - 0.5, x + 0.15, y + 0.5)
        label(cell, "met2", name, x, y)

    cell.flatten(-1, True)
    cell.shapes(LAYER["boundary"]).insert(cell.bbox())
    return cell


if __name__ == "__main__":
    top = core(PATTERN)
    out = db.Layout()
    out.dbu = layout.dbu
    out.create_cell("core").copy_tree(top)
    out.write(sys.argv[1])
