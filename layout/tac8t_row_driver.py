from pathlib import Path

import klayout.db as db

from rows import METAL1, METAL3, HEIGHT, Row, inverter, jog, nand

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_row_driver.gds"

# TRACKS
# The driver covers a pair of cell rows and drives the lower one. Its wordlines leave at the
# heights of that row's RWL and WWL. The driver of the other row of the pair is this drawing
# mirrored, and its wordlines pass over this one, so the inputs keep clear of 2.485 and 3.40.
TRACKS = {"ph": 0.38, "rwl": 0.80, "rwl_en": 1.25, "wwl": 1.715, "wwl_en": 2.94, "pl": 3.83}
INPUTS = ("pl", "ph", "rwl_en", "wwl_en")

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tac8t_row_driver")
row = Row(layout, cell)

# GATES
# NAND3 with the enable next to the output, then the wordline inverter in two fingers.
gates = {}
for line in ("r", "w"):
    gates[f"nand_{line}"] = row.add(nand(f"x{line}.nand", ["pl", "ph", f"{line}wl_en"], f"n_{line}", 0.9, 0.45))
    gates[f"inv_{line}"] = row.add(inverter(f"x{line}.inv", f"n_{line}", f"{line}wl", 0.8, 1.6, fingers=2))
row.draw()

# NAND TO INVERTER, on M1 at the pad height
for line in ("r", "w"):
    jog(row, gates[f"nand_{line}"].pins[f"n_{line}"][0], gates[f"inv_{line}"].pins[f"n_{line}"][0])
    for placed in (gates[f"nand_{line}"], gates[f"inv_{line}"]):
        del placed.pins[f"n_{line}"]

# INPUTS FROM THE LEFT EDGE, WORDLINES TO THE RIGHT EDGE
width = row.width
row.route(TRACKS, reach=[(0.0, name) for name in INPUTS] + [(width, name) for name in ("rwl", "wwl")])
for name in INPUTS:
    row.pin(METAL3, name, -0.145, TRACKS[name] - 0.10, 0.30, TRACKS[name] + 0.10)
for name in ("rwl", "wwl"):
    row.pin(METAL3, name, width - 0.30, TRACKS[name] - 0.10, width + 0.145, TRACKS[name] + 0.10)
row.pin(METAL1, "vss", 0, -0.14, 0.5, 0.14)
row.pin(METAL1, "vdd", 0, HEIGHT - 0.14, 0.5, HEIGHT + 0.14)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
