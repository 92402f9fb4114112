from pathlib import Path

import klayout.db as db

from rows import Block, inverter, transmission

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_out_reg.gds"

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tac8t_out_reg")
block = Block(layout, cell, 3)
bottom, middle, top = block.rows

# ROWS
# Three rows in the width of a column. The master takes the sense output at the top, next to the
# column, and the pin driver sits at the foot, next to the macro edge.
top.add(inverter("xsi", "sen", "senb", 0.3, 0.6))
top.add(transmission("xm1", "sout", "m", "sen", "senb", 0.3, 0.3))
top.add(inverter("xm2", "m", "mb", 0.3, 0.6))

# weak feedback of the master, then the pass gate into the slave
middle.add(inverter("xm3", "mb", "mf", 0.15, 0.15))
middle.add(transmission("xm4", "mf", "m", "senb", "sen", 0.15, 0.15))
middle.add(transmission("xs1", "mb", "s", "senb", "sen", 0.3, 0.3))

# weak feedback of the slave and the pin driver
bottom.add(inverter("xs3", "dout", "sf", 0.15, 0.15))
bottom.add(transmission("xs4", "sf", "s", "sen", "senb", 0.15, 0.15))
bottom.add(inverter("xo", "s", "dout", 0.6, 1.2))
block.draw()

# SEN runs edge to edge, so that a strap along the row of registers can reach it. The write data
# of the column above passes through on M4 at 3.48 um of the register, so no M4 line of the
# register comes near.
ports = {"sen": (1, "both"), "sout": (2, "right"), "dout": (0, "right")}
heights = block.route(ports, clear=[(3.05, 4.1)])
for net, (index, side) in ports.items():
    block.port_label(net, index, side, heights)
for net in ("m", "s"):
    block.net_label(net, heights)
block.rails()

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
