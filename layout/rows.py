"""Gate rows of the periphery: static CMOS gates on a 0.48 um column grid in rows of 4.2 um."""

from dataclasses import dataclass, field

import klayout.db as db

# LAYERS
ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = \
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)
PIN_NUMBER = {METAL1: 8, METAL2: 10, METAL3: 30}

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
Y_INPUT = 2.06          # pads of the inputs and of the output pin, clear of the P band (Cnt.e)
CONTACT_STEP = 0.34
TRACKS = (0.38, 0.80, 1.25, 1.715, 2.485, 2.94, 3.40, 3.83)


@dataclass
class Gate:
    """One static gate: poly columns (inputs) between diffusion columns.

    columns alternates diffusion and poly, starting and ending with diffusion. A diffusion column
    is a pair (N net, P net); None leaves a series node uncontacted. A poly column is its input net.
    """
    name: str
    columns: list
    wn: float
    wp: float
    output: str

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


def nor(name, inputs, y, wn, wp):
    """Series PMOS from VDD to the output, inputs listed from the VDD end."""
    k = len(inputs)
    n_nets = ["vss" if j % 2 == 0 else y for j in range(k + 1)]
    p_nets = ["vdd"] + [None] * (k - 1) + [y]
    return Gate(name, interleave(n_nets, p_nets, inputs), wn, wp, y)


@dataclass
class Placed:
    gate: Gate
    first: int           # column index of the gate's first diffusion column
    pins: dict = field(default_factory=dict)    # net: [x, ...] of M1 pads at Y_INPUT


class Row:
    """Gates placed left to right in one row, one empty column between neighbours."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell
        self.placed = []
        self.next_column = 1

    def shape(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.shape(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def x(self, column):
        return column * PITCH

    def add(self, gate: Gate):
        placed = Placed(gate, self.next_column)
        self.placed.append(placed)
        self.next_column += len(gate.columns) + 1
        return placed

    @property
    def width(self):
        return self.x(self.next_column)

    # DEVICES

    def draw(self):
        for placed in self.placed:
            self.draw_gate(placed)
        self.draw_rails()

    def draw_gate(self, placed: Placed):
        gate = placed.gate
        if gate.wn > N_MAX + 1e-9 or gate.wp > P_MAX + 1e-9:
            raise ValueError(f"{gate.name}: finger width {gate.wn}/{gate.wp} exceeds the row's bands")
        x_first = self.x(placed.first)
        x_last = self.x(placed.first + len(gate.columns) - 1)
        n_band = (N_BOTTOM, N_BOTTOM + gate.wn)
        p_band = (P_TOP - gate.wp, P_TOP)
        self.shape(ACTIV, x_first - 0.15, n_band[0], x_last + 0.15, n_band[1])
        self.shape(ACTIV, x_first - 0.15, p_band[0], x_last + 0.15, p_band[1])

        # Fingers of one input are tied in poly below the N band, and keep one pad as the pin
        fingers = {}
        for index, column in enumerate(gate.columns):
            if index % 2:
                fingers.setdefault(column, []).append(self.x(placed.first + index))
        for net, xs in fingers.items():
            if len(xs) > 1:
                self.shape(GATPOLY, min(xs) - 0.065, 0.22, max(xs) + 0.065, 0.35)
            for x in xs:
                self.draw_poly(x, net)
            placed.pins.setdefault(net, []).append(xs[0])

        joined, pin = [], None
        for index, column in enumerate(gate.columns):
            x = self.x(placed.first + index)
            if index % 2:
                continue
            n_net, p_net = column
            for net, band, supply in ((n_net, n_band, "vss"), (p_net, p_band, "vdd")):
                if net not in (None, supply, gate.output):
                    raise ValueError(f"{gate.name}: contact on {net}, neither {supply} nor the output")
            if n_net:
                low, high = self.contacts(x, n_band, from_top=False)
                if n_net == "vss":
                    self.shape(METAL1, x - 0.08, 0, x + 0.08, high + 0.13)
                else:
                    self.shape(METAL1, x - 0.08, low - 0.13, x + 0.08, Y_OUTPUT + 0.08)
                    joined.append(x)
            if p_net:
                low, high = self.contacts(x, p_band, from_top=True)
                if p_net == "vdd":
                    self.shape(METAL1, x - 0.08, low - 0.13, x + 0.08, HEIGHT)
                else:
                    self.shape(METAL1, x - 0.08, Y_OUTPUT - 0.08, x + 0.08, high + 0.13)
                    joined.append(x)

        # The pin sits on the rightmost output column, so that a jog to the next gate crosses
        # none of this gate's own pads.
        pin = max(joined)
        self.shape(METAL1, min(joined) - 0.08, Y_OUTPUT - 0.08, max(joined) + 0.08, Y_OUTPUT + 0.08)
        self.shape(METAL1, pin - 0.08, Y_OUTPUT - 0.08, pin + 0.08, Y_INPUT)
        self.shape(METAL1, pin - 0.145, Y_INPUT - 0.16, pin + 0.145, Y_INPUT + 0.16)
        placed.pins.setdefault(gate.output, []).append(pin)

    def draw_poly(self, x, net):
        self.shape(GATPOLY, x - 0.065, 0.22, x + 0.065, P_TOP + 0.18)
        self.square(GATPOLY, x, Y_INPUT, 0.30)
        self.square(CONT, x, Y_INPUT, 0.16)
        self.shape(METAL1, x - 0.145, Y_INPUT - 0.16, x + 0.145, Y_INPUT + 0.16)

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
        for column in range(1, self.next_column):
            for y in (0, HEIGHT):
                self.square(CONT, self.x(column) - PITCH / 2, y, 0.16)

    # ROUTING

    def route(self, tracks: dict, reach=None):
        """Joins each net's pads by M2 stubs to its M3 track at the given height.

        reach lists points (x, net) that a net's track must run to with no stub there, such as a
        block edge.
        """
        pads = {}
        for placed in self.placed:
            for net, xs in placed.pins.items():
                pads.setdefault(net, []).extend(xs)
        ends = {}
        for x, net in reach or []:
            ends.setdefault(net, []).append(x)
        for net in set(pads) | set(ends):
            xs = pads.get(net, [])
            if net not in tracks:
                if len(xs) + len(ends.get(net, [])) > 1:
                    raise ValueError(f"net {net} has {len(xs)} pads and no track")
                continue
            y = tracks[net]
            for x in sorted(set(xs)):
                self.stub(x, y)
            span = xs + ends.get(net, [])
            low, high = min(span), max(span)
            if high - low < 0.72:
                high = low + 0.72
            self.shape(METAL3, low - 0.145, y - 0.10, high + 0.145, y + 0.10)

    def stub(self, x, y):
        self.square(VIA1, x, Y_INPUT, 0.19)
        low, high = min(Y_INPUT, y), max(Y_INPUT, y)
        if high - low < 0.72 - 0.29:
            high = low + 0.72 - 0.29
        self.shape(METAL2, x - 0.10, low - 0.145, x + 0.10, high + 0.145)
        self.square(VIA2, x, y, 0.19)

    def label(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(PIN_NUMBER[layer], 25)).insert(db.DText(name, db.DTrans(x, y)))

    def pin(self, layer, name, x1, y1, x2, y2):
        self.shape((PIN_NUMBER[layer], 2), x1, y1, x2, y2)
        self.label(layer, name, (x1 + x2) / 2, (y1 + y2) / 2)


def jog(row: Row, x1, x2):
    """M1 at the pad height from one pad to another, across columns with nothing there."""
    row.shape(METAL1, min(x1, x2) - 0.145, Y_INPUT - 0.16, max(x1, x2) + 0.145, Y_INPUT + 0.16)
