import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)

LU_B_LIMIT_UM = 20.0
DISC_SIDES = 256


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class SpaceRule:
    name: str
    space_um: float
    width_um: float  # line must be wider than this
    run_um: float  # parallel run must exceed this


@dataclass(frozen=True)
class Metal:
    name: str
    layer: tuple[int, int]
    rules: tuple[SpaceRule, ...]  # first rule sets the wide line of the space figure
    reach_um: float  # search range for the smallest space
    excluded: tuple[tuple[int, int], ...] = ()


def thin_metal(number: int, layer: tuple[int, int]) -> Metal:
    if number == 1:
        wide = SpaceRule("M1.e", 0.22, 0.3, 1.0)
    else:
        wide = SpaceRule(f"M{number}.e", 0.24, 0.39, 1.0)
    very_wide = SpaceRule(f"M{number}.f", 0.6, 10.0, 10.0)
    return Metal(f"metal{number}", layer, (wide, very_wide), 2.0)


METALS = (
    thin_metal(1, (8, 0)),
    thin_metal(2, (10, 0)),
    thin_metal(3, (30, 0)),
    thin_metal(4, (50, 0)),
    thin_metal(5, (67, 0)),
    Metal("topmetal2", (134, 0), (SpaceRule("TM2.bR", 5.0, 5.0, 50.0),), 20.0, excluded=(IND,)),
)


# LAYOUT

def load(path: str, top: str | None = None) -> tuple[db.Layout, db.Cell]:
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable ({error})") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top}")
        return layout, cell
    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise LayoutError(f"{path}: no cells")
    if len(tops) > 1:
        raise LayoutError(f"{path}: {len(tops)} top cells ({', '.join(tops)}), name one")
    return layout, layout.top_cell()


def shapes(layout: db.Layout, cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def um(layout: db.Layout, value: float) -> int:
    return round(value / layout.dbu)


# LATCH-UP LU.b

# Derived as in the kit's deck (ihp-sg13g2.drc):
#   pwell = chip not NWell, not PWell:block, not a 1 nm rim inside each DigiSub edge
#   N+ area = Activ not (pSD or nSD:block), and pwell
#   substrate tie = Activ and pSD, and pwell
# The deck grows the ties by 20 um in 0.5 um octagon steps and flags whole N+
# polygons that miss them. We measure the farthest point of any N+ area from
# the nearest tie instead, which is the rule as written and also catches a long
# strip with only one end near a tie.

def disc(radius: int) -> db.Polygon:
    # Circumscribe the circle and put edge midpoints on the axes, so the grown
    # tie never falls short and is exact along x and y.
    corner = radius / math.cos(math.pi / DISC_SIDES)
    points = []
    for step in range(DISC_SIDES):
        angle = (step + 0.5) * 2 * math.pi / DISC_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layout: db.Layout, cell: db.Cell) -> tuple[float, int]:
    activ = shapes(layout, cell, ACTIV)
    digisub = shapes(layout, cell, DIGISUB)
    outside_pwell = (
        shapes(layout, cell, NWELL)
        + shapes(layout, cell, PWELL_BLOCK)
        + (digisub - digisub.sized(-um(layout, 0.001)))
    )
    psd = shapes(layout, cell, PSD)
    n_area = ((activ - (psd + shapes(layout, cell, NSD_BLOCK))) - outside_pwell).merged()
    ties = ((activ & psd) - outside_pwell).merged()
    if n_area.is_empty():
        raise LayoutError("no N+ Activ outside NWell, LU.b has nothing to measure")
    if ties.is_empty():
        raise LayoutError("N+ Activ present but no substrate tie (pSD Activ outside NWell)")

    def beyond(distance: int) -> db.Region:
        return n_area - ties.minkowski_sum(disc(distance)).merged()

    # bisect on the grown tie down to one database unit
    near, far = 0, math.ceil((n_area + ties).bbox().perimeter() / 2)
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(middle).is_empty():
            far = middle
        else:
            near = middle

    outliers = beyond(um(layout, LU_B_LIMIT_UM))
    violations = n_area.interacting(outliers).count()
    return far * layout.dbu, violations


# WIDE-METAL SPACE

def wide_spaces(metal_shapes: db.Region, lines: db.Region, distance: int, run: int) -> list[db.EdgePair]:
    # Check the metal against itself and keep pairs that face a wide line over
    # the run. A separation check of the metal against its own wide part, as in
    # the kit's deck, is shielded by the coincident edges and misses the space
    # between two wide lines.
    line_edges = lines.edges()
    pairs = metal_shapes.space_check(distance, False, db.Region.Projection, None, run + 1, None, True)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            beside = db.Edges(edge) & line_edges
            if sum(part.length() for part in beside.each()) > run:
                found.append(pair)
                break
    return found


def metal_space(layout: db.Layout, cell: db.Cell, metal: Metal) -> tuple[int, float | None, int]:
    metal_shapes = shapes(layout, cell, metal.layer)
    checked = metal_shapes
    for layer in metal.excluded:
        checked = checked - shapes(layout, cell, layer)

    def wide(rule: SpaceRule) -> db.Region:
        half = um(layout, rule.width_um / 2)
        return checked.sized(-half).sized(half).merged()

    first = metal.rules[0]
    lines = wide(first)
    nearest = wide_spaces(metal_shapes, lines, um(layout, metal.reach_um), um(layout, first.run_um))
    smallest = min((pair.distance() for pair in nearest), default=None)
    if smallest is not None:
        smallest *= layout.dbu

    violations = 0
    for rule in metal.rules:
        violations += len(
            wide_spaces(metal_shapes, wide(rule), um(layout, rule.space_um), um(layout, rule.run_um))
        )
    return lines.count(), smallest, violations


# REPORT

def measure(path: str, top: str | None = None) -> tuple[dict[str, float], list[str]]:
    layout, cell = load(path, top)
    figures: dict[str, float] = {}
    notes = []

    figures["lu_b_max_um"], figures["lu_b_violations"] = lu_b(layout, cell)

    for metal in METALS:
        lines, smallest, violations = metal_space(layout, cell, metal)
        figures[f"{metal.name}_wide_lines"] = lines
        if lines == 0:
            notes.append(f"{metal.name}: no line wider than {metal.rules[0].width_um} um")
        elif smallest is None:
            notes.append(f"{metal.name}: no neighbour within {metal.reach_um} um of a wide line")
        else:
            figures[f"{metal.name}_wide_space_um"] = smallest
        figures[f"{metal.name}_wide_violations"] = violations
    return figures, notes


def main(argv: list[str]) -> int:
    if len(argv) not in (2, 3):
        print("usage: python3 -m tac8t.layout_rules GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        figures, notes = measure(argv[1], argv[2] if len(argv) == 3 else None)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"# {note}", file=sys.stderr)
    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
