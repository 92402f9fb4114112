tac8t model: RBL capacitance of one column between VDD and the sense trip

.param v_trip=0.78
.param ramp=0.5n
.csparam vsup={vdd}
.csparam vtrip={v_trip}
.csparam tramp={ramp}
vdd vdd 0 {vdd}
vsen sen 0 {vdd}

* RBL DOWN TO THE TRIP AND BACK
* The keeper and leakage currents follow the RBL voltage, so they draw
* about the same charge on both ramps and cancel in the difference.
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} {v_trip} {2n + ramp} {v_trip}
+ {2n + 2*ramp} {vdd} {3n + 2*ramp} {vdd})

* COLUMN AS IN A READ OF WORD 15
* WBL precharge on, RBL precharge, clamp and write driver off. RWL15
* stays low, so the selected stack draws no current during the ramps.
xcol vdd vdd rbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 sout vdd 0 tac8t_column
xout sout sen dout vdd 0 tac8t_out_reg
cdout dout 0 10f

* STORED DATA
* Column 15 of the read bench: word 15 holds a 1, the others a 0. The
* column is the flat extraction, so its cell nodes are named xcellK_q.
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd}
.ic v(xcol.xcell1_q)=0 v(xcol.xcell1_qb)={vdd}
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd}
.ic v(xcol.xcell3_q)=0 v(xcol.xcell3_qb)={vdd}
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd}
.ic v(xcol.xcell5_q)=0 v(xcol.xcell5_qb)={vdd}
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd}
.ic v(xcol.xcell7_q)=0 v(xcol.xcell7_qb)={vdd}
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd}
.ic v(xcol.xcell9_q)=0 v(xcol.xcell9_qb)={vdd}
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd}
.ic v(xcol.xcell11_q)=0 v(xcol.xcell11_qb)={vdd}
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd}
.ic v(xcol.xcell13_q)=0 v(xcol.xcell13_qb)={vdd}
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd}
.ic v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0
.ic v(xout.m)=0 v(xout.mb)={vdd} v(xout.mf)=0 v(xout.s)=0 v(xout.sf)=0 v(dout)={vdd}

.tran 1p {3n + 2*ramp}

.control
run
let fall_from = 1e-9
let fall_to = 1e-9 + tramp
let rise_from = 2e-9 + tramp
let rise_to = 2e-9 + 2*tramp
meas tran q_fall integ i(vrbl) from=$&fall_from to=$&fall_to
meas tran q_rise integ i(vrbl) from=$&rise_from to=$&rise_to
let c_rbl_ff = (q_fall - q_rise)/(2*(vsup - vtrip))*1e15
echo "c_rbl_ff = $&c_rbl_ff"
.endc

.end
