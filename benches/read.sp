tac8t read: access, RBL margin, DOUT delay, keeper and stack currents

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY AND PINS
* Word 15 holds 0x8000 and every other word 0x7FFF, so column 15 reads a
* 1 with no help from its neighbours and columns 0 to 14 hold a 0
* against fifteen leaking cells.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/read_stimulus.inc
.include benches/inc/dut.inc

.include benches/inc/ic_read.inc

* DEVICE CURRENTS
* Stack and keeper are ramped with the trip sweep below, and
* tac8t.read_bench compares them at the sense trip with the keeper fully
* on, where the stack must overcome it. Fifteen unselected stacks
* holding a 1 leak into a precharged RBL.
vstk stk 0 pwl(0 0 57n {vdd})
xstk vdd vdd stk 0 vdd vdd 0 tac8t_cell
vkeep kp 0 pwl(0 0 57n {vdd})
xkeep kp 0 vdd tac8t_keeper
vleak lk 0 {vdd}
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
.ic v(xstk.q)={vdd} v(xstk.qb)=0
.ic v(xleak0.q)={vdd} v(xleak0.qb)=0
.ic v(xleak1.q)={vdd} v(xleak1.qb)=0
.ic v(xleak2.q)={vdd} v(xleak2.qb)=0
.ic v(xleak3.q)={vdd} v(xleak3.qb)=0
.ic v(xleak4.q)={vdd} v(xleak4.qb)=0
.ic v(xleak5.q)={vdd} v(xleak5.qb)=0
.ic v(xleak6.q)={vdd} v(xleak6.qb)=0
.ic v(xleak7.q)={vdd} v(xleak7.qb)=0
.ic v(xleak8.q)={vdd} v(xleak8.qb)=0
.ic v(xleak9.q)={vdd} v(xleak9.qb)=0
.ic v(xleak10.q)={vdd} v(xleak10.qb)=0
.ic v(xleak11.q)={vdd} v(xleak11.qb)=0
.ic v(xleak12.q)={vdd} v(xleak12.qb)=0
.ic v(xleak13.q)={vdd} v(xleak13.qb)=0
.ic v(xleak14.q)={vdd} v(xleak14.qb)=0

* SENSE TRIP POINT
vtrip tin 0 pwl(0 0 57n {vdd})
xtrip tin tout vdd 0 tac8t_sense

.save v(clk) v(q15) v(q0) v(xmacro.open) v(xmacro.pre_r_n) v(xmacro.sen) v(xmacro.rwl15) v(xmacro.sout15)
.save v(xmacro.rbl0) v(xmacro.rbl1) v(xmacro.rbl2) v(xmacro.rbl3) v(xmacro.rbl4) v(xmacro.rbl5)
.save v(xmacro.rbl6) v(xmacro.rbl7) v(xmacro.rbl8) v(xmacro.rbl9) v(xmacro.rbl10) v(xmacro.rbl11)
.save v(xmacro.rbl12) v(xmacro.rbl13) v(xmacro.rbl14) v(xmacro.rbl15)
.save i(vstk) i(vkeep) i(vleak) v(tin) v(tout)
.include benches/inc/save_cells.inc

.option klu xtrtol=7
.tran 0.5n 57n

.control
set num_threads=1
run

* DELAYS
let half = vsup/2
meas tran t_open trig v(clk) val=half rise=1 targ v(xmacro.open) val=half fall=1
meas tran t_window trig v(clk) val=half rise=1 targ v(xmacro.sen) val=half fall=1

* A cell cut off from RBL never fires the sense. The access is then at
* least the sense window, which is printed in its place so that the row
* fails rather than the run.
let t_access = -1
let t_dout = -1
meas tran t_access trig v(clk) val=half rise=1 targ v(xmacro.sout15) val=half rise=1 td=5n
meas tran t_dout trig v(clk) val=half fall=1 targ v(q15) val=half rise=1
if t_access < 0
  echo "sense of column 15 never fired; access_ns below is the sense window, a lower bound"
  let t_access = t_window
end
meas tran t_rwl trig v(clk) val=half rise=1 targ v(xmacro.rwl15) val=half rise=1
meas tran dout_low min v(q15) from=20n to=55n

* RBL RESTORE FROM VSS
* Every RBL starts at VSS, held by the idle clamp until the latched MEN
* arrives and the precharge takes over, as after an idle or reset cycle.
let restored = 0.9*vsup
meas tran t_restore trig v(xmacro.pre_r_n) val=half fall=1 targ v(xmacro.rbl0) val=restored rise=1
let restore_ns = t_restore*1e9
echo "restore_ns = $&restore_ns"
meas tran dout0_high max v(q0) from=5n to=55n
let access_ns = t_access*1e9
let open_delay_ns = t_open*1e9
let rwl_delay_ns = t_rwl*1e9
let dout_dip_mv = (vsup - dout_low)*1000
let dout0_bump_mv = dout0_high*1000
echo "access_ns = $&access_ns"
echo "open_delay_ns = $&open_delay_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
if t_dout > 0
  let dout_delay_ns = t_dout*1e9
  echo "dout_delay_ns = $&dout_delay_ns"
end
echo "dout_dip_mv = $&dout_dip_mv"
echo "dout0_bump_mv = $&dout0_bump_mv"


* WAVEFORMS OF THE READ OF A 1, for the datasheet plot
let clk = v(clk)
let rwl15 = v(xmacro.rwl15)
let rbl15 = v(xmacro.rbl15)
let sout15 = v(xmacro.sout15)
let dout15 = v(q15)
write read_wave.raw clk rwl15 rbl15 sout15 dout15

* RAW DATA FOR THE RBL MARGIN
let sen = v(xmacro.sen)
let rbl0 = v(xmacro.rbl0)
let rbl1 = v(xmacro.rbl1)
let rbl2 = v(xmacro.rbl2)
let rbl3 = v(xmacro.rbl3)
let rbl4 = v(xmacro.rbl4)
let rbl5 = v(xmacro.rbl5)
let rbl6 = v(xmacro.rbl6)
let rbl7 = v(xmacro.rbl7)
let rbl8 = v(xmacro.rbl8)
let rbl9 = v(xmacro.rbl9)
let rbl10 = v(xmacro.rbl10)
let rbl11 = v(xmacro.rbl11)
let rbl12 = v(xmacro.rbl12)
let rbl13 = v(xmacro.rbl13)
let rbl14 = v(xmacro.rbl14)
write rbl_hold.raw sen rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14
let vin = v(tin)
let out = v(tout)
let stack = -i(vstk)
let keeper = i(vkeep)
let leak = -i(vleak)
write sense_trip.raw vin out stack keeper leak
.endc

.include benches/inc/unresolved.inc
.end
