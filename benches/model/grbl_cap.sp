tac8t model: global RBL capacitance of one 64-row column between VDD and the global sense trip

.param v_trip_g=0.78
.param ramp=0.5n
.csparam vsup={vdd}
.csparam vtrip={v_trip_g}
.csparam tramp={ramp}
vdd vdd 0 {vdd}
vsen sen 0 {vdd}

* GRBL DOWN TO THE TRIP AND BACK
* The keeper and the off pull-downs follow the GRBL voltage, so they draw about the same charge
* on both ramps and cancel in the difference.
vgrbl grbl 0 pwl(0 {vdd} 1n {vdd} {1n + ramp} {v_trip_g} {2n + ramp} {v_trip_g}
+ {2n + 2*ramp} {vdd} {3n + 2*ramp} {vdd})

* COLUMN AS IN A READ OF WORD 63
* WBL precharge on, both RBL precharges, the clamps and the write drivers off, block 3's footer
* on and the others off. Every wordline stays low, so no local bitline moves during the ramps.
xcol vdd 0 wbl wblb grbl
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 vdd 0 0 0 0 vdd 0 0 gsout tac8t_column64
xout gsout sen dout vdd 0 tac8t_out_reg
cdout dout 0 10f

* STORED DATA
* Column 15 of the 64-word read: word 63 holds a 1, the others a 0. The column is the flat
* extraction, so its cell nodes are named xblkB_xcellK_q.
.ic v(xcol.xblk0_xcell0_q)=0 v(xcol.xblk0_xcell0_qb)={vdd}
.ic v(xcol.xblk0_xcell1_q)=0 v(xcol.xblk0_xcell1_qb)={vdd}
.ic v(xcol.xblk0_xcell2_q)=0 v(xcol.xblk0_xcell2_qb)={vdd}
.ic v(xcol.xblk0_xcell3_q)=0 v(xcol.xblk0_xcell3_qb)={vdd}
.ic v(xcol.xblk0_xcell4_q)=0 v(xcol.xblk0_xcell4_qb)={vdd}
.ic v(xcol.xblk0_xcell5_q)=0 v(xcol.xblk0_xcell5_qb)={vdd}
.ic v(xcol.xblk0_xcell6_q)=0 v(xcol.xblk0_xcell6_qb)={vdd}
.ic v(xcol.xblk0_xcell7_q)=0 v(xcol.xblk0_xcell7_qb)={vdd}
.ic v(xcol.xblk0_xcell8_q)=0 v(xcol.xblk0_xcell8_qb)={vdd}
.ic v(xcol.xblk0_xcell9_q)=0 v(xcol.xblk0_xcell9_qb)={vdd}
.ic v(xcol.xblk0_xcell10_q)=0 v(xcol.xblk0_xcell10_qb)={vdd}
.ic v(xcol.xblk0_xcell11_q)=0 v(xcol.xblk0_xcell11_qb)={vdd}
.ic v(xcol.xblk0_xcell12_q)=0 v(xcol.xblk0_xcell12_qb)={vdd}
.ic v(xcol.xblk0_xcell13_q)=0 v(xcol.xblk0_xcell13_qb)={vdd}
.ic v(xcol.xblk0_xcell14_q)=0 v(xcol.xblk0_xcell14_qb)={vdd}
.ic v(xcol.xblk0_xcell15_q)=0 v(xcol.xblk0_xcell15_qb)={vdd}
.ic v(xcol.xblk1_xcell0_q)=0 v(xcol.xblk1_xcell0_qb)={vdd}
.ic v(xcol.xblk1_xcell1_q)=0 v(xcol.xblk1_xcell1_qb)={vdd}
.ic v(xcol.xblk1_xcell2_q)=0 v(xcol.xblk1_xcell2_qb)={vdd}
.ic v(xcol.xblk1_xcell3_q)=0 v(xcol.xblk1_xcell3_qb)={vdd}
.ic v(xcol.xblk1_xcell4_q)=0 v(xcol.xblk1_xcell4_qb)={vdd}
.ic v(xcol.xblk1_xcell5_q)=0 v(xcol.xblk1_xcell5_qb)={vdd}
.ic v(xcol.xblk1_xcell6_q)=0 v(xcol.xblk1_xcell6_qb)={vdd}
.ic v(xcol.xblk1_xcell7_q)=0 v(xcol.xblk1_xcell7_qb)={vdd}
.ic v(xcol.xblk1_xcell8_q)=0 v(xcol.xblk1_xcell8_qb)={vdd}
.ic v(xcol.xblk1_xcell9_q)=0 v(xcol.xblk1_xcell9_qb)={vdd}
.ic v(xcol.xblk1_xcell10_q)=0 v(xcol.xblk1_xcell10_qb)={vdd}
.ic v(xcol.xblk1_xcell11_q)=0 v(xcol.xblk1_xcell11_qb)={vdd}
.ic v(xcol.xblk1_xcell12_q)=0 v(xcol.xblk1_xcell12_qb)={vdd}
.ic v(xcol.xblk1_xcell13_q)=0 v(xcol.xblk1_xcell13_qb)={vdd}
.ic v(xcol.xblk1_xcell14_q)=0 v(xcol.xblk1_xcell14_qb)={vdd}
.ic v(xcol.xblk1_xcell15_q)=0 v(xcol.xblk1_xcell15_qb)={vdd}
.ic v(xcol.xblk2_xcell0_q)=0 v(xcol.xblk2_xcell0_qb)={vdd}
.ic v(xcol.xblk2_xcell1_q)=0 v(xcol.xblk2_xcell1_qb)={vdd}
.ic v(xcol.xblk2_xcell2_q)=0 v(xcol.xblk2_xcell2_qb)={vdd}
.ic v(xcol.xblk2_xcell3_q)=0 v(xcol.xblk2_xcell3_qb)={vdd}
.ic v(xcol.xblk2_xcell4_q)=0 v(xcol.xblk2_xcell4_qb)={vdd}
.ic v(xcol.xblk2_xcell5_q)=0 v(xcol.xblk2_xcell5_qb)={vdd}
.ic v(xcol.xblk2_xcell6_q)=0 v(xcol.xblk2_xcell6_qb)={vdd}
.ic v(xcol.xblk2_xcell7_q)=0 v(xcol.xblk2_xcell7_qb)={vdd}
.ic v(xcol.xblk2_xcell8_q)=0 v(xcol.xblk2_xcell8_qb)={vdd}
.ic v(xcol.xblk2_xcell9_q)=0 v(xcol.xblk2_xcell9_qb)={vdd}
.ic v(xcol.xblk2_xcell10_q)=0 v(xcol.xblk2_xcell10_qb)={vdd}
.ic v(xcol.xblk2_xcell11_q)=0 v(xcol.xblk2_xcell11_qb)={vdd}
.ic v(xcol.xblk2_xcell12_q)=0 v(xcol.xblk2_xcell12_qb)={vdd}
.ic v(xcol.xblk2_xcell13_q)=0 v(xcol.xblk2_xcell13_qb)={vdd}
.ic v(xcol.xblk2_xcell14_q)=0 v(xcol.xblk2_xcell14_qb)={vdd}
.ic v(xcol.xblk2_xcell15_q)=0 v(xcol.xblk2_xcell15_qb)={vdd}
.ic v(xcol.xblk3_xcell0_q)=0 v(xcol.xblk3_xcell0_qb)={vdd}
.ic v(xcol.xblk3_xcell1_q)=0 v(xcol.xblk3_xcell1_qb)={vdd}
.ic v(xcol.xblk3_xcell2_q)=0 v(xcol.xblk3_xcell2_qb)={vdd}
.ic v(xcol.xblk3_xcell3_q)=0 v(xcol.xblk3_xcell3_qb)={vdd}
.ic v(xcol.xblk3_xcell4_q)=0 v(xcol.xblk3_xcell4_qb)={vdd}
.ic v(xcol.xblk3_xcell5_q)=0 v(xcol.xblk3_xcell5_qb)={vdd}
.ic v(xcol.xblk3_xcell6_q)=0 v(xcol.xblk3_xcell6_qb)={vdd}
.ic v(xcol.xblk3_xcell7_q)=0 v(xcol.xblk3_xcell7_qb)={vdd}
.ic v(xcol.xblk3_xcell8_q)=0 v(xcol.xblk3_xcell8_qb)={vdd}
.ic v(xcol.xblk3_xcell9_q)=0 v(xcol.xblk3_xcell9_qb)={vdd}
.ic v(xcol.xblk3_xcell10_q)=0 v(xcol.xblk3_xcell10_qb)={vdd}
.ic v(xcol.xblk3_xcell11_q)=0 v(xcol.xblk3_xcell11_qb)={vdd}
.ic v(xcol.xblk3_xcell12_q)=0 v(xcol.xblk3_xcell12_qb)={vdd}
.ic v(xcol.xblk3_xcell13_q)=0 v(xcol.xblk3_xcell13_qb)={vdd}
.ic v(xcol.xblk3_xcell14_q)=0 v(xcol.xblk3_xcell14_qb)={vdd}
.ic v(xcol.xblk3_xcell15_q)={vdd} v(xcol.xblk3_xcell15_qb)=0
.ic v(xcol.rbl0)={vdd} v(xcol.rbl1)={vdd} v(xcol.rbl2)={vdd} v(xcol.rbl3)={vdd}
.ic v(xcol.sout0)=0 v(xcol.sout1)=0 v(xcol.sout2)=0 v(xcol.sout3)=0 v(wbl)={vdd} v(wblb)={vdd}
.ic v(xout.m)=0 v(xout.mb)={vdd} v(xout.mf)=0 v(xout.s)=0 v(xout.sf)=0 v(dout)={vdd}

.save i(vgrbl)

* Many nodes of the column sit between two off devices (read stacks, write drivers). A 1 TOhm
* shunt on every node gives them a DC path, without which the first step after the operating
* point can fail.
.option klu rshunt=1e12
.tran 5p {3n + 2*ramp}

.control
set num_threads=1
run
let fall_from = 1e-9
let fall_to = 1e-9 + tramp
let rise_from = 2e-9 + tramp
let rise_to = 2e-9 + 2*tramp
meas tran q_fall integ i(vgrbl) from=$&fall_from to=$&fall_to
meas tran q_rise integ i(vgrbl) from=$&rise_from to=$&rise_to
let c_grbl_ff = (q_fall - q_rise)/(2*(vsup - vtrip))*1e15
echo "c_grbl_ff = $&c_grbl_ff"
.endc

.end
