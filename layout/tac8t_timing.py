from pathlib import Path

import klayout.db as db

from rows import PITCH, Block, Gate, interleave, inverter, loads, nand, nor

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "tac8t_timing.gds"

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tac8t_timing")
block = Block(layout, cell, 4)
enables, replica, ending, precharge = block.rows

# CLOCK BUFFER, DELAYED CLOCKS AND THE ENABLES THAT THE CLOCK TIMES
enables.add(inverter("xck1", "clk", "ckb", 0.5, 1.0))
enables.add(inverter("xck2", "ckb", "c", 1.0, 2.0, fingers=2))
enables.add(inverter("xcd1", "c", "cdb", 0.3, 0.6))
enables.add(inverter("xcd2", "cdb", "c_d", 0.3, 0.6))
enables.add(inverter("xcd3", "c_d", "cddb", 0.3, 0.6))
enables.add(inverter("xcd4", "cddb", "c_dd", 0.5, 1.0))
enables.add(nand("xrn", ["c_dd", "read_q"], "rwlb", 0.9, 1.0))
enables.add(inverter("xri", "rwlb", "rwl_en", 1.5, 3.0, fingers=3))
enables.add(nand("xwn2", ["c_dd", "write_q"], "wwlb", 0.9, 1.0))
enables.add(inverter("xwi", "wwlb", "wwl_en", 1.5, 3.0, fingers=3))
enables.add(nand("xsn", ["c", "read_q"], "senb", 0.9, 1.0))
enables.add(inverter("xsi", "senb", "sen", 1.5, 3.0, fingers=3))

# FAR-END WORDLINE REPLICA
# The row driver's gates at its own sizes, then the sixteen RA gates of a wordline and the
# detector, whose PMOS is long and narrow for a low trip. The wire itself is drawn by the core.
replica.add(nor("xrpo", ["rwl_en", "wwl_en"], "repdn", 0.3, 0.6))
replica.add(inverter("xrpi", "repdn", "repd", 0.3, 0.6))
replica.add(nand("xrep.xr.nand", ["vdd", "vdd", "repd"], "rep_n_r", 0.9, 0.45))
replica.add(inverter("xrep.xr.inv", "rep_n_r", "rep_near", 0.8, 1.6, fingers=2))
replica.add(nand("xrep.xw.nand", ["vdd", "vdd", "vss"], "rep_n_w", 0.9, 0.45))
replica.add(inverter("xrep.xw.inv", "rep_n_w", "rep_dummy", 0.8, 1.6, fingers=2))
replica.add(loads("xrg", "rep_far", 0.6, 16))
replica.add(Gate("xrd", interleave(["vss", "repn"], ["vdd", "repn"], ["rep_far"]), 0.9, 0.15, "repn",
                 lp=0.26, pitch=0.52))
replica.add(inverter("xrdi", "repn", "rep", 0.3, 0.6))

# END OF THE LOW PHASE, LATCH OPEN AND WRITE DRIVER ENABLE
ending.add(nor("xeo", ["c", "rep"], "endokn_b", 0.3, 0.6))
ending.add(inverter("xei", "endokn_b", "endokn", 0.3, 0.6))
ending.add(inverter("xen", "endokn", "endok", 0.3, 0.6))
ending.add(nor("xop", ["clk", "rep", "wd_en"], "open", 0.6, 1.4))
ending.add(nor("xwo", ["c_d", "rep"], "wdo_b", 0.3, 0.6))
ending.add(inverter("xwa.xi", "wdo_b", "wa_b", 0.3, 0.6))
ending.add(nand("xwa.xg", ["wa_b", "write_q"], "wdnb", 0.6, 0.6))
ending.add(inverter("xwd1", "wdnb", "wd_en", 1.5, 3.0, fingers=3))

# BITLINE PRECHARGE AND IDLE CLAMP
precharge.add(inverter("xwn", "write_q", "writen", 0.3, 0.6))
precharge.add(nor("xpwn", ["writen", "endok"], "prewb", 0.3, 0.6))
precharge.add(inverter("xpw1", "prewb", "prew1", 0.5, 1.0))
precharge.add(inverter("xpw2", "prew1", "pre_w_n", 1.5, 3.0, fingers=3))
precharge.add(nand("xra", ["endokn", "read_q"], "racn", 0.6, 0.6))
precharge.add(nand("xpr", ["racn", "men_q"], "prer", 0.6, 0.6))
precharge.add(inverter("xpr1", "prer", "prer1", 0.6, 1.2))
precharge.add(inverter("xpr2", "prer1", "pre_r_n", 1.5, 3.0, fingers=3))
precharge.add(inverter("xcl1", "men_q", "menb", 0.3, 0.6))
precharge.add(inverter("xcl2", "menb", "menbb", 0.3, 0.6))
precharge.add(inverter("xcl3", "menbb", "rbl_clamp", 0.6, 1.2))
block.draw()

# PORTS
# Inputs enter at the left, the enables leave at the right toward the array.
ports = {
    "clk": (0, "left"), "read_q": (0, "left"), "write_q": (3, "left"), "men_q": (3, "left"),
    "rwl_en": (0, "right"), "wwl_en": (0, "right"), "sen": (0, "right"),
    "rep_near": (1, "right"), "rep_far": (1, "right"),
    "open": (2, "right"), "wd_en": (2, "right"),
    "pre_w_n": (3, "right"), "pre_r_n": (3, "right"), "rbl_clamp": (3, "right"),
}
heights = block.route(ports)
for net, (index, side) in ports.items():
    block.port_label(net, index, side, heights)
block.rails()

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
