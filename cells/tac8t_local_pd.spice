.subckt tac8t_local_pd grbl sout ren vss

* LOCAL PULL-DOWN ONTO THE GLOBAL READ BITLINE
* The local sense output turns on the upper NMOS when its block reads a 1. Two 0.9 um devices in
* series pull about 40 fF of global bitline past the global trip in about 0.1 ns at ss 1.0 V
* -40 C, while one finger each keeps the local sense's load and the off leakage small.
xnpd grbl sout mid vss sg13_lv_nmos w=0.9u l=0.13u

* FOOTER
* Gated by the block's read enable (its select with RWL_EN timing): off in idle, precharge and
* writes, so that a clamped local bitline, whose sense output is high, never holds the global
* bitline low, and the global precharge restores at once (design review R33). Off in the
* unselected blocks, it also stacks their leakage under the pull-down.
xnft mid ren vss vss sg13_lv_nmos w=0.9u l=0.13u
.ends tac8t_local_pd
