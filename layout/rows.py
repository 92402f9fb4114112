"""Gate rows of the periphery: static CMOS gates on a 0.48 um column grid in rows of 4.2 um."""

from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = \
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
VIA3, METAL4 = (49, 0), (50, 0)
PIN_NUMBER = {METAL1: 8, METAL2: 10, METAL3: 30, METAL4: 50}

# ROW GRID
# A row is the height of a pair of cell rows. VSS runs along its foot and VDD along its head,
# each over its own tie, so rows mirror and share rails as the cells do.
PITCH = 0.48
HEIGHT = 4.2
N_BOTTOM = 0.50          # pSD of the substrate tie stays 0.30 um from every NFET gate (pSD.j)
N_MAX = 0.90
P_TOP = 3.70             # pSD reaches 0.30 um above the PFET gates (pSD.i) and stops short of the tie
P_MAX = 1.40
NWELL_EDGE = 1.85
PSD_EDGE = P_TOP - P_MAX - 0.30
Y_OUTPUT = 1.64          # M1 line that joins the output contacts of a gate
Y_INPUT = 2.06           # pads of the inputs and of the output pin, clear of the P band (Cnt.e)
Y_SPLIT = 2.56           # pad of the PMOS half of a split gate, for P bands of 0.92 um at most
CONTACT_STEP = 0.34
TRACKS = (0.38, 0.80, 1.25, 1.715, 2.485, 2.94, 3.40, 3.83)


@dataclass
class Gate:
    """One static gate: poly columns (inputs) between diffusion columns.

    columns alternates diffusion and poly, starting and ending with diffusion. A diffusion column
    is a pair (N net, P net); None leaves a series node uncontacted. A poly column is its input
    net, or a pair (N gate, P gate) for a poly split between the bands, as in a transmission gate.
    A band of width 0 is left out.
    """
    name: str
    columns: list
    wn: float
    wp: float
    output: str = None
    ln: float = 0.13         # gate length over the N band
    lp: float = 0.13         # gate length over the P band
    pitch: float = PITCH     # column pitch, wider where a long gate meets a dogbone (Act.c)

    def nets(self):
        found = set()
        for index, column in enumerate(self.columns):
            if index % 2:
                found.add(column)
            else:
                found.update(net for net in column if net)
        return found - {"vdd", "vss"}


def interleave(n_nets, p_nets, inputs):
    columns = [(n_nets[0], p_nets[0])]
    for index, a in enumerate(inputs):
        columns += [a, (n_nets[index + 1], p_nets[index + 1])]
    return columns


def inverter(name, a, y, wn, wp, fingers=1):
    n_nets = ["vss" if k % 2 == 0 else y for k in range(fingers + 1)]
    p_nets = ["vdd" if k % 2 == 0 else y for k in range(fingers + 1)]
    return Gate(name, interleave(n_nets, p_nets, [a] * fingers), wn / fingers, wp / fingers, y)


def nand(name, inputs, y, wn, wp):
    """Series NMOS from VSS to the output, inputs listed from the VSS end."""
    k = len(inputs)
    n_nets = ["vss"] + [None] * (k - 1) + [y]
    p_nets = ["vdd" if j % 2 == 0 else y for j in range(k + 1)]
    return Gate(name, interleave(n_nets, p_nets, inputs), wn, wp, y)


def transmission(name, a, b, n_gate, p_gate, wn, wp):
    """NMOS and PMOS in parallel from a to b, gated apart."""
    return Gate(name, [(a, a), (n_gate, p_gate), (b, b)], wn, wp)


def loads(name, gate_net, w, count):
    """NMOS gates on one net with drain, source and body at VSS, as a capacitive load."""
    return Gate(name, interleave(["vss"] * (count + 1), [None] * (count + 1), [gate_net] * count), w, 0)


def nor(name, inputs, y, wn, wp):
    """Series PMOS from VDD to the output, inputs listed from the VDD end."""
    k = len(inputs)
    n_nets = ["vss" if j % 2 == 0 else y for j in range(k + 1)]
    p_nets = ["vdd"] + [None] * (k - 1) + [y]
    return Gate(name, interleave(n_nets, p_nets, inputs), wn, wp, y)


@dataclass
class Placed:
    gate: Gate
    first: float         # x of the gate's first diffusion column
    pins: dict = field(default_factory=dict)    # net: [x, ...] of M1 pads at Y_INPUT
    splits: dict = field(default_factory=dict)  # net: [x, ...] of PMOS gate pads at Y_SPLIT


class Row:
    """Gates placed left to right in one row, one empty column between neighbours."""

    def __init__(self, layout: db.Layout, cell: db.Cell, base=0.0, mirror=False):
        self.layout = layout
        self.cell = cell
        self.placed = []
        self.cursor = PITCH
        self.base = base
        self.mirror = mirror

    def y(self, y):
        return self.base + (HEIGHT - y if self.mirror else y)

    def shape(self, layer, x1, y1, x2, y2):
        y1, y2 = self.y(y1), self.y(y2)
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.shape(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def add(self, gate: Gate):
        placed = Placed(gate, self.cursor)
        self.placed.append(placed)
        self.cursor += len(gate.columns) * gate.pitch + PITCH
        self.cursor = round(self.cursor / 0.005) * 0.005
        return placed

    @property
    def width(self):
        return self.cursor

    # DEVICES

    def draw(self):
        for placed in self.placed:
            self.draw_gate(placed)
        self.draw_rails()

    def band(self, gate, x_first, x_last, contacted, low, high):
        """Activ of one band, with 0.30 um landings at the contacts of a band narrower than that."""
        self.shape(ACTIV, x_first - 0.15, low, x_last + 0.15, high)
        if high - low < 0.30:
            for x in contacted:
                if low == N_BOTTOM:
                    self.shape(ACTIV, x - 0.15, low, x + 0.15, low + 0.30)
                else:
                    self.shape(ACTIV, x - 0.15, high - 0.30, x + 0.15, high)

    def draw_gate(self, placed: Placed):
        gate = placed.gate
        if gate.wn > N_MAX + 1e-9 or gate.wp > P_MAX + 1e-9:
            raise ValueError(f"{gate.name}: finger width {gate.wn}/{gate.wp} exceeds the row's bands")
        xs = [round(placed.first + index * gate.pitch, 3) for index in range(len(gate.columns))]
        n_band = (N_BOTTOM, N_BOTTOM + gate.wn)
        p_band = (P_TOP - gate.wp, P_TOP)
        diffusion = [(x, column) for x, column in zip(xs[::2], gate.columns[::2])]
        if gate.wn:
            self.band(gate, xs[0], xs[-1], [x for x, (n, _) in diffusion if n], *n_band)
        if gate.wp:
            self.band(gate, xs[0], xs[-1], [x for x, (_, p) in diffusion if p], *p_band)

        # Fingers of one input are tied in poly below the N band, and keep one pad as the pin
        fingers = {}
        for x, column in zip(xs[1::2], gate.columns[1::2]):
            if isinstance(column, tuple):
                self.draw_split(placed, x, *column, p_band)
            else:
                fingers.setdefault(column, []).append(x)
        for net, found in fingers.items():
            if len(found) > 1:
                self.shape(GATPOLY, min(found) - 0.065, 0.22, max(found) + 0.065, 0.35)
            for x in found:
                self.draw_poly(x, gate)
            placed.pins.setdefault(net, []).append(found[0])

        # Contacts, with supplies to their rails and signals to the M1 line between the bands
        columns_of = {}
        for x, (n_net, p_net) in diffusion:
            if n_net and p_net and n_net != p_net and n_net != "vss" and p_net != "vdd":
                raise ValueError(f"{gate.name}: one column holds two signals, {n_net} and {p_net}")
            if n_net:
                low, high = self.contacts(x, n_band, from_top=False)
                if n_net == "vss":
                    self.shape(METAL1, x - 0.08, 0, x + 0.08, high + 0.13)
                elif n_net == "vdd":
                    raise ValueError(f"{gate.name}: NMOS contact on vdd")
                else:
                    self.shape(METAL1, x - 0.08, low - 0.13, x + 0.08, Y_OUTPUT + 0.08)
                    columns_of.setdefault(n_net, []).append(x)
            if p_net:
                low, high = self.contacts(x, p_band, from_top=True)
                if p_net == "vdd":
                    self.shape(METAL1, x - 0.08, low - 0.13, x + 0.08, HEIGHT)
                elif p_net == "vss":
                    raise ValueError(f"{gate.name}: PMOS contact on vss")
                else:
                    self.shape(METAL1, x - 0.08, Y_OUTPUT - 0.08, x + 0.08, high + 0.13)
                    columns_of.setdefault(p_net, []).append(x)

        # One line a gate joins the columns of a signal. Its pin sits on the rightmost of them, so
        # that a jog to the next gate crosses none of this gate's own pads.
        lines = [net for net, found in columns_of.items() if len(set(found)) > 1]
        if len(lines) > 1:
            raise ValueError(f"{gate.name}: {', '.join(lines)} would share the M1 line")
        for net, found in columns_of.items():
            pin = max(found)
            self.shape(METAL1, min(found) - 0.08, Y_OUTPUT - 0.08, max(found) + 0.08, Y_OUTPUT + 0.08)
            self.shape(METAL1, pin - 0.08, Y_OUTPUT - 0.08, pin + 0.08, Y_INPUT)
            self.shape(METAL1, pin - 0.145, Y_INPUT - 0.16, pin + 0.145, Y_INPUT + 0.16)
            placed.pins.setdefault(net, []).append(pin)

    def draw_poly(self, x, gate):
        top = P_TOP + 0.18 if gate.wp else Y_INPUT + 0.15
        self.shape(GATPOLY, x - 0.065, 0.22, x + 0.065, top)
        if gate.ln != 0.13:
            self.shape(GATPOLY, x - gate.ln / 2, N_BOTTOM - 0.18, x + gate.ln / 2, N_BOTTOM + gate.wn + 0.18)
        if gate.lp != 0.13:
            self.shape(GATPOLY, x - gate.lp / 2, P_TOP - gate.wp - 0.18, x + gate.lp / 2, P_TOP + 0.18)
        self.square(GATPOLY, x, Y_INPUT, 0.30)
        self.square(CONT, x, Y_INPUT, 0.16)
        self.shape(METAL1, x - 0.145, Y_INPUT - 0.16, x + 0.145, Y_INPUT + 0.16)

    def draw_split(self, placed, x, n_net, p_net, p_band):
        """NMOS gate with its pad at Y_INPUT, PMOS gate with its pad at Y_SPLIT."""
        if p_band[0] < Y_SPLIT + 0.08 + 0.14:
            raise ValueError(f"{placed.gate.name}: the P band is too wide for a split gate")
        self.shape(GATPOLY, x - 0.065, 0.22, x + 0.065, Y_INPUT + 0.15)
        self.shape(GATPOLY, x - 0.065, Y_SPLIT - 0.15, x + 0.065, P_TOP + 0.18)
        for y in (Y_INPUT, Y_SPLIT):
            self.square(GATPOLY, x, y, 0.30)
            self.square(CONT, x, y, 0.16)
            self.shape(METAL1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        placed.pins.setdefault(n_net, []).append(x)
        placed.splits.setdefault(p_net, []).append(x)

    def contacts(self, x, band, from_top):
        count = max(1, int((band[1] - band[0] - 0.30) / CONTACT_STEP + 1e-9) + 1)
        ys = [band[1] - 0.15 - k * CONTACT_STEP if from_top else band[0] + 0.15 + k * CONTACT_STEP
              for k in range(count)]
        for y in ys:
            self.square(CONT, x, y, 0.16)
        return min(ys), max(ys)

    # RAILS AND TIES

    def draw_rails(self):
        width = self.width
        self.shape(METAL1, 0, -0.14, width, 0.14)
        self.shape(METAL1, 0, HEIGHT - 0.14, width, HEIGHT + 0.14)
        self.shape(ACTIV, 0.09, -0.15, width - 0.09, 0.15)
        self.shape(PSD, 0, -0.18, width, 0.18)
        self.shape(PSD, 0, PSD_EDGE, width, P_TOP + 0.30)
        self.shape(ACTIV, 0.09, HEIGHT - 0.15, width - 0.09, HEIGHT + 0.15)
        self.shape(NWELL, -0.30, NWELL_EDGE, width + 0.30, HEIGHT + 0.45)
        for column in range(1, int(round(width / PITCH)) + 1):
            for y in (0, HEIGHT):
                self.square(CONT, column * PITCH - PITCH / 2, y, 0.16)

    # ROUTING

    def route(self, tracks: dict, reach=None):
        """Joins each net's pads by M2 stubs to its M3 track at the given height.

        reach lists points (x, net) that a net's track must run to with no stub there, such as a
        block edge or the foot of an M4 line.
        """
        pads, splits = self.pads()
        for supply, rail in (("vdd", HEIGHT), ("vss", 0.0)):
            for x in pads.pop(supply, []):
                self.tie(x, rail)
        ends = {}
        for x, net in reach or []:
            ends.setdefault(net, []).append(x)
        for net in sorted(set(pads) | set(splits) | set(ends)):
            xs = pads.get(net, []) + splits.get(net, [])
            if net not in tracks:
                if len(xs) + len(ends.get(net, [])) > 1:
                    raise ValueError(f"net {net} has {len(xs)} pads and no track")
                continue
            y = tracks[net]
            for x in sorted(set(pads.get(net, []))):
                self.stub(x, Y_INPUT, y)
            for x in sorted(set(splits.get(net, []))):
                self.stub(x, Y_SPLIT, y)
            span = xs + ends.get(net, [])
            low, high = min(span), max(span)
            if high - low < 0.72:
                high = low + 0.72
            self.shape(METAL3, low - 0.145, y - 0.10, high + 0.145, y + 0.10)

    def tie(self, x, rail):
        """A gate pad held at a supply: M2 from the pad to the rail, with a Via1 at each end."""
        # The rail's via sits on an M1 tab inside the row, so that the M2 stops at the rail's
        # middle, short of a stub of the mirrored row beside it in the same column.
        inner = rail + (0.145 if rail < Y_INPUT else -0.145)
        self.shape(METAL1, x - 0.145, rail, x + 0.145, rail + (0.30 if rail < Y_INPUT else -0.30))
        self.square(VIA1, x, Y_INPUT, 0.19)
        self.square(VIA1, x, inner, 0.19)
        self.shape(METAL2, x - 0.10, min(inner, Y_INPUT) - 0.145, x + 0.10, max(inner, Y_INPUT) + 0.145)

    def pads(self):
        pads, splits = {}, {}
        for placed in self.placed:
            for net, xs in placed.pins.items():
                pads.setdefault(net, []).extend(xs)
            for net, xs in placed.splits.items():
                splits.setdefault(net, []).extend(xs)
        return pads, splits

    def stub(self, x, pad, y):
        """Via1 on the pad, M2 to the track, Via2. A split column's two stubs part at its pads."""
        self.square(VIA1, x, pad, 0.19)
        low, high = min(pad, y), max(pad, y)
        if high - low < 0.72 - 0.29:
            if y < pad:
                low = high - (0.72 - 0.29)
            else:
                high = low + 0.72 - 0.29
        self.shape(METAL2, x - 0.10, low - 0.145, x + 0.10, high + 0.145)
        self.square(VIA2, x, y, 0.19)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(PIN_NUMBER[layer], 25)).insert(db.DText(name, db.DTrans(x, self.y(y))))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.shape((PIN_NUMBER[layer], 2), x1, y1, x2, y2)
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def jog(row: Row, x1, x2):
    """M1 at the pad height from one pad to another, across columns with nothing there."""
    row.shape(METAL1, min(x1, x2) - 0.145, Y_INPUT - 0.16, max(x1, x2) + 0.145, Y_INPUT + 0.16)


class Block:
    """Rows stacked and mirrored in turn, their tracks joined across rows by M4 lines."""

    def __init__(self, layout: db.Layout, cell: db.Cell, count: int):
        self.layout = layout
        self.cell = cell
        self.rows = [Row(layout, cell, base=k * HEIGHT, mirror=bool(k % 2)) for k in range(count)]

    @property
    def width(self):
        return max(row.width for row in self.rows)

    def draw(self):
        width = max(row.cursor for row in self.rows)
        for row in self.rows:
            row.cursor = width
            row.draw()

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def route(self, ports: dict, fixed=None, clear=()):
        """Tracks for every net in each row, and an M4 line for a net on more than one row.

        ports maps a net to (row, side), side 'left', 'right' or 'both': its track reaches that
        edge of the block. fixed maps (row, net) to a track height that the net must take there.
        """
        fixed = fixed or {}
        width = self.width
        found = [row.pads() for row in self.rows]
        for pads, _ in found:
            pads.pop("vdd", None)
            pads.pop("vss", None)
        rows_of = {}
        for index, (pads, splits) in enumerate(found):
            for net in sorted(set(pads) | set(splits)):
                rows_of.setdefault(net, set()).add(index)
        for net, (index, _) in ports.items():
            rows_of.setdefault(net, set()).add(index)

        # M4 lines, each on its own half column
        taken, risers = [], {}
        for net in sorted(n for n, rows in rows_of.items() if len(rows) > 1):
            xs = sorted(x for pads, splits in found for x in pads.get(net, []) + splits.get(net, []))
            middle = xs[len(xs) // 2] if xs else width / 2
            candidates = sorted(((k + 0.5) * PITCH for k in range(int(width / PITCH))),
                                key=lambda x: abs(x - middle))
            x4 = next(x for x in candidates if all(abs(x - other) >= PITCH - 1e-9 for other in taken)
                      and not any(low < x < high for low, high in clear))
            taken.append(x4)
            risers[net] = x4

        heights = {}
        for index, (row, (pads, splits)) in enumerate(zip(self.rows, found)):
            spans = {}
            for net in sorted(rows_of):
                if index not in rows_of[net]:
                    continue
                xs = pads.get(net, []) + splits.get(net, [])
                if net in risers:
                    xs = xs + [risers[net]]
                if net in ports and ports[net][0] == index:
                    xs = xs + [x for x, side in ((0.0, "left"), (width, "right")) if ports[net][1] in (side, "both")]
                spans[net] = (min(xs), max(max(xs), min(xs) + 0.72))
            split_columns = {x for xs in splits.values() for x in xs}

            def allowed(net):
                # a stub from a split column's lower pad goes down, from its upper pad up
                down = any(x in split_columns for x in pads.get(net, []))
                up = bool(splits.get(net))
                return [y for y in TRACKS if not (down and y > Y_INPUT - 0.3) and not (up and y < Y_SPLIT + 0.3)]

            tracks = {}
            for net in sorted(spans, key=lambda n: ((index, n) not in fixed, spans[n][0])):
                low, high = spans[net]
                choices = [fixed[(index, net)]] if (index, net) in fixed else allowed(net)
                for y in choices:
                    clash = any(tracks[other] == y and low - 0.5 < spans[other][1] and spans[other][0] < high + 0.5
                                for other in tracks)
                    close = any(abs(tracks[other] - y) < 0.41 and low - 0.5 < spans[other][1]
                                and spans[other][0] < high + 0.5 for other in tracks if tracks[other] != y)
                    if not clash and not close:
                        tracks[net] = y
                        break
                else:
                    raise ValueError(f"row {index}: no free track for {net}")
            reach = [(risers[net], net) for net in spans if net in risers]
            reach += [(x, net) for net, (r, side) in ports.items() if r == index
                      for x, edge in ((0.0, "left"), (width, "right")) if side in (edge, "both")]
            row.route(tracks, reach)
            heights[index] = tracks

        for net, x4 in risers.items():
            ys = [self.rows[index].y(heights[index][net]) for index in sorted(rows_of[net])]
            for y in ys:
                self.shape(VIA3, x4 - 0.095, y - 0.095, x4 + 0.095, y + 0.095)
            self.shape(METAL4, x4 - 0.10, min(ys) - 0.145, x4 + 0.10, max(ys) + 0.145)
        return heights

    def net_label(self, net, heights):
        """A text on the net's track in the first row that has one, so that a flat extraction keeps
        the name where the netlist is not matched to the schematic."""
        for index, tracks in sorted(heights.items()):
            if net in tracks:
                row = self.rows[index]
                pads, splits = row.pads()
                x = min(pads.get(net, []) + splits.get(net, []))
                row.label(METAL3, net, x, tracks[net])
                return
        raise ValueError(f"no track of {net} to label")

    def port_label(self, net, index, side, heights):
        row = self.rows[index]
        y = heights[index][net]
        x1, x2 = (-0.145, 0.30) if side in ("left", "both") else (self.width - 0.30, self.width + 0.145)
        row.pin(METAL3, net, x1, y - 0.10, x2, y + 0.10)

    def rails(self):
        """Joins the rails of the rows by M2 at the block's two empty edge columns, and labels them."""
        top = len(self.rows) * HEIGHT
        for x, first in ((0.0, HEIGHT), (self.width - PITCH, 0.0)):
            ys = [y for y in (k * HEIGHT for k in range(len(self.rows) + 1)) if round((y - first) / HEIGHT) % 2 == 0]
            if len(ys) < 2:
                continue
            self.shape(METAL2, x - 0.10, min(ys) - 0.145, x + 0.10, max(ys) + 0.145)
            for y in ys:
                self.shape(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.shape(METAL1, x - 0.15, y - 0.14, x + 0.15, y + 0.14)
        row = self.rows[0]
        row.pin(METAL1, "vss", 0, -0.14, 0.5, 0.14)
        row.pin(METAL1, "vdd", 0, HEIGHT - 0.14, 0.5, HEIGHT + 0.14)
