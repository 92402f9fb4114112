from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_column.gds"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tac8t_column")

ACTIV, GATPOLY, CONT, PSD = (layout.layer(n, 0) for n in (1, 5, 6, 14))
NWELL = layout.layer(31, 0)
METAL1, METAL2, METAL3 = (layout.layer(n, 0) for n in (8, 10, 30))
VIA1, VIA2 = layout.layer(19, 0), layout.layer(29, 0)
PIN_NUMBER = {METAL1: 8, METAL2: 10, METAL3: 30}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def contact(x, y):
    square(CONT, x, y, 0.16)


def via1(x, y):
    square(VIA1, x, y, 0.19)


def via2(x, y):
    square(VIA2, x, y, 0.19)


def pin(layer, name, x1, y1, x2, y2):
    number = PIN_NUMBER[layer]
    box(layout.layer(number, 2), x1, y1, x2, y2)
    text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    top.shapes(layout.layer(number, 25)).insert(text)


def label(layer, name, x, y):
    top.shapes(layout.layer(PIN_NUMBER[layer], 25)).insert(db.DText(name, db.DTrans(x, y)))


def poly_contact(x, y, metal_height=0.40):
    square(GATPOLY, x, y, 0.30)
    contact(x, y)
    box(METAL1, x - 0.13, y - metal_height / 2, x + 0.13, y + metal_height / 2)


def stack_to_metal3(x, y, pad_height=0.50):
    via1(x, y)
    box(METAL2, x - 0.15, y - pad_height / 2, x + 0.15, y + pad_height / 2)
    via2(x, y)


# COLUMN GRID
# Cells are mirrored in pairs. Supply edges, at even multiples of the cell height, carry VSS, VDD
# and both ties, and bitline edges, at odd multiples, carry the WBL, WBLB and RBL contacts.
ROWS = 16
CELL_HEIGHT = 2.10
WIDTH = 6.60
ARRAY_TOP = ROWS * CELL_HEIGHT

X_TAP_LEFT = 0.45      # substrate tie, VSS track
X_LEFT_N = 1.15        # PG and PD of the q side, WBL track
X_LEFT_P = 2.10        # PU of the q side, WWL stack
X_MIDDLE = 2.75        # NWell tie, VDD track
X_RIGHT_P = 3.40
X_RIGHT_N = 4.35       # WBLB track
X_TAP_RIGHT = 5.05
X_READ = 5.65          # RA and RD, RBL track
X_RWL = 6.20
X_Q_PAD = 2.50
X_QB_PAD = 3.00

TRACKS = {"vss": X_TAP_LEFT, "wbl": X_LEFT_N, "vdd": X_MIDDLE, "wblb": X_RIGHT_N, "rbl": X_READ}


def draw_cell(index):
    base = (index // 2) * 2 * CELL_HEIGHT
    flip = index % 2 == 1

    def at(y):
        return base + 2 * CELL_HEIGHT - y if flip else base + y

    def cell_box(layer, x1, y1, x2, y2):
        box(layer, x1, at(y1), x2, at(y2))

    # PULL-UP DRAINS AND READ STACK DIFFUSION
    # Devices under 0.30 um widen to 0.30 um at their contacts. A strip that widens toward a
    # gate does so at least 0.23 um before it (Act.c).
    cell_box(ACTIV, X_LEFT_P - 0.075, 0.15, X_LEFT_P + 0.075, 0.85)
    cell_box(ACTIV, X_LEFT_P - 0.15, 0.85, X_LEFT_P + 0.15, 1.15)
    cell_box(ACTIV, X_RIGHT_P - 0.075, 0.15, X_RIGHT_P + 0.075, 1.25)
    cell_box(ACTIV, X_RIGHT_P - 0.15, 1.25, X_RIGHT_P + 0.15, 1.55)
    cell_box(ACTIV, X_READ - 0.10, 0.15, X_READ + 0.10, 1.53)
    cell_box(ACTIV, X_READ - 0.30, 1.53, X_READ + 0.30, CELL_HEIGHT)

    # GATES
    # The qb gate is 0.13 um on PD and 0.30 um on PU, the q gate also drives RD.
    cell_box(GATPOLY, X_LEFT_N - 0.35, 0.405, 1.625, 0.535)
    cell_box(GATPOLY, 1.625, 0.32, X_QB_PAD + 0.15, 0.62)
    cell_box(GATPOLY, X_Q_PAD - 0.15, 0.85, 3.875, 1.15)
    cell_box(GATPOLY, 3.875, 0.935, X_READ + 0.30, 1.065)
    cell_box(GATPOLY, X_LEFT_N - 0.35, 1.65, X_RIGHT_N + 0.35, 1.78)
    # RA stands against the shared RBL contact to keep the RBL junction small
    cell_box(GATPOLY, X_READ - 0.50, 1.77, X_RWL + 0.15, 1.90)
    cell_box(GATPOLY, X_RWL - 0.15, 1.335, X_RWL + 0.15, 1.90)

    # CROSS-COUPLING
    for x, y in ((X_LEFT_N, 1.00), (X_LEFT_P, 1.00), (X_RIGHT_N, 1.40), (X_RIGHT_P, 1.40)):
        contact(x, at(y))
    contact(X_Q_PAD, at(1.00))
    contact(X_QB_PAD, at(0.47))
    cell_box(METAL1, X_LEFT_N - 0.13, 0.87, X_Q_PAD + 0.13, 1.13)
    cell_box(METAL1, X_QB_PAD - 0.13, 1.27, X_RIGHT_N + 0.13, 1.53)
    cell_box(METAL1, X_QB_PAD - 0.13, 0.34, X_QB_PAD + 0.13, 1.53)

    # Named storage nodes keep their names in an extraction that does not match
    label(METAL1, f"xcell{index}_q", X_LEFT_P, at(1.00))
    label(METAL1, f"xcell{index}_qb", X_RIGHT_P, at(1.40))

    # WORDLINES
    wwl_y, rwl_pad_y, rwl_y = at(1.715), at(1.485), at(0.80)
    poly_contact(X_LEFT_P, wwl_y, 0.41)
    stack_to_metal3(X_LEFT_P, wwl_y)
    poly_contact(X_RWL, rwl_pad_y, 0.41)
    via1(X_RWL, rwl_pad_y)
    cell_box(METAL2, X_RWL - 0.15, 0.655, X_RWL + 0.15, 1.63)
    via2(X_RWL, rwl_y)
    for name, y in ((f"wwl{index}", wwl_y), (f"rwl{index}", rwl_y)):
        box(METAL3, 0, y - 0.13, WIDTH, y + 0.13)
        pin(METAL3, name, 0, y - 0.13, 0.26, y + 0.13)


def draw_supply_edge(y):
    for x in (X_TAP_LEFT, X_TAP_RIGHT):
        box(ACTIV, x - 0.15, y - 0.21, x + 0.15, y + 0.21)
        box(PSD, x - 0.25, y - 0.26, x + 0.25, y + 0.26)
    box(ACTIV, X_MIDDLE - 0.15, y - 0.21, X_MIDDLE + 0.15, y + 0.21)
    for x in (X_LEFT_P, X_RIGHT_P, X_READ):
        box(ACTIV, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    for x in (X_TAP_LEFT, X_LEFT_N, X_LEFT_P, X_MIDDLE, X_RIGHT_P, X_RIGHT_N, X_TAP_RIGHT, X_READ):
        contact(x, y)
    box(METAL1, X_TAP_LEFT - 0.20, y - 0.13, X_LEFT_N + 0.13, y + 0.13)
    box(METAL1, X_LEFT_P - 0.13, y - 0.13, X_RIGHT_P + 0.13, y + 0.13)
    box(METAL1, X_RIGHT_N - 0.13, y - 0.13, X_READ + 0.13, y + 0.13)
    for x in (X_TAP_LEFT, X_MIDDLE, X_TAP_RIGHT):
        via1(x, y)


def bitline_pad(x, y):
    contact(x, y)
    box(METAL1, x - 0.13, y - 0.20, x + 0.13, y + 0.20)


# CELL ARRAY
for index in range(ROWS):
    draw_cell(index)
for edge in range(ROWS // 2 + 1):
    draw_supply_edge(edge * 2 * CELL_HEIGHT)

for pair in range(ROWS // 2):
    boundary = (2 * pair + 1) * CELL_HEIGHT
    for x in (X_LEFT_N, X_RIGHT_N, X_READ):
        bitline_pad(x, boundary)
    via1(X_LEFT_N, boundary)
    via1(X_RIGHT_N, boundary)
    via1(X_READ, boundary)  # RBL tap of the pair

for x in (X_LEFT_N, X_RIGHT_N):
    box(ACTIV, x - 0.15, -0.15, x + 0.15, ARRAY_TOP + 0.15)
box(NWELL, 1.64, -0.60, 3.86, ARRAY_TOP + 0.46)
for x in (X_LEFT_P, X_RIGHT_P):
    box(PSD, x - 0.375, -0.33, x + 0.375, ARRAY_TOP + 0.33)

# Both VSS tracks meet on Metal3 above the top cell
vss_join = ARRAY_TOP + 0.60
box(METAL3, X_TAP_LEFT - 0.15, vss_join - 0.15, X_TAP_RIGHT + 0.15, vss_join + 0.15)
for x in (X_TAP_LEFT, X_TAP_RIGHT):
    via2(x, vss_join)

# PRECHARGE AND WRITE-LINE HOLD
# Columns A, C and R stand under WBL, WBLB and RBL. Each is VDD, a gate, its bitline, a gate, VDD.
X_A, X_C, X_R = X_LEFT_N, X_RIGHT_N, X_READ
X_EQ = 3.50
Y_EQ = -1.20
Y_VDD_TOP, Y_G1, Y_BITLINE, Y_G2, Y_VDD_BOTTOM = -1.70, -1.965, -2.40, -2.88, -3.34

# equaliser across the write bitlines
box(ACTIV, X_EQ - 0.495, Y_EQ - 0.15, X_EQ + 0.495, Y_EQ + 0.15)
box(GATPOLY, X_EQ - 0.065, Y_G1 - 0.065, X_EQ + 0.065, -0.65)
poly_contact(X_EQ, -0.65)
stack_to_metal3(X_EQ, -0.65)
box(METAL3, 0, -0.78, WIDTH, -0.52)
pin(METAL3, "pre_w_n", 0, -0.78, 0.26, -0.52)
for x in (X_EQ - 0.345, X_EQ + 0.345):
    contact(x, Y_EQ)
box(METAL1, X_A - 0.20, Y_EQ - 0.13, X_EQ - 0.215, Y_EQ + 0.13)
box(METAL1, X_EQ + 0.215, Y_EQ - 0.13, X_C + 0.20, Y_EQ + 0.13)
via1(X_A, Y_EQ)
via1(X_C, Y_EQ)

# pwbl, pkl | pwblb, pkr | prbl in two fingers
for x in (X_A, X_C):
    box(ACTIV, x - 0.25, Y_VDD_TOP + 0.15, x + 0.25, -2.28)
    box(ACTIV, x - 0.15, -2.28, x + 0.15, Y_VDD_BOTTOM - 0.15)
box(ACTIV, X_R - 0.30, Y_VDD_TOP + 0.15, X_R + 0.30, -3.18)
box(ACTIV, X_R - 0.15, -3.18, X_R + 0.15, -3.49)
box(ACTIV, X_R - 0.075, -3.49, X_R + 0.075, -4.39)
box(ACTIV, X_R - 0.15, -4.39, X_R + 0.15, -4.69)
box(ACTIV, X_MIDDLE - 0.15, Y_VDD_BOTTOM - 0.21, X_MIDDLE + 0.15, Y_VDD_BOTTOM + 0.21)

box(GATPOLY, X_A - 0.43, Y_G1 - 0.065, X_C + 0.43, Y_G1 + 0.065)
box(GATPOLY, X_R - 0.48, Y_G1 - 0.065, X_RWL + 0.20, Y_G1 + 0.065)
box(GATPOLY, X_R - 0.48, Y_G2 - 0.065, X_RWL + 0.20, Y_G2 + 0.065)
box(GATPOLY, X_RWL - 0.10, Y_G2 - 0.065, X_RWL + 0.20, Y_G1 + 0.065)
poly_contact(X_RWL + 0.05, Y_BITLINE)
stack_to_metal3(X_RWL + 0.05, Y_BITLINE)
box(METAL3, 0, Y_BITLINE - 0.13, WIDTH, Y_BITLINE + 0.13)
pin(METAL3, "pre_r_n", 0, Y_BITLINE - 0.13, 0.26, Y_BITLINE + 0.13)

for x in (X_A, X_C, X_R):
    contact(x, Y_VDD_TOP)
    contact(x, Y_VDD_BOTTOM)
    bitline_pad(x, Y_BITLINE)
    via1(x, Y_BITLINE)
contact(X_MIDDLE, Y_VDD_BOTTOM)
for y in (Y_VDD_TOP, Y_VDD_BOTTOM):
    box(METAL1, X_A - 0.13, y - 0.13, X_R + 0.13, y + 0.13)
    via1(X_MIDDLE, y)

# The hold pair crosses over: pkl's gate lands on the WBLB Metal1 at the bitline contacts,
# pkr's gate takes WBL on a Metal1 line over pkl's channel.
box(GATPOLY, X_A - 0.33, Y_G2 - 0.065, 2.15, Y_G2 + 0.065)
box(GATPOLY, 1.85, Y_G2 - 0.065, 2.15, Y_BITLINE + 0.15)
contact(2.00, Y_BITLINE)
box(METAL1, 1.87, Y_BITLINE - 0.13, X_C + 0.13, Y_BITLINE + 0.13)
box(GATPOLY, 3.45, Y_G2 - 0.065, X_C + 0.33, Y_G2 + 0.065)
poly_contact(3.60, Y_G2, 0.26)
box(METAL1, X_A - 0.20, Y_G2 - 0.13, 3.73, Y_G2 + 0.13)
box(METAL1, X_A - 0.13, Y_G2, X_A + 0.13, Y_BITLINE)
via1(X_A, Y_G2)

# KEEPER
box(GATPOLY, X_R - 0.255, -4.30, X_RWL + 0.20, -3.60)
poly_contact(X_RWL + 0.05, -3.95)
via1(X_RWL + 0.05, -3.95)
contact(X_R, -4.54)
bitline_pad(X_R, -4.54)
via1(X_R, -4.54)

box(PSD, 0.60, -4.90, 2.50, -0.72)
box(PSD, 2.50, -2.98, 3.00, -0.72)
box(PSD, 3.00, -4.90, 6.25, -0.72)

# The periphery wells run to both sides, so that they merge with a neighbour's in either flip
box(NWELL, 0, -5.05, WIDTH, -0.60)

# WRITE DRIVER STACKS AND IDLE CLAMP
Y_STACK_TOP = -5.55
Y_ENABLE = Y_STACK_TOP - 0.265
Y_CLAMP = Y_ENABLE - 0.45
Y_DATA = Y_ENABLE - 0.90
Y_VSS = Y_DATA - 0.265

for x in (X_A, X_C):
    box(ACTIV, x - 0.50, Y_STACK_TOP + 0.15, x + 0.50, Y_VSS - 0.15)
    for dx in (-0.34, 0, 0.34):
        contact(x + dx, Y_STACK_TOP)
        contact(x + dx, Y_VSS)
    box(METAL1, x - 0.47, Y_STACK_TOP - 0.13, x + 0.47, Y_STACK_TOP + 0.13)
    via1(x, Y_STACK_TOP)
box(ACTIV, X_R - 0.15, Y_STACK_TOP + 0.15, X_R + 0.15, Y_VSS - 0.15)
contact(X_R, Y_STACK_TOP)
contact(X_R, Y_VSS)
bitline_pad(X_R, Y_STACK_TOP)
via1(X_R, Y_STACK_TOP)

box(GATPOLY, X_A - 0.68, Y_ENABLE - 0.065, X_C + 0.68, Y_ENABLE + 0.065)
box(GATPOLY, 3.25, Y_ENABLE - 0.065, 3.55, Y_STACK_TOP + 0.15)
poly_contact(3.40, Y_STACK_TOP)
stack_to_metal3(3.40, Y_STACK_TOP)
box(METAL3, 0, Y_STACK_TOP - 0.13, WIDTH, Y_STACK_TOP + 0.13)
pin(METAL3, "wd_en", 0, Y_STACK_TOP - 0.13, 0.26, Y_STACK_TOP + 0.13)

box(GATPOLY, X_R - 0.63, Y_CLAMP - 0.065, X_R + 0.33, Y_CLAMP + 0.065)
poly_contact(5.17, Y_CLAMP)
via1(5.17, Y_CLAMP)
box(METAL2, 5.03, Y_CLAMP - 0.26, 5.31, Y_CLAMP + 0.26)
via2(5.17, Y_CLAMP)
box(METAL3, 0, Y_CLAMP - 0.13, WIDTH, Y_CLAMP + 0.13)
pin(METAL3, "rbl_clamp", 0, Y_CLAMP - 0.13, 0.26, Y_CLAMP + 0.13)

# ndl takes dinb on the left, ndr takes din on the right
Y_DATA_PAD = Y_DATA + 0.255
box(GATPOLY, X_A - 0.68, Y_DATA - 0.065, 2.10, Y_DATA + 0.065)
box(GATPOLY, 1.80, Y_DATA - 0.065, 2.10, Y_DATA_PAD + 0.15)
box(GATPOLY, 3.40, Y_DATA - 0.065, X_C + 0.68, Y_DATA + 0.065)
box(GATPOLY, 3.40, Y_DATA - 0.065, 3.70, Y_DATA_PAD + 0.15)
for x in (1.95, 3.55):
    contact(x, Y_DATA_PAD)
    box(METAL1, x - 0.13, Y_DATA_PAD - 0.18, x + 0.13, Y_DATA_PAD + 0.18)
    via1(x, Y_DATA_PAD)

X_VSS_TAP = 3.05
box(ACTIV, X_VSS_TAP - 0.15, Y_VSS - 0.21, X_VSS_TAP + 0.15, Y_VSS + 0.21)
box(PSD, X_VSS_TAP - 0.25, Y_VSS - 0.26, X_VSS_TAP + 0.25, Y_VSS + 0.26)
contact(X_VSS_TAP, Y_VSS)
box(METAL1, X_TAP_LEFT - 0.20, Y_VSS - 0.13, X_R + 0.13, Y_VSS + 0.13)
via1(X_TAP_LEFT, Y_VSS)

# DATA INVERTER AND SENSE INVERTER
# Horizontal devices under one vertical gate each: the NMOS row hangs from the VSS line above,
# the PMOS row stands on a VDD line below.
X_DATA_GATE, X_SENSE_GATE = 2.40, X_R
Y_N, Y_P, Y_INPUT = -7.59, -8.90, -8.07
Y_DATA_P = -8.70
Y_VDD_LOW = -9.70

box(ACTIV, X_DATA_GATE - 0.415, Y_N - 0.15, X_DATA_GATE + 0.415, Y_N + 0.15)
box(ACTIV, X_DATA_GATE - 0.415, Y_DATA_P - 0.30, X_DATA_GATE + 0.415, Y_DATA_P + 0.30)
box(ACTIV, X_SENSE_GATE - 0.455, Y_N - 0.15, X_SENSE_GATE - 0.155, Y_N + 0.15)
box(ACTIV, X_SENSE_GATE - 0.155, Y_N - 0.075, X_SENSE_GATE + 0.155, Y_N + 0.075)
box(ACTIV, X_SENSE_GATE + 0.155, Y_N - 0.15, X_SENSE_GATE + 0.455, Y_N + 0.15)
box(ACTIV, X_SENSE_GATE - 0.455, Y_P - 0.50, X_SENSE_GATE + 0.455, Y_P + 0.50)

box(GATPOLY, X_DATA_GATE - 0.065, -9.18, X_DATA_GATE + 0.065, Y_N + 0.33)
box(GATPOLY, X_SENSE_GATE - 0.065, Y_P - 0.68, X_SENSE_GATE + 0.065, Y_N + 0.255)
square(GATPOLY, X_DATA_GATE, Y_INPUT, 0.30)
square(GATPOLY, X_SENSE_GATE, Y_INPUT, 0.30)
contact(X_DATA_GATE, Y_INPUT)
contact(X_SENSE_GATE, Y_INPUT)
box(METAL1, X_DATA_GATE - 0.13, Y_INPUT - 0.13, 3.75, Y_INPUT + 0.13)
via1(3.55, Y_INPUT)
box(METAL1, X_SENSE_GATE - 0.15, Y_INPUT - 0.14, X_SENSE_GATE + 0.20, Y_INPUT + 0.14)
via1(X_SENSE_GATE, Y_INPUT)

# data inverter: drains left to dinb, sources right
X_DATA_DRAIN, X_DATA_SOURCE = X_DATA_GATE - 0.265, X_DATA_GATE + 0.265
for y in (Y_N, Y_DATA_P):
    contact(X_DATA_DRAIN, y)
    contact(X_DATA_SOURCE, y)
    box(METAL1, 1.75, y - 0.13, X_DATA_DRAIN + 0.13, y + 0.13)
    via1(1.95, y)
box(METAL1, X_DATA_SOURCE - 0.13, Y_N - 0.13, X_DATA_SOURCE + 0.13, Y_VSS)
box(METAL1, X_DATA_SOURCE - 0.13, Y_DATA_P + 0.13, X_DATA_SOURCE + 0.13, Y_VDD_LOW)

# sense inverter: drains right to sout, sources left
X_SENSE_DRAIN, X_SENSE_SOURCE = X_SENSE_GATE + 0.305, X_SENSE_GATE - 0.305
contact(X_SENSE_DRAIN, Y_N)
contact(X_SENSE_SOURCE, Y_N)
box(METAL1, X_SENSE_DRAIN - 0.13, Y_N - 0.13, X_RWL + 0.22, Y_N + 0.13)
via1(X_RWL + 0.05, Y_N)
box(METAL1, X_SENSE_SOURCE - 0.13, Y_N - 0.13, X_SENSE_SOURCE + 0.13, Y_VSS)
for dy in (-0.34, 0, 0.34):
    contact(X_SENSE_DRAIN, Y_P + dy)
    contact(X_SENSE_SOURCE, Y_P + dy)
box(METAL1, X_SENSE_DRAIN - 0.13, Y_P - 0.47, X_RWL + 0.18, Y_P + 0.47)
via1(X_RWL + 0.05, Y_P)
box(METAL1, X_SENSE_SOURCE - 0.13, Y_P + 0.47, X_SENSE_SOURCE + 0.13, Y_VDD_LOW)

box(ACTIV, X_MIDDLE - 0.15, Y_VDD_LOW - 0.21, X_MIDDLE + 0.15, Y_VDD_LOW + 0.21)
contact(X_MIDDLE, Y_VDD_LOW)
box(METAL1, X_DATA_SOURCE - 0.13, Y_VDD_LOW - 0.13, X_SENSE_SOURCE + 0.13, Y_VDD_LOW + 0.13)
via1(X_MIDDLE, Y_VDD_LOW)

box(PSD, 1.80, -9.30, 3.00, -8.10)
box(PSD, X_SENSE_GATE - 0.64, Y_P - 0.80, X_SENSE_GATE + 0.64, -8.10)
BOTTOM = -10.20
box(NWELL, 1.60, BOTTOM, WIDTH, -8.08)

# METAL2 TRACKS
box(METAL2, X_TAP_LEFT - 0.12, Y_VSS - 0.25, X_TAP_LEFT + 0.12, vss_join + 0.15)
box(METAL2, X_TAP_RIGHT - 0.12, -0.25, X_TAP_RIGHT + 0.12, vss_join + 0.15)
box(METAL2, X_LEFT_N - 0.12, Y_STACK_TOP - 0.25, X_LEFT_N + 0.12, ARRAY_TOP + 0.25)
box(METAL2, X_RIGHT_N - 0.12, Y_STACK_TOP - 0.25, X_RIGHT_N + 0.12, ARRAY_TOP + 0.25)
box(METAL2, X_READ - 0.12, Y_INPUT - 0.25, X_READ + 0.12, ARRAY_TOP + 0.25)
box(METAL2, X_MIDDLE - 0.12, Y_VDD_LOW - 0.25, X_MIDDLE + 0.12, ARRAY_TOP + 0.25)
box(METAL2, 1.83, Y_DATA_P - 0.25, 2.07, Y_DATA_PAD + 0.25)
box(METAL2, 3.43, BOTTOM, 3.67, Y_DATA_PAD + 0.25)
box(METAL2, X_RWL - 0.07, BOTTOM, X_RWL + 0.17, -3.70)

for name, x in TRACKS.items():
    pin(METAL2, name, x - 0.12, ARRAY_TOP - 0.40, x + 0.12, ARRAY_TOP)
pin(METAL2, "din", 3.43, BOTTOM, 3.67, BOTTOM + 0.40)
pin(METAL2, "sout", X_RWL - 0.07, BOTTOM, X_RWL + 0.17, BOTTOM + 0.40)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
