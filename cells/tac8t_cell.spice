* HALF CELL
* Junction areas are for a mirrored pair. Bitline and supply contacts are shared with the
* neighbour, so half of each is counted. Contacted ends are 0.34 um long, shared-poly nodes 0.2 um,
* and ends of devices under 0.30 um widen to 0.30 um for the contact.
.subckt tac8t_half out in bl wwl vdd vss
XPU out in vdd vdd sg13_lv_pmos w=0.15u l=0.30u
+ ad=0.102p pd=1.28u as=0.051p ps=0.64u          $ min width, long L so PG wins at sf -40 C
XPD out in vss vss sg13_lv_nmos w=0.30u l=0.13u
+ ad=0.03p pd=0.5u as=0.051p ps=0.64u            $ narrowest contacted width, no read through the write port
XPG bl wwl out vss sg13_lv_nmos w=0.30u l=0.13u
+ ad=0.051p pd=0.64u as=0.03p ps=0.5u            $ as wide as PD for write margin at sf 1.0 V
.ends tac8t_half

* READ STACK
.subckt tac8t_read_port rbl rwl q vss
XRA rbl rwl mid vss sg13_lv_nmos w=0.60u l=0.13u
+ ad=0.102p pd=0.94u as=0.06p ps=0.8u            $ gate area of two PGs, so RWL loads like WWL
XRD mid q vss vss sg13_lv_nmos w=0.20u l=0.13u
+ ad=0.02p pd=0.4u as=0.051p ps=0.64u            $ stack current equal to PG plus PD at tt 1.2 V
.ends tac8t_read_port

* BIT CELL
.subckt tac8t_cell wbl wblb rbl wwl rwl vdd vss
xleft q qb wbl wwl vdd vss tac8t_half
xright qb q wblb wwl vdd vss tac8t_half
xread rbl rwl q vss tac8t_read_port
.ends tac8t_cell
