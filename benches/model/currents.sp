tac8t model: read stack, keeper and sense trip against the RBL voltage

.csparam vsup={vdd}
vdd vdd 0 {vdd}

* RBL SWEEP
vrbl rbl 0 0

* READ STACK
* A cell holding a 1 with RWL at VDD and its write port idle. A DC sweep
* ignores .ic, so the stored state is given as a nodeset and checked in
* the results.
vstk rbl stk 0
xstk vdd vdd stk 0 vdd vdd 0 tac8t_cell
.nodeset v(xstk.q)={vdd} v(xstk.qb)=0

* STACK AGAINST RWL
* The same cell on a precharged RBL, for the RWL level at which the
* stack carries half of its full current.
vrwl rwl 0 0
von vdd on 0
xon vdd vdd on 0 rwl vdd 0 tac8t_cell
.nodeset v(xon.q)={vdd} v(xon.qb)=0

* KEEPER, gate at VSS as with the sense output low
vkeep rbl kp 0
xkeep kp 0 vdd tac8t_keeper

* SENSE INVERTER
xsense rbl sout vdd 0 tac8t_sense

.control
dc vrbl 0 $&vsup 1m
let i_stack = i(vstk)
let i_keeper = -i(vkeep)
let q = v(xstk.q)
write currents.raw v(rbl) v(sout) i_stack i_keeper q
dc vrwl 0 $&vsup 1m
let i_stack = i(von)
let q = v(xon.q)
write wordline.raw v(rwl) i_stack q
.endc

.end
