* Estimated wire loads between the blocks, at about 0.13 fF/um on a
* minimum-width line including coupling. The bitlines are drawn with the
* column and come from its extraction.

* WORDLINE, about 106 um of Metal3 across sixteen columns at 6.6 um
* Each column's extraction already holds its share of the wordline's
* capacitance, so the 6 fF here is kept as margin on top of it.
.subckt tac8t_wire_wordline near far
cnear near 0 3f
rwire near far 25
cfar far 0 3f
.ends tac8t_wire_wordline

* CONTROL LINE ACROSS THE COLUMNS, about 55 um of Metal1 or Metal2
.subckt tac8t_wire_across n
cline n 0 7f
.ends tac8t_wire_across

* LINE ALONG THE ROWS, about 35 um
.subckt tac8t_wire_along n
cline n 0 4.5f
.ends tac8t_wire_along
