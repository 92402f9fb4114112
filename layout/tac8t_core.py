from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "tac8t_core.gds"

ROWS, BITS = 16, 16
PAIR = 4.2
PITCH = 0.48
COLUMN_WIDTH = 6.6
ARRAY_TOP = 33.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("tac8t_core")

METAL1, METAL2, METAL3, METAL4 = (8, 0), (10, 0), (30, 0), (50, 0)
VIA1, VIA2, VIA3 = (19, 0), (29, 0), (49, 0)
PIN_NUMBER = {METAL1: 8, METAL2: 10, METAL3: 30, METAL4: 50}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, x, y):
    box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def hline(layer, y, x1, x2, width=0.2):
    box(layer, min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def vline(layer, x, y1, y2, width=0.2):
    box(layer, x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)


def m2_to_m3(x, y):
    via(VIA2, x, y)


def m3_to_m4(x, y):
    via(VIA3, x, y)


def jog(x1, y1, x_channel, y2, x2):
    """M3 from (x1, y1) to a channel, M4 up or down it, M3 on to (x2, y2)."""
    hline(METAL3, y1, x1, x_channel)
    m3_to_m4(x_channel, y1)
    vline(METAL4, x_channel, y1, y2)
    m3_to_m4(x_channel, y2)
    hline(METAL3, y2, x_channel, x2)


def label(layer, name, x, y):
    number = PIN_NUMBER[layer]
    box((number, 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(number, 25)).insert(db.DText(name, db.DTrans(x, y)))


def probe(layer, name, x, y):
    """A text that names a net inside the core, where a flat extraction keeps no names of its own."""
    top.shapes(layout.layer(PIN_NUMBER[layer], 25)).insert(db.DText(name, db.DTrans(x, y)))


def texts(cell, names):
    """Positions of the texts of a leaf with the given names, by name."""
    found = {}
    for index in layout.layer_indices():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and (names is None or shape.text_string in names):
                found[shape.text_string] = (layout.get_info(index), shape.dtext.x, shape.dtext.y)
    return found


def leaf(name):
    source = db.Layout()
    source.read(str(GDS / f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(cell, x, y, mirror=False, height=PAIR):
    """An instance at (x, y), mirrored about its own middle when asked."""
    if mirror:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, x, y + height)))
    else:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def local(y, base, mirror, height=PAIR):
    return base + (height - y if mirror else y)


column = leaf("tac8t_column")
driver = leaf("tac8t_row_driver")
predecoder = leaf("tac8t_predecoder")
timing = leaf("tac8t_timing")
register = leaf("tac8t_out_reg")
buffer = leaf("tac8t_ctrl_buffer")

def pins(cell):
    """Heights of the pin texts of a leaf, by name, so that the straps follow its drawing."""
    return {name: y for name, (_, x, y) in texts(cell, None).items()}


def width(cell):
    """A leaf's width, from its VSS rail."""
    box_ = cell.dbbox_per_layer(layout.layer(*METAL1))
    return round(box_.right, 3)


DRIVER_WIDTH = width(driver)
PREDECODER_WIDTH = width(predecoder)
TIMING_WIDTH, TIMING_HEIGHT = width(timing), 16.8
REGISTER_HEIGHT = 12.6
BUFFER_WIDTH = width(buffer)

# ARRAY
for j in range(BITS):
    place(column, COLUMN_WIDTH * j, 0)

# ROW DRIVERS
# Two columns of drivers, each driver a pair of cell rows tall. In each pair the near driver
# takes the row whose wordlines match its own orientation, the far one the other row, and the
# far driver's wordlines pass over the near one.
NEAR_X = -1.2 - DRIVER_WIDTH
NEAR_BUS = [NEAR_X - 0.72 - 0.48 * k for k in range(8)]
FAR_X = NEAR_BUS[-1] - 0.72 - DRIVER_WIDTH
FAR_BUS = [FAR_X - 0.72 - 0.48 * k for k in range(10)]
NEAR_LINES = ["rwl_en", "wwl_en", "ph0", "ph1", "ph2", "ph3", "pl0", "pl3"]
FAR_LINES = ["rwl_en", "wwl_en", "ph0", "ph1", "ph2", "ph3", "pl0", "pl1", "pl2", "pl3"]
DRIVER_PINS = pins(driver)
DRIVER_INPUTS = {name: DRIVER_PINS[name] for name in ("ph", "rwl_en", "wwl_en", "pl")}
DRIVER_OUTPUTS = {name: DRIVER_PINS[name] for name in ("rwl", "wwl")}

bus_extent = {}


def bus_tap(lines, xs, name, y):
    x = xs[lines.index(name)]
    m2_to_m3(x, y)
    low, high = bus_extent.get((x, name), (y, y))
    bus_extent[(x, name)] = (min(low, y), max(high, y))
    return x


for pair in range(ROWS // 2):
    base = PAIR * pair
    for x0, mirror, lines, xs in ((NEAR_X, pair % 2 == 1, NEAR_LINES, NEAR_BUS),
                                  (FAR_X, pair % 2 == 0, FAR_LINES, FAR_BUS)):
        place(driver, x0, base, mirror)
        row = 2 * pair + (1 if mirror else 0)
        wanted = {"ph": f"ph{row // 4}", "pl": f"pl{row % 4}", "rwl_en": "rwl_en", "wwl_en": "wwl_en"}
        for pin, y in DRIVER_INPUTS.items():
            height = local(y, base, mirror)
            x = bus_tap(lines, xs, wanted[pin], height)
            hline(METAL3, height, x, x0 + 0.15)
        for pin, y in DRIVER_OUTPUTS.items():
            hline(METAL3, local(y, base, mirror), x0 + DRIVER_WIDTH - 0.15, 0.13)

# PREDECODERS
# Left of the far bus, the one for ADDR[3:2] below and the one for ADDR[1:0] mirrored above it, so
# that each output reaches its bus line with a straight strap.
PREDECODER_X = FAR_BUS[-1] - 0.72 - PREDECODER_WIDTH
PREDECODER_PINS = pins(predecoder)
PREDECODER_OUTPUTS = {name: PREDECODER_PINS[name] for name in ("p0", "p1", "p2", "p3")}
PREDECODER_INPUTS = {name: PREDECODER_PINS[name] for name in ("a1", "a0")}
for base, mirror, prefix, bits in ((0.0, False, "ph", ("aq3", "aq2")), (PAIR, True, "pl", ("aq1", "aq0"))):
    place(predecoder, PREDECODER_X, base, mirror)
    for pin, y in PREDECODER_OUTPUTS.items():
        height = local(y, base, mirror)
        x = bus_tap(FAR_LINES, FAR_BUS, f"{prefix}{pin[1]}", height)
        hline(METAL3, height, PREDECODER_X + PREDECODER_WIDTH - 0.15, x)

# CROSS STRAPS BELOW THE DRIVERS, far bus to near bus
for index, name in enumerate(NEAR_LINES):
    y = -0.6 - 0.42 * index
    far = bus_tap(FAR_LINES, FAR_BUS, name, y)
    near = bus_tap(NEAR_LINES, NEAR_BUS, name, y)
    hline(METAL3, y, far, near)

# TIMING CHAIN
# Below the drivers, its enables leaving at the right into a channel of M4 lines beside the array
TIMING_X = -5.0 - TIMING_WIDTH
TIMING_Y = -4.7 - TIMING_HEIGHT
place(timing, TIMING_X, TIMING_Y, height=TIMING_HEIGHT)
TIMING_PINS = pins(timing)
TIMING_RIGHT = TIMING_X + TIMING_WIDTH - 0.15


def timing_pin(name):
    return TIMING_Y + TIMING_PINS[name]


CHANNEL = [-0.5 - 0.48 * k for k in range(9)]
COLUMN_LINES = {"pre_w_n": -0.65, "pre_r_n": -2.40, "wd_en": -5.55, "rbl_clamp": -6.265}

# Each enable reaches the left end of its line across the columns. A channel further left serves
# a signal whose lower strap would otherwise pass close under another's upper one.
for name, channel in (("pre_w_n", CHANNEL[8]), ("pre_r_n", CHANNEL[7]), ("wd_en", CHANNEL[5])):
    jog(TIMING_RIGHT, timing_pin(name), channel, COLUMN_LINES[name], 0.13)
hline(METAL3, timing_pin("rbl_clamp"), TIMING_RIGHT, CHANNEL[6])
box(METAL3, CHANNEL[6] - 0.10, timing_pin("rbl_clamp"), CHANNEL[6] + 0.10, COLUMN_LINES["rbl_clamp"])
hline(METAL3, COLUMN_LINES["rbl_clamp"], CHANNEL[6], 0.13)

# Wordline enables to the far bus, above the timing block
for name, channel, y in (("rwl_en", CHANNEL[3], -3.96), ("wwl_en", CHANNEL[4], -4.38)):
    x = bus_tap(FAR_LINES, FAR_BUS, name, y)
    jog(TIMING_RIGHT, timing_pin(name), channel, y, x)

# OUTPUT REGISTERS
# One under each column; SEN runs along the row of registers on one strap.
REGISTER_Y = -10.2 - 1.1 - REGISTER_HEIGHT
# Each register sits 0.07 um right of its column, so that the sense strap at 6.25 um clears both
# its own supply strap and that of the next register by 0.22 um.
REGISTER_SHIFT = 0.07
REGISTER_PINS = pins(register)
for j in range(BITS):
    place(register, COLUMN_WIDTH * j + REGISTER_SHIFT, REGISTER_Y, height=REGISTER_HEIGHT)
sen_y = REGISTER_Y + REGISTER_PINS["sen"]
hline(METAL3, sen_y, CHANNEL[0], COLUMN_WIDTH * BITS - 0.5)
jog(TIMING_RIGHT, timing_pin("sen"), CHANNEL[0], sen_y, CHANNEL[0])

# Sense output of each column down to its register on M2
for j in range(BITS):
    x = COLUMN_WIDTH * j + 6.25
    y = REGISTER_Y + REGISTER_PINS["sout"]
    vline(METAL2, x, -10.0, y)
    box(METAL3, x - 0.145, y - 0.10, x + 0.50, y + 0.10)
    m2_to_m3(x, y)

# REPLICA WORDLINE
# A wire of a wordline's length on M3 below the registers, from the replica driver at its near end.
# Both ends of it are one net, as they are in the extraction of the real wordlines.
REPLICA_Y = REGISTER_Y - 0.7
vline(METAL4, CHANNEL[1], timing_pin("rep_far"), REPLICA_Y)
for name in ("rep_near", "rep_far"):
    hline(METAL3, timing_pin(name), TIMING_RIGHT, CHANNEL[1])
    m3_to_m4(CHANNEL[1], timing_pin(name))
m3_to_m4(CHANNEL[1], REPLICA_Y)
hline(METAL3, REPLICA_Y, CHANNEL[1], COLUMN_WIDTH * BITS)

# WRITE DATA BUFFERS
# Two rows under the registers, even bits in the upper one, each buffer a little wider than a
# column.
DATA_ROW_Y = REPLICA_Y - 0.6 - PAIR
DATA_ROWS = {0: (DATA_ROW_Y, False), 1: (DATA_ROW_Y - PAIR, True)}
BUFFER_PINS = pins(buffer)
CORE_BOTTOM = DATA_ROW_Y - PAIR - 1.8
for j in range(BITS):
    base, mirror = DATA_ROWS[j % 2]

    # on the 0.48 um grid, so that the ties of the two rows meet contact on contact
    x0 = PITCH * round(COLUMN_WIDTH * j / PITCH)
    place(buffer, x0, base, mirror)
    out_y = local(BUFFER_PINS["out"], base, mirror)
    in_y = local(BUFFER_PINS["in"], base, mirror)

    # data up to the column's din pin, through the register on M4
    din_x = COLUMN_WIDTH * j + 3.55
    hline(METAL3, out_y, x0 + BUFFER_WIDTH - 0.15, din_x)
    m3_to_m4(din_x, out_y)
    vline(METAL4, din_x, out_y, -10.0)
    m3_to_m4(din_x, -10.0)
    box(METAL3, din_x - 0.145, -10.25, din_x + 0.145, -9.75)
    m2_to_m3(din_x, -10.0)

    # buffer input down to the core's foot
    drop = x0 - 1.0
    hline(METAL3, in_y, x0 + 0.15, drop)
    m3_to_m4(drop, in_y)
    vline(METAL4, drop, in_y, CORE_BOTTOM + 0.2)
    label(METAL4, f"dq{j}_in", drop, CORE_BOTTOM + 0.2)

    # register output down to the core's foot
    q_x = COLUMN_WIDTH * j + 6.25
    q_y = REGISTER_Y + REGISTER_PINS["dout"]
    box(METAL3, q_x - 0.2, q_y - 0.10, q_x + 0.52, q_y + 0.10)
    m3_to_m4(q_x, q_y)
    vline(METAL4, q_x, q_y, CORE_BOTTOM + 0.2)
    label(METAL4, f"q{j}", q_x, CORE_BOTTOM + 0.2)

# LATCH OPEN, down to the core's foot
hline(METAL3, timing_pin("open"), TIMING_RIGHT, CHANNEL[2])
m3_to_m4(CHANNEL[2], timing_pin("open"))
vline(METAL4, CHANNEL[2], timing_pin("open"), CORE_BOTTOM + 0.2)
label(METAL4, "open", CHANNEL[2], CORE_BOTTOM + 0.2)

# CONTROL BUFFERS OF THE ADDRESS AND LEVELS
# A stack left of the predecoders for the address, and one left of the timing block for the
# levels, each feeding its block through M4 lines in the gap between them.
ADDRESS_X = PREDECODER_X - 2.4 - BUFFER_WIDTH
LEVEL_X = TIMING_X - 2.4 - BUFFER_WIDTH
CORE_LEFT = min(ADDRESS_X, LEVEL_X) - 0.5


def feed(x0, base, mirror, name, target_x, target_y, channel):
    place(buffer, x0, base, mirror)
    out_y = local(BUFFER_PINS["out"], base, mirror)
    in_y = local(BUFFER_PINS["in"], base, mirror)
    jog(x0 + BUFFER_WIDTH - 0.15, out_y, channel, target_y, target_x)
    hline(METAL3, in_y, CORE_LEFT, x0 + 0.15)
    label(METAL3, f"{name}_in", CORE_LEFT, in_y)


gap = [ADDRESS_X + BUFFER_WIDTH + 0.5 + 0.48 * k for k in range(4)]
targets = {"aq3": PREDECODER_INPUTS["a1"], "aq2": PREDECODER_INPUTS["a0"],
           "aq1": PAIR + (PAIR - PREDECODER_INPUTS["a1"]), "aq0": PAIR + (PAIR - PREDECODER_INPUTS["a0"])}
for index, name in enumerate(("aq3", "aq2", "aq1", "aq0")):
    base = 4 * PAIR - PAIR * (index + 1)
    feed(ADDRESS_X, base, index % 2 == 0, name, PREDECODER_X + 0.15, targets[name], gap[index])

gap = [LEVEL_X + BUFFER_WIDTH + 0.5 + 0.48 * k for k in range(3)]
for index, name in enumerate(("men_q", "write_q", "read_q")):
    base = TIMING_Y + TIMING_HEIGHT - PAIR * (index + 1)
    feed(LEVEL_X, base, index % 2 == 0, name, TIMING_X + 0.15, timing_pin(name), gap[index])

hline(METAL3, timing_pin("clk"), CORE_LEFT, TIMING_X + 0.15)
label(METAL3, "clk", CORE_LEFT, timing_pin("clk"))

# SUPPLIES
# VSS and VDD straps on M3 across the top of the array and along the core's foot, joined by M2
# spines at both sides. Every block's rails reach a spine or a strap through M2 at its own edge.
CORE_RIGHT = COLUMN_WIDTH * BITS + 1.5
TOP_VSS, TOP_VDD = ARRAY_TOP + 0.60, ARRAY_TOP + 1.40
FOOT_VSS, FOOT_VDD = CORE_BOTTOM + 1.4, CORE_BOTTOM + 0.6
for y in (TOP_VSS, TOP_VDD, FOOT_VSS, FOOT_VDD):
    hline(METAL3, y, CORE_LEFT + 0.5, CORE_RIGHT - 0.2, width=0.4)
for j in range(BITS):
    x = COLUMN_WIDTH * j + 2.75
    vline(METAL2, x, ARRAY_TOP, TOP_VDD)
    m2_to_m3(x, TOP_VDD)

SPINE_VSS, SPINE_VDD = CORE_RIGHT - 0.9, CORE_RIGHT - 0.4


def spine(x, supply):
    top_y, foot_y = (TOP_VSS, FOOT_VSS) if supply == "vss" else (TOP_VDD, FOOT_VDD)
    vline(METAL2, x, foot_y, top_y)
    m2_to_m3(x, top_y)
    m2_to_m3(x, foot_y)


spine(SPINE_VSS, "vss")
spine(SPINE_VDD, "vdd")


def rail_strap(y, x1, supply):
    """An M1 strap along a row's rail out to its spine at the right."""
    x2 = SPINE_VSS if supply == "vss" else SPINE_VDD
    box(METAL1, x1, y - 0.14, x2 + 0.15, y + 0.14)
    via(VIA1, x2, y)


for offset, supply in ((0.0, "vss"), (PAIR, "vdd"), (2 * PAIR, "vss"), (3 * PAIR, "vdd")):
    rail_strap(REGISTER_Y + offset, 0.0, supply)
rail_strap(DATA_ROW_Y, 0.0, "vss")
rail_strap(DATA_ROW_Y + PAIR, 0.0, "vdd")
rail_strap(DATA_ROW_Y - PAIR, 0.0, "vdd")


def block_spine(x, rails, supply):
    """M2 at a block's empty edge column, through Via1 at each of its rails of that supply, to a strap."""
    target = {"vss": (TOP_VSS, FOOT_VSS), "vdd": (TOP_VDD, FOOT_VDD)}[supply]
    ys = [y for y, s in rails if s == supply]
    end = target[0] if min(ys) >= 0 else target[1]
    vline(METAL2, x, min(ys + [end]), max(ys + [end]))
    for y in ys:
        box(METAL1, x - 0.15, y - 0.14, x + 0.15, y + 0.14)
        via(VIA1, x, y)
    m2_to_m3(x, end)


def pair_rails(mirror_first):
    rails = []
    for pair in range(ROWS // 2):
        mirror = (pair % 2 == 1) != mirror_first
        low, high = ("vdd", "vss") if mirror else ("vss", "vdd")
        rails += [(PAIR * pair, low), (PAIR * pair + PAIR, high)]
    return rails


for x0, mirror_first in ((NEAR_X, False), (FAR_X, True)):
    rails = pair_rails(mirror_first)
    block_spine(x0, rails, "vdd")
    block_spine(x0 + DRIVER_WIDTH - 0.48, rails, "vss")
rails = [(0.0, "vss"), (PAIR, "vdd"), (2 * PAIR, "vss")]
block_spine(PREDECODER_X, rails, "vdd")
block_spine(PREDECODER_X + PREDECODER_WIDTH - 0.48, rails, "vss")
rails = [(TIMING_Y + PAIR * k, "vss" if k % 2 == 0 else "vdd") for k in range(5)]
block_spine(TIMING_X, rails, "vdd")
block_spine(TIMING_X + TIMING_WIDTH - 0.48, rails, "vss")
rails = [(4 * PAIR - PAIR * k, "vss" if k % 2 == 0 else "vdd") for k in range(5)]
block_spine(ADDRESS_X, rails, "vdd")
block_spine(ADDRESS_X + BUFFER_WIDTH - 0.48, rails, "vss")
rails = [(TIMING_Y + TIMING_HEIGHT - PAIR * k, "vss" if k % 2 == 0 else "vdd") for k in range(4)]
block_spine(LEVEL_X, rails, "vdd")
block_spine(LEVEL_X + BUFFER_WIDTH - 0.48, rails, "vss")

label(METAL3, "vss", CORE_LEFT + 0.5, TOP_VSS)
label(METAL3, "vdd", CORE_LEFT + 0.5, TOP_VDD)

# NAMES OF THE NETS THAT THE BENCHES PROBE
# Storage nodes of every cell, as the column names them, with the column's index in front
for j in range(BITS):
    for k in range(ROWS):
        base, flip = (k // 2) * 2 * 2.1, k % 2 == 1
        for node, x, y in (("q", 2.10, 1.00), ("qb", 3.40, 1.40)):
            probe(METAL1, f"xcol{j}_xcell{k}_{node}", COLUMN_WIDTH * j + x, base + (2 * 2.1 - y if flip else y))
    for name, x in (("wbl", 1.15), ("wblb", 4.35), ("rbl", 5.65)):
        probe(METAL2, f"{name}{j}", COLUMN_WIDTH * j + x, ARRAY_TOP - 0.2)
    probe(METAL2, f"sout{j}", COLUMN_WIDTH * j + 6.25, -10.6)
    for name, (info, x, y) in texts(register, ("m", "s")).items():
        probe(METAL3, f"xout{j}_{name}", COLUMN_WIDTH * j + REGISTER_SHIFT + x, REGISTER_Y + y)
# Wordlines are named at their far end, over the last column, so that the name stays on the line
# itself even where a strap from its driver is missing.
for pair in range(ROWS // 2):
    for row, offsets in ((2 * pair, DRIVER_OUTPUTS), (2 * pair + 1, {k: PAIR - v for k, v in DRIVER_OUTPUTS.items()})):
        for name, y in offsets.items():
            probe(METAL3, f"{name}{row}", COLUMN_WIDTH * (BITS - 1) + 3.3, PAIR * pair + y)
for name, y in COLUMN_LINES.items():
    probe(METAL3, name, -0.3, y)
probe(METAL3, "rwl_en", CHANNEL[3] - 0.6, -3.96)
probe(METAL3, "wwl_en", CHANNEL[4] - 0.6, -4.38)
probe(METAL3, "sen", 1.0, sen_y)

OUT.parent.mkdir(parents=True, exist_ok=True)


def finish():
    for (x, name), (low, high) in bus_extent.items():
        vline(METAL2, x, low, high)
    layout.write(str(OUT))


finish()
