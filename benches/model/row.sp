tac8t model: row driver from RWL_EN into a read wordline of sixteen cells

* The delay is taken to the RWL level at which the read stack carries
* half of its full current. Before that point the stack draws about as
* much charge as it falls short of after it, so the RBL term can start
* there at the full current.

.param rwl_en_edge=0.1n
.param c_wordline_drawn=20f
.param rwl_level=0.6
.csparam level={rwl_level}
.csparam vsup={vdd}
vdd vdd 0 {vdd}

* WORDLINE ENABLE
* A straight ramp with the 10 to 90% edge of RWL_EN from the timing bench
venable rwl_en 0 pwl(0 0 1n 0 {1n + rwl_en_edge/0.8} {vdd})

xrow vdd vdd rwl_en 0 rwld wwld vdd 0 tac8t_row_driver

* WORDLINE
* Sixteen cells with precharged bitlines, word 15 holding 0x8000 as in
* the read bench. The wire is the estimate of the macro plus the
* wordline capacitance of the drawn columns.
.include $ROOT/cells/tac8t_wires.spice
xwire rwld rwl tac8t_wire_wordline
cdrawn rwl 0 {c_wordline_drawn}
xcell0 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell1 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell2 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell3 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell4 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell5 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell6 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell7 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell8 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell9 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell10 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell11 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell12 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell13 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell14 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
xcell15 vdd vdd vdd 0 rwl vdd 0 tac8t_cell
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)={vdd} v(xcell15.qb)=0

.tran 2p 4n

.control
run
let half = vsup/2
meas tran t_wordline trig v(rwl_en) val=half rise=1 targ v(rwl) val=level rise=1
let row_ns = t_wordline*1e9
echo "row_ns = $&row_ns"
.endc

.end
