# Data column layout

import os
import klayout.db as db

OUT = "build/layout/data_column.gds"

# um throughout, on the kit's 5 nm grid
WIDTH = 4.40
CELL_HEIGHT = 2.98
ROWS = 16

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("data_column")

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
    """Places local coordinates at a base height, mirrored about it for odd rows."""

    def __init__(self, base=0.0, flip=False):
        self.base, self.flip = base, flip

    def box(self, name, x1, y1, x2, y2):
        if self.flip:
            y1, y2 = -y2, -y1
        box = db.DBox(snap(x1), snap(self.base + y1), snap(x2), snap(self.base + y2))
        top.shapes(layer[name]).insert(box)

    def contact(self, x, y):
        self.box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via1(self, x, y):
        self.box("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via3(self, x, y):
        self.box("via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, metal, x, y):
    top.shapes(TEXT[metal]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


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

# Vertical metal3 tracks of the periphery, and the array lines that feed them
# RBL runs alone on metal4 over the array, with a VSS shield on metal4 between
# it and the next column, and drops to the inner track 7 of the periphery,
# which lies over the devices so that its stubs stay short.
TRACK = [snap(2.61 + 0.41 * (index - 3)) for index in range(7)] + [0.95]
ARRAY_LINES = {
    # net: array x, periphery track, height of the jog between them
    "WBL": (TRACK[0], 0, -0.35), "VSS": (TRACK[1], 1, -0.35), "VAA": (TRACK[3], 2, -0.35),
    "RBL": (X["rbl"], 7, -0.35), "WBLB": (TRACK[5], 4, -0.35),
}
SHIELD_X = TRACK[1]
WBL_X, VSS_X, VAA_X, WBLB_X = (ARRAY_LINES[net][0] for net in ("WBL", "VSS", "VAA", "WBLB"))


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


def bitcell(row):
    frame = Frame(base=(row + (row % 2)) * CELL_HEIGHT, flip=bool(row % 2))

    # draw the read port, RWL device then read driver
    frame.box("activ", X["rbl"] - 0.15, MAIN_Y - 0.15, X["read_vss"] + 0.15, MAIN_Y + 0.15)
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
    frame.box("gatpoly", x - 0.065, MAIN_Y - 0.33, x + 0.065, Q_LANE)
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

    # run the wordlines across the whole width on metal2
    frame.box("metal2", 0.0, WWL_Y - 0.10, WIDTH, WWL_Y + 0.10)
    frame.box("metal2", 0.0, RWL_Y - 0.10, WIDTH, RWL_Y + 0.10)
    y = frame.base + (-1 if frame.flip else 1) * WWL_Y
    label(f"WWL{row}", "metal2", 0.10, y)
    y = frame.base + (-1 if frame.flip else 1) * RWL_Y
    label(f"RWL{row}", "metal2", 0.10, y)


def rail(edge, net):
    """A supply rail across the column, with its tie at the left end."""
    frame = Frame(base=edge)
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


def array():
    for row in range(ROWS):
        bitcell(row)
    for pair in range(ROWS // 2):
        rail(2 * pair * CELL_HEIGHT, "VSS")
        rail((2 * pair + 1) * CELL_HEIGHT, "VAA")
    rail(ROWS * CELL_HEIGHT, "VSS")

    # run the vertical lines and step them onto their tracks
    frame = Frame()
    for net, (x, track, jog_y) in ARRAY_LINES.items():
        metal = "metal4" if net == "RBL" else "metal3"
        frame.box(metal, x - 0.10, jog_y - 0.10, x + 0.10, ROWS * CELL_HEIGHT + 0.19)
        frame.box(metal, min(x, TRACK[track]) - 0.10, jog_y - 0.10, max(x, TRACK[track]) + 0.10, jog_y + 0.10)
        label(net, metal, x, ROWS * CELL_HEIGHT)

    # shield RBL from the next column with VSS on metal4
    frame.box("metal4", SHIELD_X - 0.10, -0.19, SHIELD_X + 0.10, ROWS * CELL_HEIGHT + 0.19)
    for pair in range(ROWS // 2 + 1):
        frame.via3(SHIELD_X, 2 * pair * CELL_HEIGHT)


# Periphery, one device a row under the array
# Every device is a horizontal strip with its left terminal at A, gate G and
# right terminal B. Each terminal runs right on its own metal1 lane to its
# net's track: A above the strip, B level with it, G below it. Supplies on
# the left are joined by a metal1 spine instead.
DEVICES = [
    # name, kind, w, A, G, B
    ("NTAP", "ntap", 0.30, "VA", None, None),
    ("MSP", "p", 0.60, "VA", "RBL", "SENSE"),
    ("MSN2", "n", 0.15, "VSS", "RBL", "SENSE_N"),
    ("MSN1", "n", 0.15, "SENSE_N", "RBL", "SENSE"),
    ("MPRE", "p", 0.30, "VAA", "PRE_N", "RBL"),
    ("NTAP", "ntap", 0.30, "VAA", None, None),
    ("MM1N", "n", 1.00, "VSS", "MASTER", "MASTER_B"),
    ("MM2N", "n", 0.15, "VSS", "MASTER_B", "MASTER_F"),
    ("PTAP", "ptap", 0.30, "VSS", None, None),
    # Keep the clock inverters among the transfer gates they drive, so that
    # the CLK_B and CLK_D tracks stay short.
    ("MT1N", "n", 0.20, "SENSE", "CLK_B", "MASTER"),
    ("MT2N", "n", 0.15, "MASTER_F", "CLK_D", "MASTER"),
    ("MC1N", "n", 0.60, "VSS", "SAE_D", "CLK_B"),
    ("MC2N", "n", 0.50, "VSS", "CLK_B", "CLK_D"),
    ("MT2P", "p", 0.15, "MASTER_F", "CLK_B", "MASTER"),
    ("MT1P", "p", 0.20, "SENSE", "CLK_D", "MASTER"),
    ("MM1P", "p", 1.00, "VA", "MASTER", "MASTER_B"),
    ("MM2P", "p", 0.15, "VA", "MASTER_B", "MASTER_F"),
    ("NTAP", "ntap", 0.30, "VA", None, None),
    ("MC1P", "p", 0.80, "VA", "SAE_D", "CLK_B"),
    ("MC2P", "p", 1.00, "VA", "CLK_B", "CLK_D"),
    ("MT3P", "p", 1.00, "MASTER_B", "CLK_B", "SLAVE"),
    ("MT4P", "p", 0.15, "SLAVE_F", "CLK_D", "SLAVE"),
    ("MT3N", "n", 1.00, "MASTER_B", "CLK_D", "SLAVE"),
    ("MT4N", "n", 0.15, "SLAVE_F", "CLK_B", "SLAVE"),
    ("PTAP", "ptap", 0.30, "VSS", None, None),
    ("MON", "n", 1.00, "VSS", "SLAVE", "DOUT"),
    ("MS1N", "n", 0.15, "VSS", "SLAVE", "SLAVE_B"),
    ("MS2N", "n", 0.15, "VSS", "SLAVE_B", "SLAVE_F"),
    ("MOP", "p", 1.00, "VA", "SLAVE", "DOUT"),
    ("MS1P", "p", 0.15, "VA", "SLAVE", "SLAVE_B"),
    ("MS2P", "p", 0.15, "VA", "SLAVE_B", "SLAVE_F"),
    ("NTAP", "ntap", 0.30, "VA", None, None),
    ("MDP", "p", 0.30, "VA", "DIN", "DIN_B"),
    ("MDN", "n", 0.20, "VSS", "DIN", "DIN_B"),
    ("MWP1", "p", 0.50, "VAA", "WR_EN", "WBL"),
    ("MWP2", "p", 0.50, "VAA", "DIN_B", "WBL"),
    ("MWBP2", "p", 0.50, "VAA", "DIN", "WBLB"),
    ("MWBP1", "p", 0.50, "VAA", "WR_EN", "WBLB"),
    ("NTAP", "ntap", 0.30, "VAA", None, None),
    ("MWN1", "n", 0.80, "WBL_N1", "WR_EN", "WBL"),
    ("MWN2", "n", 0.80, "WBL_N2", "WR_EN", "WBL_N1"),
    ("MWN3", "n", 0.80, "VSS", "DIN_B", "WBL_N2"),
    ("PTAP", "ptap", 0.30, "VSS", None, None),
    ("MWBN3", "n", 0.80, "VSS", "DIN", "WBLB_N2"),
    ("MWBN2", "n", 0.80, "WBLB_N2", "WR_EN", "WBLB_N1"),
    ("MWBN1", "n", 0.80, "WBLB_N1", "WR_EN", "WBLB"),
]

# Net tracks, metal layer and track index
NET_TRACK = {
    "WBL": ("metal3", 0), "VSS": ("metal3", 1), "VAA": ("metal3", 2), "RBL": ("metal4", 7),
    "WBLB": ("metal3", 4), "VA": ("metal3", 6), "CLK_B": ("metal3", 3), "CLK_D": ("metal3", 5),
    "SENSE": ("metal2", 6), "SENSE_N": ("metal2", 4), "PRE_N": ("metal2", 1),
    "MASTER": ("metal2", 0), "MASTER_B": ("metal2", 2), "MASTER_F": ("metal2", 4), "SAE_D": ("metal2", 1),
    "SLAVE": ("metal2", 0), "SLAVE_B": ("metal2", 4), "SLAVE_F": ("metal2", 7), "DOUT": ("metal2", 1),
    "DIN": ("metal2", 3), "DIN_B": ("metal2", 5), "WR_EN": ("metal2", 6),
    "WBL_N1": ("metal2", 4), "WBL_N2": ("metal2", 2), "WBLB_N2": ("metal2", 0), "WBLB_N1": ("metal2", 2),
}
SUPPLIES = ("VSS", "VA", "VAA")
A_X = 0.50
LANE = 0.48


def device_extent(kind, w):
    if kind in ("ntap", "ptap"):
        return 0.40, 0.40
    top = max(LANE + 0.105, w / 2 + 0.18, w / 2 + 0.30 if kind == "p" else 0.0)
    bottom = max(max(LANE, w / 2 + 0.25) + 0.15, w / 2 + 0.30 if kind == "p" else 0.0)
    return top, bottom


def place_rows(first_y):
    """Centre heights, top to bottom, with extra room where the well changes."""
    places, y, previous = [], first_y, None
    for device in DEVICES:
        kind, w = device[1], device[2]
        top, bottom = device_extent(kind, w)
        well = "n" if kind in ("p", "ntap") else "p"
        if previous is not None:
            y -= previous + 0.21 + top + (0.55 if well != previous_well else 0.0)
        places.append(y)
        previous, previous_well = bottom, well
    return places


PLACES = place_rows(-1.75)


def periphery():
    frame = Frame()
    places = PLACES
    terminals = {}
    wells = {}

    for (name, kind, w, net_a, net_g, net_b), y in zip(DEVICES, places):
        if kind in ("ntap", "ptap"):
            frame.box("activ", 0.35, y - 0.15, 1.22, y + 0.15)
            frame.contact(0.50, y)
            frame.contact(1.00, y)
            frame.box("metal1", 0.42, y - 0.13, 1.08, y + 0.13)
            if kind == "ptap":
                frame.box("psd", 0.32, y - 0.18, 1.25, y + 0.18)
            else:
                wells.setdefault(net_a, []).append((y - 0.15, y + 0.15))
            terminals.setdefault(net_a, []).append(("tie", y, 0.42))
            continue

        # draw the strip and gate
        enclosure = 0.11 if w >= 0.30 else 0.14
        gate_left = A_X + 0.08 + enclosure
        gate_x = gate_left + 0.065
        b_x = gate_left + 0.13 + enclosure + 0.08
        strip(frame, y, w, A_X - 0.15, b_x + 0.15, [A_X, b_x])
        g_y = y - max(LANE, w / 2 + 0.25)
        frame.box("gatpoly", gate_left, g_y - 0.15, gate_left + 0.13, y + w / 2 + 0.18)
        frame.box("gatpoly", gate_left, g_y - 0.15, gate_x + 0.30, g_y + 0.15)
        frame.contact(gate_x + 0.15, g_y)
        if kind == "p":
            # Pass gates, whose A is a signal, all sit in the VA wells.
            frame.box("psd", A_X - 0.33, y - w / 2 - 0.30, b_x + 0.33, y + w / 2 + 0.30)
            wells.setdefault(net_a if net_a in SUPPLIES else "VA", []).append((y - max(w / 2, 0.15), y + max(w / 2, 0.15)))

        # lead the terminals to their lanes
        frame.box("metal1", A_X - 0.08, y - 0.13, A_X + 0.08, y + (LANE if net_a not in SUPPLIES else 0.13))
        terminals.setdefault(net_a, []).append(("a", y + LANE, A_X - 0.08))
        terminals.setdefault(net_b, []).append(("b", y, b_x - 0.13))
        terminals.setdefault(net_g, []).append(("g", g_y, gate_x + 0.02))

    # draw a well around each run of p rows of one supply
    for net, spans in wells.items():
        runs = []
        for low, high in sorted(spans, reverse=True):
            if runs and runs[-1][0] - high < 1.2:
                runs[-1][0] = low
            else:
                runs.append([low, high])
        for low, high in runs:
            frame.box("nwell", 0.04, low - 0.31, 1.53, high + 0.31)

    # join supply terminals by a spine, tapped at its tie or top row
    runs = []
    previous = None
    for (name, kind, w, net_a, net_g, net_b), y in zip(DEVICES, places):
        supply = net_a if net_a in SUPPLIES else None
        if supply and supply == previous:
            runs[-1][2] = y
        elif supply:
            runs.append([supply, y, y])
        previous = supply
    for net, high, low in runs:
        frame.box("metal1", A_X - 0.08, low - 0.13, A_X + 0.08, high + 0.13)
    supply_taps = []
    for net, high, low in runs:
        rows = [index for index, y in enumerate(places) if low <= y <= high]
        ties = [places[index] for index in rows if DEVICES[index][1] in ("ntap", "ptap")]
        tap_y = ties[0] if ties else high + LANE
        frame.box("metal1", A_X - 0.08, high, A_X + 0.08, tap_y + 0.105)
        supply_taps.append((net, tap_y))

    # draw the lanes, vias and track lines
    spans, used = {}, {}
    for net, ends in terminals.items():
        metal, index = NET_TRACK[net]
        x = TRACK[index]
        if net in SUPPLIES:
            points = [(y, start) for lane, y, start in ends if lane in ("b", "g")]
            points += [(tap_y, A_X - 0.08) for supply, tap_y in supply_taps if supply == net]
        else:
            points = [(y, start) for lane, y, start in ends]
        for y, start in points:
            frame.box("metal1", min(start, x - 0.145), y - 0.105, max(x + 0.145, start + 0.43), y + 0.105)
            frame.via1(x, y)
            if metal in ("metal3", "metal4"):
                frame.box("metal2", x - 0.10, y - 0.36, x + 0.10, y + 0.36)
                frame.via2(x, y)
                spans.setdefault(("metal2", index), []).append((y - 0.36, y + 0.36, net))
            if metal == "metal4":
                frame.box("metal3", x - 0.10, y - 0.36, x + 0.10, y + 0.36)
                frame.via3(x, y)
                spans.setdefault(("metal3", index), []).append((y - 0.36, y + 0.36, net))
        ys = [y for y, _ in points]
        low, high = min(ys) - 0.15, max(ys) + 0.15
        if net in ARRAY_LINES:
            high = ARRAY_LINES[net][2]
        if high - low < 0.72:
            middle = (low + high) / 2
            low, high = middle - 0.36, middle + 0.36
        frame.box(metal, x - 0.10, low, x + 0.10, high)
        spans.setdefault((metal, index), []).append((low, high, net))
        used[net] = (metal, x, low, high)

    # check that each track holds one net at a time
    clashes = []
    for (metal, index), items in spans.items():
        for low1, high1, net1 in items:
            for low2, high2, net2 in items:
                if net1 < net2 and low2 < high1 + 0.21 and low1 < high2 + 0.21:
                    clashes.append(f"{metal} track {index}: {net1} and {net2} near y = {max(low1, low2):.2f}")
    for clash in clashes:
        print("clash:", clash)
    if clashes:
        raise SystemExit("data_column: two nets share a track, move one to a free track")

    print(f"data_column: {len(DEVICES)} periphery rows down to y = {min(places):.2f} um")
    return used


array()
print(f"data_column: {ROWS} bitcells of {WIDTH:.2f} x {CELL_HEIGHT:.2f} um")
used = periphery()

# label the ports on the periphery tracks
for net in ("PRE_N", "WR_EN", "DIN", "SAE_D", "DOUT", "VA"):
    metal, x, low, high = used[net]
    label(net, metal, x, (low + high) / 2)

# move the origin to the lower left and write the column
box = top.dbbox()
top.transform(db.DTrans(db.DVector(0.0, -box.bottom)))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"data_column: {box.width():.2f} x {box.height():.2f} um, wrote {OUT}")
