* Estimated wire loads, replaced by extraction once a block is drawn.
* The estimates assume a 3.0 um column pitch and a 2.0 um row pitch,
* with about 0.13 fF/um on a minimum-width line including coupling.

* WORDLINE, 48 um of Metal3 across sixteen columns
.subckt tac8t_wire_wordline near far
cnear near 0 3f
rwire near far 25
cfar far 0 3f
.ends tac8t_wire_wordline

* BITLINES, 32 um of Metal2 each plus the run to the periphery
.subckt tac8t_wire_bitlines wbl wblb rbl
cwbl wbl 0 5f
cwblb wblb 0 5f
crbl rbl 0 5f
.ends tac8t_wire_bitlines

* CONTROL LINE ACROSS THE COLUMNS, about 55 um of Metal1 or Metal2
.subckt tac8t_wire_across n
cline n 0 7f
.ends tac8t_wire_across

* LINE ALONG THE ROWS, about 35 um
.subckt tac8t_wire_along n
cline n 0 4.5f
.ends tac8t_wire_along
