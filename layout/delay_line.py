# Delay line layout

import os
import klayout.db as db

OUT = "build/layout/delay_line.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("delay_line")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
TEXT = {"metal1": layout.layer(8, 25), "metal2": layout.layer(10, 25), "metal3": layout.layer(30, 25)}


def snap(value):
    return round(value * 200) / 200


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def contact(x, y):
    box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def via(number, x, y):
    box(f"via{number}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(name, metal, x, y):
    top.shapes(TEXT[metal]).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def strip(x, y1, y2):
    box("metal1", x - 0.08, y1, x + 0.08, y2)


def hwire(metal, y, x1, x2):
    box(metal, min(x1, x2) - 0.145, y - 0.10, max(x1, x2) + 0.145, y + 0.10)


def vwire(metal, x, y1, y2):
    box(metal, x - 0.10, min(y1, y2) - 0.145, x + 0.10, max(y1, y2) + 0.145)


def tap1(x, y):
    """Via1 on a Metal1 strip, with the strip widened around it."""
    box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(1, x, y)


# Logic rows, um, from the VSS rail up
# The nmos stand on one baseline and the pmos on another, with every gate
# contact in the row between them. A drain shared by a pmos and an nmos
# crosses that row on Metal1, so its gate contact sits on the source side.
VSS_RAIL = (0.00, 0.30)
N_BOTTOM = 0.65
GATE_Y = 2.02
P_BOTTOM = 2.40
VA_RAIL = (3.55, 3.85)
WELL = (2.00, 4.10)
P_SD = (2.10, 3.50)
PLATE_Y, X_Y, G_Y, XP_Y = 0.90, 1.32, 2.65, 3.10


class Mos:
    """One activ island with its gates; columns and gates are x positions."""

    def __init__(self, kind, x0, w, l, fingers=1):
        bottom = N_BOTTOM if kind == "n" else P_BOTTOM
        self.kind, self.top, self.bottom = kind, bottom + w, bottom
        self.columns, self.gates = [x0 + 0.15], []
        for finger in range(fingers):
            left = self.columns[-1] + 0.22
            self.gates.append((left, left + l))
            self.columns.append(left + l + 0.22)
        self.right = self.columns[-1] + 0.15
        box("activ", x0, bottom, self.right, self.top)
        if w < 0.30:
            self.rows = [bottom + w / 2]
        else:
            self.rows = [bottom + 0.15 + 0.34 * index for index in range(int((w - 0.30) / 0.34 + 1e-6) + 1)]
        for x in self.columns:
            for y in self.rows:
                contact(x, y)
                if w < 0.30:
                    box("activ", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        for left, right in self.gates:
            box("gatpoly", left, bottom - 0.18, right, self.top + 0.18)

    def low(self):
        return self.rows[0] - 0.13

    def high(self):
        return self.rows[-1] + 0.13

    def terminal(self, index, up=None, down=None):
        """Metal1 over one contact column, stretched to up or down."""
        x = self.columns[index]
        strip(x, down if down is not None else self.low(), up if up is not None else self.high())
        return x

    def supply(self, index):
        """Ties a source column to its rail."""
        if self.kind == "n":
            return self.terminal(index, down=VSS_RAIL[0])
        return self.terminal(index, up=VA_RAIL[1])


def gate_contact(gates, side="left"):
    """Joins the gates in the gate row and contacts them at one end."""
    left, right = gates[0][0], gates[-1][1]
    if side == "left":
        x = (gates[0][0] + gates[0][1]) / 2 - 0.20
        box("gatpoly", x - 0.15, GATE_Y - 0.15, right, GATE_Y + 0.15)
    else:
        x = (gates[-1][0] + gates[-1][1]) / 2 + 0.20
        box("gatpoly", left, GATE_Y - 0.15, x + 0.15, GATE_Y + 0.15)
    contact(x, GATE_Y)
    box("metal1", x - 0.16, GATE_Y - 0.145, x + 0.16, GATE_Y + 0.145)
    return x


def link(x1, x2, y=GATE_Y):
    box("metal1", min(x1, x2) - 0.08, y - 0.105, max(x1, x2) + 0.08, y + 0.105)


def joined(n, p, index):
    """A drain column shared by an nmos and the pmos above it."""
    x = n.columns[index]
    strip(x, n.low(), p.high())
    return x


def connect_gate_poly(n, p, index):
    """Runs one gate poly from the nmos through the gate row to the pmos."""
    left, right = n.gates[index]
    box("gatpoly", left, n.top, right, p.bottom)


def poly_up(device, index):
    left, right = device.gates[index]
    box("gatpoly", left, device.top, right, GATE_Y + 0.15)


def poly_down(device, index):
    left, right = device.gates[index]
    box("gatpoly", left, GATE_Y - 0.15, right, device.bottom)


# Code bits, one block each
# Column 1 holds the plate tie pmos over the plate switch, both gated by the
# code bit, with the plate on their shared drain. Column 2 is the code
# inverter, column 3 the nmos of the plate tie.
SWITCH = {0: (0.50, 1), 1: (1.00, 1), 2: (1.00, 2)}
blocks, x_top, x_low = {}, [], []
x0 = 0.0
for bit in range(3):
    w, fingers = SWITCH[bit]
    switch = Mos("n", x0, w, 0.13, fingers)
    tie_p = Mos("p", x0, 0.15, 0.13)
    connect_gate_poly(switch, tie_p, 0)
    for index in range(1, fingers):
        poly_up(switch, index)
    pad_switch = gate_contact(switch.gates)
    for index in range(0, fingers + 1, 2):
        switch.supply(index)
    plate_x = joined(switch, tie_p, 1)
    tie_p.terminal(0, up=XP_Y + 0.145)
    tap1(tie_p.columns[0], XP_Y)
    x_top.append(tie_p.columns[0])

    x1 = switch.right + 0.21
    inv_n = Mos("n", x1, 0.15, 0.13)
    inv_p = Mos("p", x1, 0.30, 0.13)
    connect_gate_poly(inv_n, inv_p, 0)
    pad_inv = gate_contact(inv_n.gates)
    inv_n.supply(0)
    inv_p.supply(0)
    codeb_x = joined(inv_n, inv_p, 1)

    x2 = inv_n.right + 0.21
    tie_n = Mos("n", x2, 0.15, 0.13)
    poly_up(tie_n, 0)
    pad_tie = gate_contact(tie_n.gates)
    link(codeb_x, pad_tie)
    tie_n.terminal(0, up=1.20)
    tie_n.terminal(1, up=X_Y + 0.145)
    tap1(tie_n.columns[1], X_Y)
    x_low.append(tie_n.columns[1])

    # join the plate on Metal2 and the code bit in the gate row
    tap1(plate_x, PLATE_Y)
    tap1(tie_n.columns[0], PLATE_Y)
    hwire("metal2", PLATE_Y, plate_x, tie_n.columns[0])
    via(1, pad_switch, GATE_Y)
    via(1, pad_inv, GATE_Y)
    hwire("metal2", GATE_Y, pad_switch, pad_inv)
    label(f"CODE{bit}", "metal2", (pad_switch + pad_inv) / 2, GATE_Y)
    blocks[bit] = (plate_x, tie_n.columns[0])
    x0 = tie_n.right + 0.21
print(f"delay_line: code blocks end at x = {x0:.2f} um")

# Timing node and its detector
# MN and MPR are split in two fingers each, MS follows with its gate
# contact tied up to the VA rail through the empty pmos row above it.
mn = Mos("n", x0, 0.75, 0.13, 2)
mpr = Mos("p", x0, 0.80, 0.13, 2)
connect_gate_poly(mn, mpr, 0)
connect_gate_poly(mn, mpr, 1)
pad_in_1 = gate_contact(mn.gates)
mn.supply(0)
mn.supply(2)
m_x = mn.terminal(1, up=1.665)
mpr.supply(0)
mpr.supply(2)
mpr_x = mpr.terminal(1, up=XP_Y + 0.145)
tap1(mpr_x, XP_Y)

x0 = mn.right + 0.21
ms = Mos("n", x0, 0.90, 0.60)
ms_gate = (ms.gates[0][0] + ms.gates[0][1]) / 2
box("gatpoly", ms.gates[0][0], ms.top, ms.gates[0][1], GATE_Y + 0.15)
contact(ms_gate, GATE_Y)
box("metal1", ms_gate - 0.16, GATE_Y - 0.145, ms_gate + 0.16, GATE_Y + 0.145)
strip(ms_gate, GATE_Y, VA_RAIL[0] + 0.05)
ms.terminal(0, up=1.665)
link(m_x, ms.columns[0], y=1.56)
x_node = ms.terminal(1, up=GATE_Y + 0.105)
tap1(x_node, X_Y)

x0 = ms.right + 0.21
mno = Mos("n", x0, 0.15, 0.13)
mp = Mos("p", x0, 0.75, 0.13, 2)
connect_gate_poly(mno, mp, 0)
poly_down(mp, 1)
pad_x = gate_contact(mp.gates)
link(x_node, pad_x)
mno.supply(0)
mp.supply(0)
mp.supply(2)
n_x = joined(mno, mp, 1)

# Output gate and driver
# The nand's nmos stack puts G at its left end and the pmos put G between
# their gates, so G meets on Metal2 and runs on to the driver.
x0 = max(mno.right, mp.right) + 0.21
nand_n = Mos("n", x0, 0.80, 0.13, 2)
nand_p = Mos("p", x0, 0.80, 0.13, 2)
connect_gate_poly(nand_n, nand_p, 0)
connect_gate_poly(nand_n, nand_p, 1)
pad_n = gate_contact(nand_n.gates[:1])
pad_in_2 = gate_contact(nand_n.gates[1:], side="right")
link(n_x, pad_n)
nand_n.supply(2)
nand_p.supply(0)
nand_p.supply(2)
g_low = nand_n.terminal(0, up=X_Y + 0.145)
nand_n.terminal(1)
g_high = nand_p.terminal(1)
tap1(g_low, X_Y)
tap1(g_high, G_Y)

x0 = max(nand_n.right, nand_p.right) + 0.21
mnb = Mos("n", x0, 0.60, 0.13)
mpb = Mos("p", x0, 0.80, 0.13, 2)
connect_gate_poly(mnb, mpb, 0)
poly_down(mpb, 1)
pad_g = gate_contact(mpb.gates)
mnb.supply(0)
mpb.supply(0)
mpb.supply(2)
out_x = joined(mnb, mpb, 1)
via(1, pad_g, GATE_Y)
vwire("metal2", g_low, X_Y, G_Y)
hwire("metal2", G_Y, g_low, pad_g)
vwire("metal2", pad_g, GATE_Y, G_Y)
right_edge = mpb.right
print(f"delay_line: logic ends at x = {right_edge:.2f} um")

# carry IN on Metal3 between its two gate contacts
for x in (pad_in_1, pad_in_2):
    via(1, x, GATE_Y)
    box("metal2", x - 0.145, GATE_Y - 0.25, x + 0.145, GATE_Y + 0.25)
    via(2, x, GATE_Y)
hwire("metal3", GATE_Y, pad_in_1, pad_in_2)
label("IN", "metal3", (pad_in_1 + pad_in_2) / 2, GATE_Y)

# bring OUT up to Metal2 for its label
tap1(out_x, GATE_Y)
box("metal2", out_x - 0.10, GATE_Y - 0.36, out_x + 0.10, GATE_Y + 0.36)
label("OUT", "metal2", out_x, GATE_Y)

# run X along both rows and join them beside MS
# X drops to the plate units in the gap between the blocks of bits 0 and 1.
X_DROP = blocks[0][1] + 0.79
hwire("metal2", XP_Y, min(x_top), x_node)
vwire("metal2", x_node, X_Y, XP_Y)
hwire("metal2", X_Y, min(x_low + [X_DROP]), x_node)

# Rails, ties and wells of the logic
left_edge = -0.20
box("metal1", left_edge, VSS_RAIL[0], right_edge + 0.20, VSS_RAIL[1])
box("metal1", left_edge, VA_RAIL[0], right_edge + 0.20, VA_RAIL[1])
label("VSS", "metal1", 0.30, sum(VSS_RAIL) / 2)
label("VA", "metal1", 0.30, sum(VA_RAIL) / 2)
for x in (0.6, right_edge / 2, right_edge - 0.6):
    box("activ", x - 0.35, VSS_RAIL[0], x + 0.35, VSS_RAIL[1])
    box("psd", x - 0.38, VSS_RAIL[0] - 0.03, x + 0.38, VSS_RAIL[1] + 0.03)
    box("activ", x - 0.35, VA_RAIL[0], x + 0.35, VA_RAIL[1])
    for dx in (-0.18, 0.18):
        contact(x + dx, sum(VSS_RAIL) / 2)
        contact(x + dx, sum(VA_RAIL) / 2)
box("nwell", left_edge - 0.11, WELL[0], right_edge + 0.31, WELL[1])
box("psd", left_edge, P_SD[0], right_edge + 0.30, P_SD[1])

# Plate units, one strip in its own well on X
# Each unit is a 2.40/0.90 pmos whose well, source and drain are X and whose
# gate is its bit's plate. Bit 0 has one gate, bit 1 two and bit 2 four, in
# that order under their blocks, so every plate stays a few um long. The last
# unit's plate is VSS, a fixed load that sets t0 one step later.
UNITS = [0, 1, 1, 2, 2, 2, 2, "VSS"]
UNIT_W, UNIT_L, PITCH = 2.40, 0.90, 1.28
CONTACTS = int((UNIT_W - 0.30) / 0.34) + 1
CAP_X, CAP_TOP = 1.20, -0.65
cap_bottom = CAP_TOP - UNIT_W
cap_right = CAP_X + 0.68 + len(UNITS) * UNIT_L + (len(UNITS) - 1) * 0.38
box("activ", CAP_X, cap_bottom, cap_right, CAP_TOP)
box("psd", CAP_X - 0.30, cap_bottom - 0.30, cap_right + 0.30, CAP_TOP + 0.30)
for column in range(len(UNITS) + 1):
    x = CAP_X + 0.15 + PITCH * column
    for row in range(CONTACTS):
        contact(x, cap_bottom + 0.15 + 0.34 * row)
    strip(x, cap_bottom - 0.35, cap_bottom + 0.15 + 0.34 * (CONTACTS - 1) + 0.13)
plate_x = {}
for unit, bit in enumerate(UNITS):
    left = CAP_X + 0.34 + PITCH * unit
    box("gatpoly", left, cap_bottom - 0.18, left + UNIT_L, CAP_TOP + 0.40)
    contact(left + UNIT_L / 2, CAP_TOP + 0.25)
    if bit == "VSS":
        box("metal1", left + UNIT_L / 2 - 0.145, CAP_TOP + 0.25 - 0.145, left + UNIT_L / 2 + 0.145, VSS_RAIL[1])
        continue
    plate_x.setdefault(bit, []).append(left + UNIT_L / 2)

# tie the well and join the diffusion on one X bus
tie = (cap_bottom - 0.65, cap_bottom - 0.35)
box("activ", CAP_X, tie[0], cap_right, tie[1])
box("metal1", CAP_X + 0.07, tie[0], cap_right - 0.07, tie[1])
for column in range(len(UNITS) + 1):
    contact(CAP_X + 0.15 + PITCH * column, sum(tie) / 2)
box("nwell", CAP_X - 0.31, tie[0] - 0.24, cap_right + 0.31, CAP_TOP + 0.31)

# plates up to their blocks on Metal3
# Each drop lands on its block's plate wire, clear of the vias at its ends.
drops = {0: blocks[0][1] - 0.41, 1: plate_x[1][1], 2: plate_x[2][1] + 0.46}
for bit, gates in plate_x.items():
    x_drop = drops[bit]
    left, right = min(gates + [x_drop]), max(gates + [x_drop])
    box("metal1", left - 0.145, CAP_TOP + 0.25 - 0.145, right + 0.145, CAP_TOP + 0.25 + 0.145)
    via(1, x_drop, CAP_TOP + 0.25)
    box("metal2", x_drop - 0.10, CAP_TOP + 0.25 - 0.36, x_drop + 0.10, CAP_TOP + 0.25 + 0.36)
    via(2, x_drop, CAP_TOP + 0.25)
    vwire("metal3", x_drop, CAP_TOP + 0.25, PLATE_Y)
    via(2, x_drop, PLATE_Y)
    plate_left, plate_right = blocks[bit]
    if not plate_left - 0.2 < x_drop < plate_right + 0.2:
        raise SystemExit(f"delay_line: plate {bit} drop at {x_drop:.2f} misses its block")

# X down to the bus on Metal3
via(1, X_DROP, sum(tie) / 2)
box("metal2", X_DROP - 0.10, sum(tie) / 2 - 0.36, X_DROP + 0.10, sum(tie) / 2 + 0.36)
via(2, X_DROP, sum(tie) / 2)
vwire("metal3", X_DROP, sum(tie) / 2, X_Y)
via(2, X_DROP, X_Y)

# move the origin to the lower left and write the line
bounds = top.dbbox()
top.transform(db.DTrans(db.DVector(-bounds.left, -bounds.bottom)))
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print(f"delay_line: {bounds.width():.2f} x {bounds.height():.2f} um, wrote {OUT}")
