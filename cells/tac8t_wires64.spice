* Estimated wire loads of tac8t_64, whose periphery is not drawn, at about 0.13 fF/um on a
* minimum-width line including coupling. The 64-row columns come from their extraction, which
* holds the bitlines, the wordline segment over each column and the risers of the shared lines.

* CONTROL LINE ACROSS THE SIXTEEN COLUMNS, about 106 um at the 6.6 um column pitch
.subckt tac8t_wire_across64 n
cline n 0 14f
.ends tac8t_wire_across64

* BLOCK READ ENABLE, across the columns and along the block's sixteen row drivers, about 150 um
.subckt tac8t_wire_block n
cline n 0 20f
.ends tac8t_wire_block

* PREDECODE LINE ALONG THE SIXTY-FOUR ROW DRIVERS, about 180 um
.subckt tac8t_wire_decode n
cline n 0 23f
.ends tac8t_wire_decode

* WORDLINE FROM ITS ROW DRIVER TO THE FIRST COLUMN, about 20 um
.subckt tac8t_wire_stub n
cline n 0 3f
.ends tac8t_wire_stub

* REPLICA WORDLINE
* The wire of a real read wordline across the sixteen columns, 1.3 fF a column as the 64-row
* column's extraction gives it.
.subckt tac8t_wire_replica near far
cnear near 0 10f
rwire near far 25
cfar far 0 11f
.ends tac8t_wire_replica

* OPEN FROM THE CORE TO THE ROOT OF THE CONTROL'S CLOCK TREE, about 35 um
.subckt tac8t_wire_along64 n
cline n 0 4.5f
.ends tac8t_wire_along64
