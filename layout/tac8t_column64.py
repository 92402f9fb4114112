"""The 64-row column of tac8t_64: four drawn 16-cell columns stacked on one write bitline pair,
each over a local pull-down row onto the global read bitline, with the global sense at the foot.

The columns are the drawing of layout/tac8t_column.py, placed from its GDS, not copied.
"""
from pathlib import Path

import klayout.db as db

from rows import HEIGHT, METAL1, METAL2, METAL3, METAL4, PIN_NUMBER, VIA1, VIA2, VIA3, Gate, Row, inverter

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "tac8t_column64.gds"

BLOCKS, ROWS = 4, 16
ROW_WIDTH = 6.24                             # whole tie columns of the rows' 0.48 um grid
COLUMN_BOTTOM, COLUMN_TOP = -10.20, 34.35    # the column's extent about its own origin
ROW_TO_COLUMN = 0.45                         # the pull-down row's well meets the column's
COLUMN_TO_ROW = 0.65                         # column top to the next pull-down row's VSS rail

# Heights in the column, about its origin (layout/tac8t_column.py)
ARRAY_TOP = 33.60
VSS_JOIN = ARRAY_TOP + 0.60
VDD_TRACK_FOOT = -9.70
VSS_TRACK_FOOT = -6.98
WBL_TRACK_FOOT = -5.55
CONTROL_LINES = {"pre_w_n": -0.65, "pre_r_n": -2.40, "wd_en": -5.55, "rbl_clamp": -6.265}

# Vertical lines over the whole column: supplies and write bitlines on Metal2 on the column's own
# tracks, the shared controls, the data input and the global read bitline on Metal4, which the
# column does not use.
X_VSS, X_VDD, X_WBL, X_WBLB, X_RBL = 0.45, 2.75, 1.15, 4.35, 5.65
X_DIN, X_SOUT = 3.55, 6.25
RISERS = {"rbl_clamp": 0.72, "pre_r_n": 1.20, "din": X_DIN, "wd_en": 5.04, "grbl": 5.52, "pre_w_n": 6.00}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tac8t_column64")


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vline(layer, x, y1, y2, width=0.2):
    box(top, layer, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)


def label(layer, name, x, y):
    number = PIN_NUMBER[layer]
    box(top, (number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))


def probe(layer, name, x, y):
    """A text naming a net inside the column, for the benches' probes on the flat extraction."""
    top.shapes(layout.layer(PIN_NUMBER[layer], 25)).insert(db.DText(name, db.DTrans(x, y)))


# LOCAL PULL-DOWN ROW
# The pull-down and its footer in series from the global bitline to VSS, placed clear of the
# supply and write-bitline tracks that pass through the row. Its tracks: the global bitline to
# its Metal4 line, the sense output to the column's sout pin, the read enable to the left edge.
PD_TRACKS = {"grbl": 0.80, "sout": 1.715, "ren": 2.94}
local_pd = layout.create_cell("tac8t_local_pd")
row = Row(layout, local_pd)
row.cursor = 3.36
row.add(Gate("xpd", [("grbl", None), "sout", (None, None), "ren", ("vss", None)], 0.9, 0))
row.cursor = ROW_WIDTH
row.draw()
row.route(PD_TRACKS, reach=[(RISERS["grbl"], "grbl"), (X_SOUT, "sout"), (0.0, "ren")])
via(local_pd, VIA2, X_SOUT, PD_TRACKS["sout"])
box(local_pd, METAL2, X_SOUT - 0.12, PD_TRACKS["sout"] - 0.145, X_SOUT + 0.12, HEIGHT + ROW_TO_COLUMN + 0.3)

# GLOBAL SENSE
# Precharge and idle clamp in the lower row, the skewed inverter and keeper in the mirrored row
# above, which shares its VSS rail with the first pull-down row.
G_TRACKS = {"pre_r_n": 0.80, "rbl_clamp": 1.25, "grbl": 2.94}
G_UPPER_TRACKS = {"grbl": 0.80, "gsout": 1.715}
global_sense = layout.create_cell("tac8t_global_sense")
lower = Row(layout, global_sense, base=0.0)
upper = Row(layout, global_sense, base=HEIGHT, mirror=True)
lower.cursor = 1.20
lower.add(Gate("xpg", [(None, "vdd"), "pre_r_n", (None, "grbl"), "pre_r_n", (None, "vdd")], 0, 1.0))
lower.cursor = 3.84
lower.add(Gate("xnclamp", [("grbl", None), "rbl_clamp", ("vss", None)], 0.3, 0))
upper.cursor = 1.20
upper.add(inverter("xsense", "grbl", "gsout", 0.15, 1.0))
upper.cursor = 3.36
# keeper: long gate, so its columns stand 0.74 um apart to keep the contacts' landings off it
upper.add(Gate("xkeep", [(None, "vdd"), "gsout", (None, "grbl")], 0, 0.15, lp=0.7, pitch=0.74))
for part in (lower, upper):
    part.cursor = ROW_WIDTH
    part.draw()
lower.route(G_TRACKS, reach=[(RISERS["grbl"], "grbl"), (RISERS["pre_r_n"], "pre_r_n"),
                             (RISERS["rbl_clamp"], "rbl_clamp")])
upper.route(G_UPPER_TRACKS, reach=[(RISERS["grbl"], "grbl"), (0.0, "gsout")])


# ASSEMBLY
# Global sense at the foot, then for each block its pull-down row and its column.
column_source = db.Layout()
column_source.read(str(GDS / "tac8t_column.gds"))
column = layout.create_cell("tac8t_column")
column.copy_tree(column_source.top_cell())

top.insert(db.DCellInstArray(global_sense.cell_index(), db.DTrans(0, 0)))
row_bases, origins = [], []
base = 2 * HEIGHT
for block in range(BLOCKS):
    origin = round(base + HEIGHT + ROW_TO_COLUMN - COLUMN_BOTTOM, 3)
    top.insert(db.DCellInstArray(local_pd.cell_index(), db.DTrans(0, base)))
    top.insert(db.DCellInstArray(column.cell_index(), db.DTrans(0, origin)))
    row_bases.append(base)
    origins.append(origin)
    base = round(origin + COLUMN_TOP + COLUMN_TO_ROW, 3)

# SUPPLIES
# VSS on Metal2 at the column's own VSS track, from the foot of the global sense through every
# pull-down row into each column, with a Via1 on each VSS rail it crosses. VDD alike on the
# column's VDD track, from the shared VDD rail of the global sense.
vss_rails = [0.0] + row_bases
vdd_rails = [HEIGHT] + [b + HEIGHT for b in row_bases]
for block, origin in enumerate(origins):
    start = 0.0 if block == 0 else origins[block - 1] + VSS_JOIN
    vline(METAL2, X_VSS, start, origin + VSS_TRACK_FOOT, 0.24)
    start = HEIGHT if block == 0 else origins[block - 1] + ARRAY_TOP
    vline(METAL2, X_VDD, start, origin + VDD_TRACK_FOOT, 0.24)
for y in vss_rails:
    via(top, VIA1, X_VSS, y)
for y in vdd_rails:
    via(top, VIA1, X_VDD, y)

# WRITE BITLINES, one continuous pair from the bottom block's drivers to the top cell
for block in range(1, BLOCKS):
    for x in (X_WBL, X_WBLB):
        vline(METAL2, x, origins[block - 1] + ARRAY_TOP, origins[block] + WBL_TRACK_FOOT, 0.24)

# SHARED CONTROLS: a Metal4 line each, with a Via3 on every column's line
for name, local_y in CONTROL_LINES.items():
    x = RISERS[name]
    ys = [origin + local_y for origin in origins]
    if name in ("pre_r_n", "rbl_clamp"):
        ys.insert(0, G_TRACKS[name])
    for y in ys:
        via(top, VIA3, x, y)
    vline(METAL4, x, min(ys), max(ys))
    label(METAL4, name, x, max(ys))

# DATA INPUT: each column's din pin joined on Metal4 at its foot
din_ys = [origin + COLUMN_BOTTOM + 0.25 for origin in origins]
for y in din_ys:
    via(top, VIA2, X_DIN, y)
    box(top, METAL3, X_DIN - 0.15, y - 0.25, X_DIN + 0.15, y + 0.25)
    via(top, VIA3, X_DIN, y)
vline(METAL4, X_DIN, din_ys[0], din_ys[-1])
label(METAL4, "din", X_DIN, din_ys[-1])

# GLOBAL READ BITLINE: Metal4 from the precharge row to the top pull-down row
grbl_ys = [G_TRACKS["grbl"], 2 * HEIGHT - G_UPPER_TRACKS["grbl"]] + [b + PD_TRACKS["grbl"] for b in row_bases]
for y in grbl_ys:
    via(top, VIA3, RISERS["grbl"], y)
vline(METAL4, RISERS["grbl"], min(grbl_ys), max(grbl_ys))
label(METAL4, "grbl", RISERS["grbl"], min(grbl_ys))

# PORTS
# Wordlines at the left edge on the columns' own Metal3 lines, the write bitlines at the top.
wordline_y = {}
for index in layout.layer_indices():
    if layout.get_info(index).datatype != 25:
        continue
    for shape in column.shapes(index).each():
        if shape.is_text() and shape.text_string.startswith(("rwl", "wwl")):
            wordline_y[shape.text_string] = shape.dtext.y
for block, origin in enumerate(origins):
    for name, y in wordline_y.items():
        kind, row_index = name[:3], int(name[3:])
        label(METAL3, f"{kind}{block * ROWS + row_index}", 0.13, origin + y)
    label(METAL3, f"ren{block}", 0.13, row_bases[block] + PD_TRACKS["ren"])
    probe(METAL2, f"rbl{block}", X_RBL, origin + 10.0)
    probe(METAL2, f"sout{block}", X_SOUT, origin + COLUMN_BOTTOM + 0.2)
for name, x in (("wbl", X_WBL), ("wblb", X_WBLB)):
    label(METAL2, name, x, origins[-1] + ARRAY_TOP - 0.2)
label(METAL3, "gsout", 0.13, 2 * HEIGHT - G_UPPER_TRACKS["gsout"])
label(METAL1, "vss", 0.25, 0.0)
label(METAL1, "vdd", 0.25, HEIGHT)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
