from pathlib import Path

import klayout.db as db

from rows import METAL1, METAL3, HEIGHT, Row, inverter, jog, nand

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_predecoder.gds"

# TRACKS
# Both address bits and their complements run the length of the block, the four lines leave at
# its right edge.
TRACKS = {"a1b": 0.38, "a0b": 0.80, "a1": 1.25, "a0": 1.715, "p0": 2.485, "p1": 2.94, "p2": 3.40, "p3": 3.83}
LINES = {"p0": ("a1b", "a0b"), "p1": ("a1b", "a0"), "p2": ("a1", "a0b"), "p3": ("a1", "a0")}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tac8t_predecoder")
row = Row(layout, cell)

row.add(inverter("xi1", "a1", "a1b", 0.3, 0.6))
row.add(inverter("xi0", "a0", "a0b", 0.3, 0.6))

# NAND2 AND INVERTER FOR EACH LINE, the second input of the schematic at the VSS end
pairs = []
for number, (line, (a, b)) in enumerate(LINES.items()):
    gate = row.add(nand(f"xd{number}.nand", [b, a], f"n{number}", 0.6, 0.6))
    driver = row.add(inverter(f"xd{number}.inv", f"n{number}", line, 0.6, 1.2))
    pairs.append((gate, driver, f"n{number}"))
row.draw()

for gate, driver, net in pairs:
    jog(row, gate.pins[net][0], driver.pins[net][0])
    del gate.pins[net], driver.pins[net]

width = row.width
row.route(TRACKS, reach=[(0.0, "a1"), (0.0, "a0")] + [(width, line) for line in LINES])
for name in ("a1", "a0"):
    row.pin(METAL3, name, -0.145, TRACKS[name] - 0.10, 0.30, TRACKS[name] + 0.10)
for name in LINES:
    row.pin(METAL3, name, width - 0.30, TRACKS[name] - 0.10, width + 0.145, TRACKS[name] + 0.10)
row.pin(METAL1, "vss", 0, -0.14, 0.5, 0.14)
row.pin(METAL1, "vdd", 0, HEIGHT - 0.14, 0.5, HEIGHT + 0.14)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
