# Data and replica column layout

import os
import klayout.db as db

OUT = "build/layout"

# um throughout, on the kit's 5 nm grid
WIDTH = 4.40
CELL_HEIGHT = 2.98
ROWS = 16

# Replica: rows of its first bitline whose read wordline is RRWL
REFERENCE_ROWS = (0, 1, 2, 3)
SUBCOLUMNS = 7
SPACER = 1.80

layout = db.Layout()
layout.dbu = 0.001

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "nwell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
TEXT = {"metal1": layout.layer(8, 25), "metal2": layout.layer(10, 25), "metal3": layout.layer(30, 25),
        "metal4": layout.layer(50, 25)}


def snap(value):
    return round(value * 200) / 200


class Frame:
    """Places local coordinates in a cell, shifted right by x, mirrored about base for odd rows."""

    def __init__(self, cell, x=0.0, base=0.0, flip=False):
        self.cell, self.x, self.base, self.flip = cell, x, base, flip

    def box(self, name, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y2, -y1
        box = db.DBox(snap(self.x + x1), snap(self.base + y1), snap(self.x + x2), snap(self.base + y2))
        self.cell.shapes(layer[name]).insert(box)

    def square(self, name, x, y, half):
        self.box(name, x - half, y - half, x + half, y + half)

    def contact(self, x, y):
        self.square("cont", x, y, 0.08)

    def via1(self, x, y):
        self.square("via1", x, y, 0.095)

    def via2(self, x, y):
        self.square("via2", x, y, 0.095)

    def via3(self, x, y):
        self.square("via3", x, y, 0.095)

    def label(self, name, metal, x, y):
        y = self.base - y if self.flip else self.base + y
        text = db.DText(name, db.DTrans(db.DVector(snap(self.x + x), snap(y))))
        self.cell.shapes(TEXT[metal]).insert(text)


# Bitcell, local coordinates of an even row
# The read port sits beside the n strip of the core, so the cell stacks only
# the VSS rail, the RWL and WWL lanes, the n strips, the cross-coupling gap
# and the long pull-ups. Rows 2k and 2k+1 share the VAA rail and its well, and
# each pair shares its VSS rails with the pairs beside it.
SHIFT = 1.68
RWL_Y, WWL_Y, MAIN_Y, PMOS_Y = 0.50, 0.91, 1.37, 2.52
Q_LANE, QB_LANE, WBLB_TAP_Y = 1.77, 2.12, 1.97
WELL_EDGE = 1.92
TIE_LEFT, TIE_RIGHT = 0.35, 1.05
X = {name: SHIFT + offset for name, offset in {
    "wbl": 0.0, "g0": 0.285, "q": 0.57, "g1": 0.855, "vss": 1.275, "g2": 1.695, "qb": 1.98,
    "g3": 2.265, "wblb": 2.55, "p_q": 0.435, "p_qb": 2.115}.items()}
X.update({"rbl": 0.35, "gr": 0.605, "gq": 0.915, "read_vss": 1.17})

# Vertical lines over the array
# RBL runs alone on metal4, with a VSS shield on metal4 between it and the
# next column.
RBL_X, WBL_X, VSS_X, VAA_X, WBLB_X = 0.35, 1.38, 1.79, 2.61, 3.43
SHIELD_X = VSS_X
TOP = ROWS * CELL_HEIGHT


def strip(frame, y, w, x_left, x_right, contacts):
    """Activ of one horizontal strip, widened to 0.30 around each contact."""
    frame.box("activ", x_left, y - w / 2, x_right, y + w / 2)
    for x in contacts:
        frame.contact(x, y)
        if w < 0.30:
            frame.box("activ", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def poly_contact(frame, x, y):
    frame.box("gatpoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    frame.contact(x, y)


def bitline_tap(frame, contact_x, tap_y, line_x, flat=False):
    """Via stack from a contact to a bitline line on metal3."""
    frame.via1(contact_x, tap_y)
    left, right = min(contact_x, line_x) - 0.19, max(contact_x, line_x) + 0.19
    if flat:
        # Keep the pad 0.20 high, clear of the WWL lane, and long enough for M2.d.
        frame.box("metal2", left, tap_y - 0.10, max(right, left + 0.72), tap_y + 0.10)
    else:
        frame.box("metal2", left, tap_y - 0.19, min(right, contact_x + 0.145), tap_y + 0.19)
    frame.via2(line_x, tap_y)


def bitcell(cell, x, row, rwl=(0.0, WIDTH)):
    frame = Frame(cell, x, (row + (row % 2)) * CELL_HEIGHT, bool(row % 2))

    # draw the read port, RWL device then read driver
    frame.box("activ", X["rbl"] - 0.15, MAIN_Y - 0.25, X["read_vss"] + 0.15, MAIN_Y + 0.15)
    frame.contact(X["rbl"], MAIN_Y)
    frame.contact(X["read_vss"], MAIN_Y)

    # draw the access devices and pull-downs
    strip(frame, MAIN_Y, 0.20, X["wbl"] - 0.15, X["wblb"] + 0.15,
          [X["wbl"], X["q"], X["vss"], X["qb"], X["wblb"]])

    # draw the long pull-ups
    strip(frame, PMOS_Y, 0.15, X["p_q"] - 0.15, X["p_qb"] + 0.15, [X["p_q"], X["vss"], X["p_qb"]])
    frame.box("psd", SHIFT + 0.10, PMOS_Y - 0.38, SHIFT + 2.45, CELL_HEIGHT)
    frame.box("nwell", 0.0, WELL_EDGE, WIDTH, CELL_HEIGHT)

    # bring the access gates down to the WWL lane
    for gate in ("g0", "g3"):
        x = X[gate]
        frame.box("gatpoly", x - 0.065, WWL_Y, x + 0.065, MAIN_Y + 0.28)
        poly_contact(frame, x, WWL_Y)
        frame.box("metal1", x - 0.165, WWL_Y - 0.145, x + 0.165, WWL_Y + 0.145)
        frame.via1(x, WWL_Y)

    # bring the RWL gate down to its lane
    x = X["gr"]
    frame.box("gatpoly", x - 0.065, RWL_Y, x + 0.065, MAIN_Y + 0.33)
    poly_contact(frame, x, RWL_Y)
    frame.box("metal1", x - 0.165, RWL_Y - 0.145, x + 0.165, RWL_Y + 0.145)
    frame.via1(x, RWL_Y)

    # take the read driver gate up to the Q lane
    x = X["gq"]
    frame.box("gatpoly", x - 0.065, MAIN_Y - 0.43, x + 0.065, Q_LANE)
    poly_contact(frame, x + 0.085, Q_LANE)
    frame.box("gatpoly", x - 0.065, Q_LANE - 0.15, x + 0.235, Q_LANE + 0.15)

    # run the QB gate, 0.40 wide through the pull-up
    x = X["g1"]
    frame.box("gatpoly", x - 0.065, MAIN_Y - 0.28, x + 0.065, QB_LANE)
    poly_contact(frame, x, QB_LANE)
    frame.box("gatpoly", x - 0.20, QB_LANE, x + 0.20, PMOS_Y + 0.255)

    # run the Q gate, 0.40 wide through the pull-up
    x = X["g2"]
    frame.box("gatpoly", x - 0.065, MAIN_Y - 0.28, x + 0.065, Q_LANE)
    poly_contact(frame, x, Q_LANE)
    frame.box("gatpoly", x - 0.20, Q_LANE + 0.15, x + 0.20, PMOS_Y + 0.255)

    # join the Q node and carry it to the read driver
    frame.box("metal1", X["p_q"] - 0.08, MAIN_Y - 0.13, X["q"] + 0.08, MAIN_Y + 0.13)
    frame.box("metal1", X["p_q"] - 0.08, MAIN_Y - 0.13, X["p_q"] + 0.08, PMOS_Y + 0.13)
    frame.box("metal1", X["gq"] + 0.085 - 0.13, Q_LANE - 0.08, X["g2"] + 0.13, Q_LANE + 0.08)

    # join the QB node
    frame.box("metal1", X["qb"] - 0.08, MAIN_Y - 0.13, X["p_qb"] + 0.08, MAIN_Y + 0.13)
    frame.box("metal1", X["p_qb"] - 0.08, MAIN_Y - 0.13, X["p_qb"] + 0.08, PMOS_Y + 0.13)
    frame.box("metal1", X["g1"] - 0.13, QB_LANE - 0.08, X["p_qb"] + 0.08, QB_LANE + 0.08)

    # tie the sources to the rails
    frame.box("metal1", X["vss"] - 0.08, 0.0, X["vss"] + 0.08, MAIN_Y + 0.13)
    frame.box("metal1", X["read_vss"] - 0.08, 0.0, X["read_vss"] + 0.08, MAIN_Y + 0.13)
    frame.box("metal1", X["vss"] - 0.08, PMOS_Y - 0.13, X["vss"] + 0.08, CELL_HEIGHT)

    # lift RBL to metal4
    # The stack climbs into the gap above, away from the wordline lanes.
    frame.box("metal1", X["rbl"] - 0.165, MAIN_Y - 0.145, X["rbl"] + 0.165, MAIN_Y + 0.145)
    frame.via1(X["rbl"], MAIN_Y)
    frame.box("metal2", X["rbl"] - 0.125, MAIN_Y - 0.145, X["rbl"] + 0.125, MAIN_Y + 0.435)
    frame.via2(X["rbl"], MAIN_Y + 0.29)
    frame.box("metal3", X["rbl"] - 0.19, MAIN_Y + 0.10, X["rbl"] + 0.19, MAIN_Y + 0.48)
    frame.via3(X["rbl"], MAIN_Y + 0.29)

    # tap WBL level with the strip and WBLB above it
    frame.box("metal1", X["wbl"] - 0.235, MAIN_Y - 0.11, X["wbl"] + 0.175, MAIN_Y + 0.11)
    frame.box("metal1", X["wblb"] - 0.08, MAIN_Y - 0.13, X["wblb"] + 0.08, WBLB_TAP_Y)
    frame.box("metal1", X["wblb"] - 0.165, WBLB_TAP_Y - 0.145, X["wblb"] + 0.145, WBLB_TAP_Y + 0.145)
    bitline_tap(frame, X["wbl"], MAIN_Y, WBL_X, flat=True)
    bitline_tap(frame, X["wblb"], WBLB_TAP_Y, WBLB_X)

    # run the wordlines on metal2
    frame.box("metal2", 0.0, WWL_Y - 0.10, WIDTH, WWL_Y + 0.10)
    frame.box("metal2", rwl[0], RWL_Y - 0.10, rwl[1], RWL_Y + 0.10)
    return frame


def rail(cell, x, edge, net):
    """A supply rail across the bitline, with its tie at the left end."""
    frame = Frame(cell, x, edge)
    frame.box("metal1", 0.0, -0.15, WIDTH, 0.15)
    frame.box("activ", TIE_LEFT, -0.15, TIE_RIGHT, 0.15)
    if net == "VSS":
        frame.box("psd", TIE_LEFT - 0.03, -0.18, TIE_RIGHT + 0.03, 0.18)
    frame.contact(TIE_LEFT + 0.15, 0.0)
    frame.contact(TIE_RIGHT - 0.15, 0.0)
    line_x = VSS_X if net == "VSS" else VAA_X
    frame.via1(line_x, 0.0)
    frame.box("metal2", line_x - 0.19, -0.19, line_x + 0.19, 0.19)
    frame.via2(line_x, 0.0)


def array(cell, x, ends, rwl=lambda row: (0.0, WIDTH)):
    """Sixteen cells of one bitline, its rails and its vertical lines down to ends[net]."""
    frames = [bitcell(cell, x, row, rwl(row)) for row in range(ROWS)]
    for pair in range(ROWS // 2):
        rail(cell, x, 2 * pair * CELL_HEIGHT, "VSS")
        rail(cell, x, (2 * pair + 1) * CELL_HEIGHT, "VAA")
    rail(cell, x, TOP, "VSS")

    # run the vertical lines down into the periphery
    frame = Frame(cell, x)
    for net, line_x, metal in (("WBL", WBL_X, "metal3"), ("VSS", VSS_X, "metal3"), ("VAA", VAA_X, "metal3"),
                               ("WBLB", WBLB_X, "metal3"), ("RBL", RBL_X, "metal4"), ("SHIELD", SHIELD_X, "metal4")):
        frame.box(metal, line_x - 0.10, ends[net] - 0.145, line_x + 0.10, TOP + 0.19)

    # tie the shield to every VSS rail
    for pair in range(ROWS // 2 + 1):
        frame.via3(SHIELD_X, 2 * pair * CELL_HEIGHT)
    return frames


# Periphery devices, w in um (cells/data_column.sp and cells/replica_column.sp)
DATA_SIZES = {
    "MPRE": 0.30, "MSP": 0.60, "MSN": 0.15, "MWP": 0.50, "MWN": 0.80, "MDP": 0.30, "MDN": 0.20,
    "MC1P": 0.80, "MC1N": 0.60, "MC2P": 1.00, "MC2N": 0.50, "MT1P": 0.20, "MT1N": 0.20,
    "MM1P": 1.00, "MM1N": 1.00, "MM2P": 0.15, "MM2N": 0.15, "MT2P": 0.15, "MT2N": 0.15,
    "MT3P": 1.00, "MT3N": 1.00, "MS1P": 0.15, "MS1N": 0.15, "MS2P": 0.15, "MS2N": 0.15,
    "MT4P": 0.15, "MT4N": 0.15, "MOP": 1.00, "MON": 1.00,
}
REPLICA_SIZES = dict(DATA_SIZES, MC1P=0.50, MC1N=0.30, MC2P=0.50, MC2N=0.30, MM1P=0.40, MM1N=0.30,
                     MT3P=0.30, MT3N=0.30, MON=0.60)

# Periphery heights, from the lowest array rail down
# Band A holds the pull-ups and precharge on VAA, B the write pull-downs, C and D
# the sense inverter and master latch, F and G the clock, output and DIN
# inverters, I and J the slave latch. E and K are VSS rails, H a VA rail.
Y_SUPPLY_A = -0.50        # VAA rail of the write driver, VA rail of the replica precharge
A_TOP = -0.80
Y_AB = -1.625             # gate contacts between the pull-ups and the pull-downs
B_TOP = -1.95
Y_DIN, Y_DIN_B = -3.24, -3.70
Y_VA_C = -4.20
Y_C_FAR, Y_C_NEAR = Y_VA_C - 0.50, Y_VA_C - 0.93
C_BOTTOM = Y_C_NEAR - 0.80
Y_MASTER, Y_RBL, Y_MASTER_B = C_BOTTOM - 0.33, C_BOTTOM - 0.55, C_BOTTOM - 0.77
D_TOP = C_BOTTOM - 1.10
Y_D_NEAR, Y_D_FAR = D_TOP - 0.65, D_TOP - 1.08
Y_E = D_TOP - 1.56
F_TOP = Y_E - 0.50
Y_CB, Y_SAE, Y_CD, Y_DIN_FG, Y_SLAVE_FG = F_TOP - 0.95, F_TOP - 1.45, F_TOP - 1.40, F_TOP - 1.25, F_TOP - 1.75
G_BOTTOM = F_TOP - 3.00
Y_H = G_BOTTOM - 0.50
Y_I_FAR, Y_I_NEAR = Y_H - 0.48, Y_H - 0.97
I_TOP = Y_H - 1.35
Y_MB_IJ, Y_SL_IJ, Y_SB_IJ = I_TOP - 1.30, I_TOP - 1.72, I_TOP - 2.19
J_BOTTOM = I_TOP - 2.85
Y_J_NEAR, Y_J_FAR = J_BOTTOM - 0.60, J_BOTTOM - 1.10
Y_K = J_BOTTOM - 1.58

# Periphery vertical lines: clocks on metal3 beside the shield
CLK_D_X, CLK_B_X, DIN_X, DIN_B_X, VA_X, SLAVE_X, MASTER_B_X = 0.97, 1.38, 2.56, 3.13, 3.97, 1.95, 3.55


def pack(items, sizes, x, at=0, mins=None):
    """Centres of a strip's contacts (net names) and gates ((net, device)), item `at` placed at x.
    A None item ends one strip and starts the next one 0.21 further on."""
    width = [sizes[item[1]] if isinstance(item, tuple) else None for item in items]

    def box(i):
        return max([0.30] + [width[j] for j in (i - 1, i + 1) if 0 <= j < len(items) and width[j]])

    xs = [0.0]
    for i in range(1, len(items)):
        if items[i] is None or items[i - 1] is None:
            step = 0.36 if items[i] is None else 0.15
        elif width[i] and width[i - 1]:
            step = 0.31
        else:
            gate, contact = (i, i - 1) if width[i] else (i - 1, i)
            step = 0.255 if box(contact) <= width[gate] + 1e-9 else 0.285
        xs.append(xs[-1] + step)
    xs = [value - xs[at] + x for value in xs]
    for i in range(len(items)):
        if i and items[i] is not None and mins and i in mins:
            shift = max(0.0, mins[i] - xs[i])
            xs[i:] = [value + shift for value in xs[i:]]
    return [snap(value) for value in xs]


def row(frame, kind, items, sizes, xs, edge, down):
    """Diffusion strips, contacts and gates of one row. Returns a terminal for each item."""
    width = [sizes[item[1]] if isinstance(item, tuple) else None for item in items]
    terms = []
    for i, item in enumerate(items):
        if item is None:
            terms.append(None)
            continue
        neighbours = [width[j] for j in (i - 1, i + 1) if 0 <= j < len(items) and width[j]]
        h = width[i] or max([0.30] + neighbours)
        lo, hi = (edge - h, edge) if down else (edge, edge + h)
        x, y = xs[i], (lo + hi) / 2
        if width[i]:
            frame.box("activ", xs[i - 1], lo, xs[i + 1], hi)
            frame.box("gatpoly", x - 0.065, lo - 0.18, x + 0.065, hi + 0.18)
            terms.append({"net": item[0], "x": x, "y": y, "lo": lo, "hi": hi})
        else:
            frame.box("activ", x - 0.15, lo, x + 0.15, hi)
            frame.contact(x, y)
            frame.square("metal1", x, y, 0.15)
            terms.append({"net": item, "x": x, "y": y, "lo": lo, "hi": hi})

    # enclose each p strip in pSD, 0.30 past its gates
    if kind == "p":
        start = 0
        for i in range(len(items) + 1):
            if i == len(items) or items[i] is None:
                part = terms[start:i]
                frame.box("psd", part[0]["x"] - 0.33, min(t["lo"] for t in part) - 0.30,
                          part[-1]["x"] + 0.33, max(t["hi"] for t in part) + 0.30)
                start = i + 1
    return terms


def gate_to(frame, term, y, contact_x=None):
    """Extend a gate to height y and contact it there, offset to contact_x along a poly bar."""
    x = term["x"]
    frame.box("gatpoly", x - 0.065, min(y, term["lo"]), x + 0.065, max(y, term["hi"]))
    cx = x if contact_x is None else contact_x
    frame.box("gatpoly", min(x, cx) - 0.065, y - 0.065, max(x, cx) + 0.065, y + 0.065)
    poly_contact(frame, cx, y)
    return cx


def m1(frame, x1, y1, x2, y2, width=0.16):
    """Metal1 line between two points, square ends half a width beyond them."""
    half = width / 2
    frame.box("metal1", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def line(frame, metal, x1, y1, x2, y2):
    """Metal2 to metal4 line 0.20 wide, ends 0.145 beyond the points for a via's endcap."""
    half_x = 0.145 if x1 != x2 else 0.10
    half_y = 0.145 if y1 != y2 else 0.10
    frame.box(metal, min(x1, x2) - half_x, min(y1, y2) - half_y, max(x1, x2) + half_x, max(y1, y2) + half_y)


def pad(frame, metal, x, y, horizontal=False):
    """Metal2 or metal3 pad 0.20 x 0.72 for a via stack."""
    if horizontal:
        frame.box(metal, x - 0.36, y - 0.10, x + 0.36, y + 0.10)
    else:
        frame.box(metal, x - 0.10, y - 0.36, x + 0.10, y + 0.36)


def join(frame, via_x, contact_x, y):
    """Metal1 from a via1 to a contact at the same height; short joins are drawn 0.30 high."""
    if abs(contact_x - via_x) < 0.45:
        frame.box("metal1", min(via_x - 0.105, contact_x - 0.15), y - 0.15,
                  max(via_x + 0.105, contact_x + 0.15), y + 0.15)
    else:
        m1(frame, via_x, y, contact_x + (0.05 if contact_x > via_x else -0.05), y)


def via_pad(frame, x, y):
    """Metal1 under a via1, 0.21 wide with 0.05 endcaps above and below."""
    frame.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    frame.via1(x, y)


def stack(frame, x, y, top, horizontal=False, m1_pad=True, reach=0):
    """Vias from metal1 at (x, y) up to metal `top`, with pads on the metals between.
    A pad runs up (reach 1) or down (reach -1) from the vias instead of centred on them."""
    if m1_pad:
        frame.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    frame.via1(x, y)
    for metal, level in (("metal2", 3), ("metal3", 4)):
        if top < level:
            break
        if reach:
            frame.box(metal, x - 0.10, min(y - 0.145 * reach, y + 0.575 * reach),
                      x + 0.10, max(y - 0.145 * reach, y + 0.575 * reach))
        else:
            pad(frame, metal, x, y, horizontal)
        (frame.via2 if level == 3 else frame.via3)(x, y)


def tie(frame, kind, x1, x2, y1, y2):
    """Well or substrate tie, its contacts at least 0.34 um apart."""
    frame.box("activ", x1, y1, x2, y2)
    if kind == "p":
        frame.box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    count = max(1, int((x2 - x1 - 0.30) / 0.34) + 1)
    pitch = (x2 - x1 - 0.30) / max(1, count - 1)
    for index in range(count):
        x = x1 + 0.15 + index * pitch if count > 1 else (x1 + x2) / 2
        frame.contact(x, (y1 + y2) / 2)
    frame.box("metal1", x1 + 0.02, y1 + 0.07, x2 - 0.02, y2 - 0.07)


def supply_rail(frame, y, x1=0.0, x2=WIDTH, tie_kind=None):
    frame.box("metal1", x1, y - 0.15, x2, y + 0.15)
    if tie_kind:
        tie(frame, tie_kind, TIE_LEFT, TIE_RIGHT, y - 0.15, y + 0.15)


def well(frame, top, bottom):
    frame.box("nwell", 0.0, top, WIDTH, bottom)


def stub(frame, term, y, dx=0.0):
    """Metal1 from a contact straight to a rail at height y."""
    m1(frame, term["x"] + dx, term["y"], term["x"] + dx, y)


def precharge_and_write(frame, sizes, write):
    """RBL precharge under the array; in the data column with the write driver beside it."""
    if write:
        p_items = ["RBL", ("PRE_N", "MPRE"), "VAA", ("WR_EN", "MWP"), "WBL", ("DIN_B", "MWP"), "VAA",
               ("DIN", "MWP"), "WBLB", ("WR_EN", "MWP"), "VAA"]
    else:
        p_items = ["RBL", ("PRE_N", "MPRE"), "VA"]
    xp = pack(p_items, sizes, 0.46)
    p = row(frame, "p", p_items, sizes, xp, A_TOP, True)
    well(frame, A_TOP + 0.31, A_TOP - 0.50 - 0.31)
    tie(frame, "n", 3.40, 4.10, A_TOP - 0.30, A_TOP)
    supply = p[2]["net"]

    # join the supply contacts and the tie on p rail, and tap the array's supply line
    frame.box("metal1", 0.75, Y_SUPPLY_A - 0.15, 4.10, Y_SUPPLY_A + 0.15)
    for term in p:
        if term["net"] == supply:
            m1(frame, term["x"], term["y"], term["x"], Y_SUPPLY_A, 0.30)
    frame.box("metal1", 3.42, A_TOP - 0.23, 4.08, Y_SUPPLY_A)
    stack(frame, VAA_X, Y_SUPPLY_A, 3, horizontal=True, m1_pad=False)

    # lift RBL to the metal4 line
    stack(frame, RBL_X, p[0]["y"], 4)

    # contact PRE_N between the rows
    gate_to(frame, p[1], Y_AB)
    frame.square("metal1", p[1]["x"], Y_AB, 0.15)
    if not write:
        return p

    n_items = ["WBL", ("WR_EN", "MWN"), ("WR_EN", "MWN"), ("DIN_B", "MWN"), "VSS", ("DIN", "MWN"),
              ("WR_EN", "MWN"), ("WR_EN", "MWN"), "WBLB"]
    xn = pack(n_items, sizes, xp[5], at=3)
    n = row(frame, "n", n_items, sizes, xn, B_TOP, True)

    # join each pair of WR_EN pull-downs with its pull-up on p poly bar
    for pull_up, pair in ((p[3], (n[1], n[2])), (p[9], (n[6], n[7]))):
        for term in (pull_up,) + pair:
            gate_to(frame, term, Y_AB, (pair[0]["x"] + pair[1]["x"]) / 2)
    m1(frame, (n[1]["x"] + n[2]["x"]) / 2, Y_AB, (n[6]["x"] + n[7]["x"]) / 2, Y_AB, 0.30)
    frame.label("WR_EN", "metal1", n[4]["x"], Y_AB)

    # run DIN_B and DIN through both rows to contacts below
    for top_gate, bottom_gate, y in ((p[5], n[3], Y_DIN_B), (p[7], n[5], Y_DIN)):
        frame.box("gatpoly", top_gate["x"] - 0.065, bottom_gate["hi"], top_gate["x"] + 0.065, top_gate["lo"])
        gate_to(frame, bottom_gate, y)
        frame.square("metal1", bottom_gate["x"], y, 0.15)
        frame.via1(bottom_gate["x"], y)
    frame.box("metal2", n[5]["x"] - 0.145, Y_DIN - 0.13, DIN_X + 0.145, Y_DIN + 0.13)
    frame.via2(DIN_X, Y_DIN)
    line(frame, "metal2", n[3]["x"], Y_DIN_B, DIN_B_X, Y_DIN_B)
    frame.via2(DIN_B_X, Y_DIN_B)

    # tap the write bitlines and VSS
    frame.via1(p[4]["x"], p[4]["y"])
    frame.box("metal2", WBL_X - 0.10, p[4]["y"] - 0.36, p[4]["x"] + 0.10, p[4]["y"] + 0.36)
    frame.via2(WBL_X, p[4]["y"])
    frame.via1(p[8]["x"], p[8]["y"])
    line(frame, "metal2", p[8]["x"], p[8]["y"], WBLB_X, p[8]["y"])
    frame.via2(WBLB_X, p[8]["y"])
    # Magic merges vias of two nets 0.22 apart into one, so the WBL and VSS stacks are offset.
    for term, x, dy in ((n[0], WBL_X, 0.25), (n[4], VSS_X, -0.20), (n[8], WBLB_X, 0.0)):
        frame.box("metal1", min(term["x"], x) - 0.10, min(term["y"], term["y"] + dy) - 0.145,
                  max(term["x"], x) + 0.10, max(term["y"], term["y"] + dy) + 0.145)
        stack(frame, x, term["y"] + dy, 3)
    return p


def master(frame, sizes, flop):
    """Sense inverter and the flop's master latch, the p row on VA over the n row."""
    n_items = ["VSS", ("RBL", "MSN"), ("RBL", "MSN"), "SENSE"]
    p_items = ["VA", ("RBL", "MSP"), "SENSE"]
    if flop:
        n_items += [("CLK_B", "MT1N"), "MASTER", ("CLK_D", "MT2N"), "MASTER_F", ("MASTER_B", "MM2N"), "VSS",
                  ("MASTER", "MM1N"), "MASTER_B"]
        p_items += [("CLK_D", "MT1P"), "MASTER", ("CLK_B", "MT2P"), "MASTER_F", ("MASTER_B", "MM2P"), "VA",
                  ("MASTER", "MM1P"), "MASTER_B"]
    xn = pack(n_items, DATA_SIZES, 0.30)
    xp = pack(p_items, DATA_SIZES, xn[2], at=1, mins={i: xn[i + 1] for i in range(2, len(p_items))})
    # Both rows hug the channel between them, so RBL's poly and SENSE stay short.
    p = row(frame, "p", p_items, sizes, xp, C_BOTTOM, False)
    n = row(frame, "n", n_items, sizes, xn, D_TOP, True)
    well(frame, C_BOTTOM + 1.31, C_BOTTOM - 0.31)
    tie(frame, "n", 3.76, 4.16, C_BOTTOM + 0.55, C_BOTTOM + 0.96)
    m1(frame, 3.96, C_BOTTOM + 0.75, 3.96, Y_VA_C)

    # tie the supplies to the rails above and below
    stub(frame, p[0], Y_VA_C, dx=-0.07)
    stub(frame, n[0], Y_E)

    # join the RBL gates and lift them to the metal4 line
    frame.box("gatpoly", n[2]["x"] - 0.065, n[2]["hi"], n[2]["x"] + 0.065, p[1]["lo"])
    x = gate_to(frame, n[1], Y_RBL, (n[1]["x"] + n[2]["x"]) / 2)
    frame.box("metal1", RBL_X - 0.105, Y_RBL - 0.15, x + 0.15, Y_RBL + 0.15)
    stack(frame, RBL_X, Y_RBL, 4)

    # join SENSE across the rows
    frame.via1(p[2]["x"], p[2]["y"])
    frame.via1(n[3]["x"], n[3]["y"])
    line(frame, "metal2", p[2]["x"], p[2]["y"], n[3]["x"], n[3]["y"])
    if not flop:
        return p, n

    stub(frame, p[8], Y_VA_C)
    stub(frame, n[9], Y_E)

    # join MASTER, MASTER_F and MASTER_B across the rows
    for top, bottom in ((p[4], n[5]), (p[6], n[7]), (p[10], n[11])):
        frame.via1(top["x"], top["y"])
        frame.via1(bottom["x"], bottom["y"])
        line(frame, "metal2", top["x"], top["y"], bottom["x"], bottom["y"])
    line(frame, "metal2", MASTER_B_X, n[11]["y"], MASTER_B_X, Y_MB_IJ)

    # feed the inverter gates between the rows
    frame.box("gatpoly", p[9]["x"] - 0.065, n[10]["hi"], p[9]["x"] + 0.065, p[9]["lo"])
    frame.box("gatpoly", p[7]["x"] - 0.065, n[8]["hi"], p[7]["x"] + 0.065, p[7]["lo"])
    gate_to(frame, p[9], Y_MASTER)
    m1(frame, p[4]["x"], p[4]["y"], p[4]["x"], Y_MASTER)
    m1(frame, p[4]["x"], Y_MASTER, p[9]["x"], Y_MASTER)
    frame.square("metal1", p[9]["x"], Y_MASTER, 0.15)
    gate_to(frame, p[7], Y_MASTER_B)
    m1(frame, n[11]["x"], n[11]["y"], n[11]["x"], Y_MASTER_B)
    m1(frame, p[7]["x"], Y_MASTER_B, n[11]["x"], Y_MASTER_B)
    frame.square("metal1", p[7]["x"], Y_MASTER_B, 0.15)

    # contact the transfer gates outside the rows, on the clock lines
    clocks_out(frame, p[3], Y_C_FAR, p[5], Y_C_NEAR, reach=1)
    clocks_out(frame, n[4], Y_D_NEAR, n[6], Y_D_FAR, reach=-1)
    return p, n


def clocks_out(frame, first, first_y, second, second_y, reach=0):
    """Contact two transfer gates beyond their row and take each to its clock line."""
    for term, y in ((first, first_y), (second, second_y)):
        gate_to(frame, term, y)
        x = CLK_D_X if term["net"] == "CLK_D" else CLK_B_X
        join(frame, x, term["x"], y)
        stack(frame, x, y, 3, reach=reach)


def clocks(frame, sizes, din, clock="SAE_D", out="DOUT"):
    """Clock inverters, output inverter and, in the data column, the DIN inverter."""
    n_items = ["CLK_D", ("CLK_B", "MC2N"), "VSS", ("SAE_D", "MC1N"), "CLK_B", None,
             "DOUT", ("SLAVE", "MON"), "VSS"]
    p_items = ["CLK_D", ("CLK_B", "MC2P"), "VA", ("SAE_D", "MC1P"), "CLK_B", None,
             "DOUT", ("SLAVE", "MOP"), "VA"]
    if din:
        n_items += [("DIN", "MDN"), "DIN_B"]
        p_items += [("DIN", "MDP"), "DIN_B"]
    xn = pack(n_items, DATA_SIZES, 0.46)
    for _ in range(4):
        xp = pack(p_items, DATA_SIZES, 0.46, mins=dict(enumerate(xn)))
        xn = pack(n_items, DATA_SIZES, 0.46, mins=dict(enumerate(xp)))
    assert xn == xp and (not din or xn[10] == DIN_B_X), (xn, xp)
    n = row(frame, "n", n_items, sizes, xn, F_TOP, True)
    p = row(frame, "p", p_items, sizes, xp, G_BOTTOM, False)

    # tie the supplies to the rails above and below
    for term in n:
        if term and term["net"] == "VSS":
            stub(frame, term, Y_E)
    for term in p:
        if term and term["net"] == "VA":
            stub(frame, term, Y_H)

    # join the drains across the rows
    for index in (0, 4, 6) + ((10,) if din else ()):
        frame.via1(n[index]["x"], n[index]["y"])
        frame.via1(p[index]["x"], p[index]["y"])
        line(frame, "metal2", n[index]["x"], n[index]["y"], p[index]["x"], p[index]["y"])
    for index in (1, 3, 7) + ((9,) if din else ()):
        frame.box("gatpoly", n[index]["x"] - 0.065, p[index]["hi"], n[index]["x"] + 0.065, n[index]["lo"])

    # step CLK_D onto its line and tap CLK_B
    line(frame, "metal2", n[0]["x"], Y_CD, CLK_D_X - 0.045, Y_CD)
    frame.box("metal2", CLK_D_X - 0.10, Y_CD - 0.145, CLK_D_X + 0.10, Y_CD + 0.145)
    frame.via2(CLK_D_X, Y_CD)
    frame.box("metal2", CLK_B_X - 0.10, Y_CB - 0.145, n[4]["x"] + 0.10, Y_CB + 0.145)
    frame.via2(CLK_B_X, Y_CB)

    # feed CLK_B back to the second inverter's gate
    gate_to(frame, n[1], Y_CB)
    m1(frame, n[1]["x"] - 0.05, Y_CB, CLK_B_X, Y_CB)
    via_pad(frame, CLK_B_X, Y_CB)

    # contact SAE_D, and SLAVE for its line from the slave latch
    gate_to(frame, n[3], Y_SAE)
    frame.square("metal1", n[3]["x"], Y_SAE, 0.15)
    frame.label(clock, "metal1", n[3]["x"], Y_SAE)
    gate_to(frame, n[7], Y_SLAVE_FG)
    join(frame, DIN_X, n[7]["x"], Y_SLAVE_FG)
    stack(frame, DIN_X, Y_SLAVE_FG, 3, reach=-1)
    frame.label(out, "metal2", n[6]["x"], (n[6]["y"] + p[6]["y"]) / 2)
    if not din:
        return n, p

    # take DIN and DIN_B up to their lines
    gate_to(frame, n[9], Y_DIN_FG)
    join(frame, DIN_X, n[9]["x"], Y_DIN_FG)
    stack(frame, DIN_X, Y_DIN_FG, 3, reach=1)
    frame.via2(DIN_B_X, n[10]["y"])
    return n, p


def slave(frame, sizes):
    """The flop's slave latch, the p row on VA over the n row."""
    p_items = ["MASTER_B", ("CLK_B", "MT3P"), "SLAVE", ("CLK_D", "MT4P"), "SLAVE_F", ("SLAVE_B", "MS2P"), "VA",
             ("SLAVE", "MS1P"), "SLAVE_B"]
    n_items = ["MASTER_B", ("CLK_D", "MT3N"), "SLAVE", ("CLK_B", "MT4N"), "SLAVE_F", ("SLAVE_B", "MS2N"), "VSS",
             ("SLAVE", "MS1N"), "SLAVE_B"]
    xp = pack(p_items, DATA_SIZES, 0.46)
    p = row(frame, "p", p_items, sizes, xp, I_TOP, True)
    n = row(frame, "n", n_items, sizes, xp, J_BOTTOM, False)
    stub(frame, p[6], Y_H)
    stub(frame, n[6], Y_K)

    # join the drains across the rows
    for index in (0, 2, 4, 8):
        frame.via1(p[index]["x"], p[index]["y"])
        frame.via1(n[index]["x"], n[index]["y"])
        line(frame, "metal2", p[index]["x"], p[index]["y"], n[index]["x"], n[index]["y"])
    for index in (5, 7):
        frame.box("gatpoly", p[index]["x"] - 0.065, n[index]["hi"], p[index]["x"] + 0.065, p[index]["lo"])

    # bring MASTER_B in from the master latch
    via_pad(frame, p[0]["x"], Y_MB_IJ)
    via_pad(frame, MASTER_B_X, Y_MB_IJ)
    m1(frame, p[0]["x"], Y_MB_IJ, MASTER_B_X, Y_MB_IJ)

    # feed SLAVE from the transfer gates to the keeper gate and its line
    via_pad(frame, p[2]["x"], Y_SL_IJ)
    gate_to(frame, p[7], Y_SL_IJ)
    m1(frame, p[2]["x"], Y_SL_IJ, p[7]["x"] + 0.05, Y_SL_IJ)
    stack(frame, SLAVE_X, Y_SL_IJ, 3)

    # feed SLAVE_B back to the second keeper's gate
    gate_to(frame, p[5], Y_SB_IJ)
    via_pad(frame, p[8]["x"], Y_SB_IJ)
    m1(frame, p[5]["x"] - 0.05, Y_SB_IJ, p[8]["x"], Y_SB_IJ)

    # contact the transfer gates outside the rows, on the clock lines
    clocks_out(frame, p[1], Y_I_FAR, p[3], Y_I_NEAR, reach=1)
    clocks_out(frame, n[3], Y_J_NEAR, n[1], Y_J_FAR, reach=-1)
    return p, n


def flop_lines(frame):
    """Vertical lines of the flop: clocks, SLAVE, VA and the MASTER_B drop."""
    line(frame, "metal3", CLK_D_X, Y_C_FAR, CLK_D_X, Y_J_FAR)
    line(frame, "metal3", CLK_B_X, Y_C_NEAR, CLK_B_X, Y_J_NEAR)
    line(frame, "metal3", DIN_X, Y_SLAVE_FG, DIN_X, Y_H)
    line(frame, "metal3", SLAVE_X, Y_H, DIN_X, Y_H)
    line(frame, "metal3", SLAVE_X, Y_H, SLAVE_X, Y_SL_IJ)
    line(frame, "metal3", VA_X, Y_VA_C, VA_X, Y_H)
    for y in (Y_VA_C, Y_H):
        stack(frame, VA_X, y, 3, m1_pad=False)


def rails(frame, x1=0.0, x2=WIDTH):
    """Supply rails between the periphery rows, with their ties."""
    supply_rail(frame, Y_VA_C, x1, x2)
    supply_rail(frame, Y_E, x1, x2, "p")
    supply_rail(frame, Y_H, x1, x2, "n")
    supply_rail(frame, Y_K, x1, x2, "p")


def vss_taps(frame, lower=True):
    """Tie the VSS rails of the periphery to the VSS line and its shield."""
    # The metal2 pad on rail E lies flat, clear of the contacts of the row below.
    frame.via1(VSS_X, Y_E)
    pad(frame, "metal2", VSS_X, Y_E, horizontal=True)
    frame.via2(VSS_X, Y_E)
    frame.via3(VSS_X, Y_E)
    if lower:
        stack(frame, VSS_X, Y_K, 4, m1_pad=False)


def data_column():
    cell = layout.create_cell("data_column")
    frame = Frame(cell)
    array(cell, 0.0, {"WBL": B_TOP - 0.15, "VSS": Y_E, "VAA": Y_SUPPLY_A, "WBLB": B_TOP - 0.40,
                      "RBL": Y_RBL, "SHIELD": Y_K})

    # label the array's lines and wordlines
    for net, x, metal in (("WBL", WBL_X, "metal3"), ("VSS", VSS_X, "metal3"), ("VAA", VAA_X, "metal3"),
                          ("WBLB", WBLB_X, "metal3"), ("RBL", RBL_X, "metal4")):
        frame.label(net, metal, x, TOP)
    for row_index in range(ROWS):
        base, sign = (row_index + row_index % 2) * CELL_HEIGHT, -1 if row_index % 2 else 1
        frame.label(f"WWL{row_index}", "metal2", 0.10, base + sign * WWL_Y)
        frame.label(f"RWL{row_index}", "metal2", 0.10, base + sign * RWL_Y)

    # draw the periphery
    precharge_and_write(frame, DATA_SIZES, True)
    master(frame, DATA_SIZES, True)
    clocks(frame, DATA_SIZES, True)
    slave(frame, DATA_SIZES)
    flop_lines(frame)
    rails(frame)
    vss_taps(frame)
    well(frame, G_BOTTOM + 1.31, I_TOP - 1.31)
    line(frame, "metal3", DIN_X, Y_DIN, DIN_X, Y_DIN_FG)
    line(frame, "metal3", DIN_B_X, Y_DIN_B, DIN_B_X, F_TOP - 0.15)
    frame.label("DIN", "metal3", DIN_X, (Y_DIN + Y_DIN_FG) / 2)
    frame.label("VA", "metal3", VA_X, (Y_VA_C + Y_H) / 2)
    frame.label("PRE_N", "metal1", 0.605, Y_AB)
    return cell


# Replica tie-offs of the write bitlines below the array, to VA or VSS
Y_TIE_VA, Y_TIE_VSS = -1.05, -2.30
RRWL_X = 1.20


def replica_column():
    cell = layout.create_cell("replica_column")
    top = Frame(cell)
    for sub in range(SUBCOLUMNS):
        x = SPACER + sub * WIDTH
        frame = Frame(cell, x)
        wbl_net, wblb_net = ("VA", "VSS") if sub == 0 else ("VSS", "VA")
        tie_y = {"VA": Y_TIE_VA, "VSS": Y_TIE_VSS}

        # draw the cells, the reference rows' RWL lanes reaching into the spacer
        def lanes(row):
            if sub == 0 and row in REFERENCE_ROWS:
                return (RRWL_X - SPACER - 0.145, WIDTH - 0.25)
            return (0.0, WIDTH)

        frames = array(cell, x, {"WBL": tie_y[wbl_net], "VSS": Y_E, "VAA": Y_TIE_VA, "WBLB": tie_y[wblb_net],
                                 "RBL": Y_RBL, "SHIELD": Y_K if sub == 0 else Y_E}, lanes)

        # hold every WWL on VA through the cell supply line, and every other RWL on VSS
        for row, cell_frame in enumerate(frames):
            cell_frame.via2(VAA_X, WWL_Y)
            if sub == 0 and row in REFERENCE_ROWS:
                cell_frame.via2(RRWL_X - SPACER, RWL_Y)
            else:
                cell_frame.via2(VSS_X, RWL_Y)

        # tie the write bitlines to the supply lines on metal2
        for line_x, net in ((WBL_X, wbl_net), (WBLB_X, wblb_net)):
            target = VAA_X if net == "VA" else VSS_X
            frame.box("metal2", min(line_x, target) - 0.145, tie_y[net] - 0.13,
                      max(line_x, target) + 0.145, tie_y[net] + 0.13)
            frame.via2(line_x, tie_y[net])
            frame.via2(target, tie_y[net])

        # draw the bitline periphery, and the flop under the first bitline
        precharge_and_write(frame, REPLICA_SIZES, False)
        master(frame, REPLICA_SIZES, sub == 0)
        vss_taps(frame, lower=sub == 0)
        frame.box("metal4", RBL_X - 0.10, TOP + 0.19, RBL_X + 0.10, TOP + 0.60)
        if sub:
            continue
        clocks(frame, REPLICA_SIZES, False, clock="SAE", out="RQ")
        slave(frame, REPLICA_SIZES)
        flop_lines(frame)
        supply_rail(frame, Y_H, tie_kind="n")
        supply_rail(frame, Y_K, tie_kind="p")
        well(frame, G_BOTTOM + 1.31, I_TOP - 1.31)

        # join the VA of the periphery to the cell supply
        line(frame, "metal3", VA_X, Y_SUPPLY_A, VA_X, Y_VA_C)
        stack(frame, VA_X, Y_SUPPLY_A, 3, m1_pad=False, reach=1)
        frame.label("VA", "metal3", VA_X, (Y_VA_C + Y_H) / 2)
        frame.label("VSS", "metal3", VSS_X, TOP)

    # run the shared rails across the bitlines
    right = SPACER + SUBCOLUMNS * WIDTH
    top.box("metal1", SPACER, Y_VA_C - 0.15, right, Y_VA_C + 0.15)
    top.box("metal1", 0.0, Y_E - 0.15, right, Y_E + 0.15)
    tie(Frame(cell, SPACER), "p", TIE_LEFT, TIE_RIGHT, Y_E - 0.15, Y_E + 0.15)
    top.box("metal1", SPACER + 0.565, Y_AB - 0.15, SPACER + (SUBCOLUMNS - 1) * WIDTH + 0.865, Y_AB + 0.15)
    top.label("PRE_N", "metal1", SPACER + 0.715, Y_AB)

    # join the RBLs above the array
    top.box("metal4", SPACER + RBL_X - 0.10, TOP + 0.40, SPACER + (SUBCOLUMNS - 1) * WIDTH + RBL_X + 0.10, TOP + 0.60)
    top.label("RRBL", "metal4", SPACER + WIDTH / 2, TOP + 0.50)

    # draw the dummy read gates in the spacer, a vertical strip on VSS with a poly comb on RRWL
    first, pitch, gates = -1.00, 0.51, ROWS - len(REFERENCE_ROWS)
    last = first - gates * pitch
    top.box("activ", 0.45, last - 0.15, 0.85, first + 0.15)
    for index in range(gates + 1):
        top.contact(0.65, first - index * pitch)
    for index in range(gates):
        y = first - (index + 0.5) * pitch
        top.box("gatpoly", 0.27, y - 0.065, RRWL_X + 0.065, y + 0.065)
    top.box("gatpoly", RRWL_X - 0.065, last + 0.5 * pitch - 0.065, RRWL_X + 0.065, first - 0.5 * pitch + 0.065)
    poly_contact(top, RRWL_X, first - 0.5 * pitch)
    top.square("metal1", RRWL_X, first - 0.5 * pitch, 0.15)
    top.box("metal1", 0.57, Y_E, 0.73, first + 0.13)
    stack(top, RRWL_X, first - 0.5 * pitch, 3, m1_pad=False)
    rrwl_top = max((row + row % 2) * CELL_HEIGHT + (-1 if row % 2 else 1) * RWL_Y for row in REFERENCE_ROWS)
    line(top, "metal3", RRWL_X, first - 0.5 * pitch, RRWL_X, rrwl_top)
    top.label("RRWL", "metal3", RRWL_X, -0.50)
    return cell


def finish(cell):
    """Move the origin to the lower left corner and write the cell."""
    box = cell.dbbox()
    cell.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
    path = os.path.join(OUT, f"{cell.name}.gds")
    os.makedirs(OUT, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)
    print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, wrote {path}")


if __name__ == "__main__":
    finish(data_column())
    finish(replica_column())
