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

* LEAKAGE OF FIFTEEN CELLS
* Unselected stacks holding a 1 on a precharged RBL, against which the
* keeper must hold a stored 0.
vleak vdd lk 0
xleak0 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak1 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak2 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak3 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak4 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak5 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak6 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak7 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak8 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak9 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak10 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak11 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak12 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak13 vdd vdd lk 0 0 vdd 0 tac8t_cell
xleak14 vdd vdd lk 0 0 vdd 0 tac8t_cell
.nodeset v(xleak0.q)={vdd} v(xleak0.qb)=0 v(xleak1.q)={vdd} v(xleak1.qb)=0 v(xleak2.q)={vdd} v(xleak2.qb)=0 v(xleak3.q)={vdd} v(xleak3.qb)=0 v(xleak4.q)={vdd} v(xleak4.qb)=0 v(xleak5.q)={vdd} v(xleak5.qb)=0 v(xleak6.q)={vdd} v(xleak6.qb)=0 v(xleak7.q)={vdd} v(xleak7.qb)=0 v(xleak8.q)={vdd} v(xleak8.qb)=0 v(xleak9.q)={vdd} v(xleak9.qb)=0 v(xleak10.q)={vdd} v(xleak10.qb)=0 v(xleak11.q)={vdd} v(xleak11.qb)=0 v(xleak12.q)={vdd} v(xleak12.qb)=0 v(xleak13.q)={vdd} v(xleak13.qb)=0 v(xleak14.q)={vdd} v(xleak14.qb)=0

.control
dc vrbl 0 $&vsup 1m
let i_stack = i(vstk)
let i_keeper = -i(vkeep)
let q = v(xstk.q)
let i_leak = i(vleak)
write currents.raw v(rbl) v(sout) i_stack i_keeper q i_leak
dc vrwl 0 $&vsup 1m
let i_stack = i(von)
let q = v(xon.q)
write wordline.raw v(rwl) i_stack q
.endc

.end
