* Estimated wire loads outside the drawn core. Every wire inside the core
* comes from its extraction.

* OPEN FROM THE CORE TO THE ROOT OF THE CONTROL'S CLOCK TREE, about 35 um
.subckt tac8t_wire_along n
cline n 0 4.5f
.ends tac8t_wire_along
