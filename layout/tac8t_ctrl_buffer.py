from pathlib import Path

import klayout.db as db

from rows import METAL1, METAL3, HEIGHT, Row, inverter, jog

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_ctrl_buffer.gds"
TRACKS = {"in": 1.25, "out": 2.94}

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tac8t_ctrl_buffer")
row = Row(layout, cell)

first = row.add(inverter("xn1", "in", "mid", 0.5, 1.0))
second = row.add(inverter("xn2", "mid", "out", 2.0, 4.0, fingers=4))
row.draw()
jog(row, first.pins["mid"][0], second.pins["mid"][0])
del first.pins["mid"], second.pins["mid"]

width = row.width
row.route(TRACKS, reach=[(0.0, "in"), (width, "out")])
row.pin(METAL3, "in", -0.145, TRACKS["in"] - 0.10, 0.30, TRACKS["in"] + 0.10)
row.pin(METAL3, "out", width - 0.30, TRACKS["out"] - 0.10, width + 0.145, TRACKS["out"] + 0.10)
row.pin(METAL1, "vss", 0, -0.14, 0.5, 0.14)
row.pin(METAL1, "vdd", 0, HEIGHT - 0.14, 0.5, HEIGHT + 0.14)

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
