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

.save v(clk) v(q15) v(q0) v(xmacro.open) v(xmacro.xcore.pre_r_n) v(xmacro.xcore.sen) v(xmacro.xcore.rwl15) v(xmacro.xcore.sout15)
.save v(xmacro.xcore.rbl0) v(xmacro.xcore.rbl1) v(xmacro.xcore.rbl2) v(xmacro.xcore.rbl3) v(xmacro.xcore.rbl4) v(xmacro.xcore.rbl5)
.save v(xmacro.xcore.rbl6) v(xmacro.xcore.rbl7) v(xmacro.xcore.rbl8) v(xmacro.xcore.rbl9) v(xmacro.xcore.rbl10) v(xmacro.xcore.rbl11)
.save v(xmacro.xcore.rbl12) v(xmacro.xcore.rbl13) v(xmacro.xcore.rbl14) v(xmacro.xcore.rbl15)
.include benches/inc/save_cells.inc

.option klu xtrtol=7
.tran 0.5n 57n

.control
set num_threads=1
run

* DELAYS
let half = vsup/2
meas tran t_open trig v(clk) val=half rise=1 targ v(xmacro.open) val=half fall=1
meas tran t_window trig v(clk) val=half rise=1 targ v(xmacro.xcore.sen) val=half fall=1

* A cell cut off from RBL never fires the sense. The access is then at
* least the sense window, which is printed in its place so that the row
* fails rather than the run.
let t_access = -1
let t_dout = -1
meas tran t_access trig v(clk) val=half rise=1 targ v(xmacro.xcore.sout15) val=half rise=1 td=5n
meas tran t_dout trig v(clk) val=half fall=1 targ v(q15) val=half rise=1
if t_access < 0
  echo "sense of column 15 never fired; access_ns below is the sense window, a lower bound"
  let t_access = t_window
end
let t_rwl = -1
meas tran t_rwl trig v(clk) val=half rise=1 targ v(xmacro.xcore.rwl15) val=half rise=1
meas tran dout_low min v(q15) from=20n to=55n

* RBL RESTORE FROM VSS
* Every RBL starts at VSS, held by the idle clamp until the latched MEN
* arrives and the precharge takes over, as after an idle or reset cycle.
let restored = 0.9*vsup
meas tran t_restore trig v(xmacro.xcore.pre_r_n) val=half fall=1 targ v(xmacro.xcore.rbl0) val=restored rise=1
let restore_ns = t_restore*1e9
echo "restore_ns = $&restore_ns"
meas tran dout0_high max v(q0) from=5n to=55n
let access_ns = t_access*1e9
let open_delay_ns = t_open*1e9
let dout_dip_mv = (vsup - dout_low)*1000
let dout0_bump_mv = dout0_high*1000
echo "access_ns = $&access_ns"
echo "open_delay_ns = $&open_delay_ns"
if t_rwl > 0
  let rwl_delay_ns = t_rwl*1e9
  echo "rwl_delay_ns = $&rwl_delay_ns"
end
if t_dout > 0
  let dout_delay_ns = t_dout*1e9
  echo "dout_delay_ns = $&dout_delay_ns"
end
echo "dout_dip_mv = $&dout_dip_mv"
echo "dout0_bump_mv = $&dout0_bump_mv"


* WAVEFORMS OF THE READ OF A 1, for the datasheet plot
let clk = v(clk)
let rwl15 = v(xmacro.xcore.rwl15)
let rbl15 = v(xmacro.xcore.rbl15)
let sout15 = v(xmacro.xcore.sout15)
let dout15 = v(q15)
write read_wave.raw clk rwl15 rbl15 sout15 dout15

* RAW DATA FOR THE RBL MARGIN
let sen = v(xmacro.xcore.sen)
let rbl0 = v(xmacro.xcore.rbl0)
let rbl1 = v(xmacro.xcore.rbl1)
let rbl2 = v(xmacro.xcore.rbl2)
let rbl3 = v(xmacro.xcore.rbl3)
let rbl4 = v(xmacro.xcore.rbl4)
let rbl5 = v(xmacro.xcore.rbl5)
let rbl6 = v(xmacro.xcore.rbl6)
let rbl7 = v(xmacro.xcore.rbl7)
let rbl8 = v(xmacro.xcore.rbl8)
let rbl9 = v(xmacro.xcore.rbl9)
let rbl10 = v(xmacro.xcore.rbl10)
let rbl11 = v(xmacro.xcore.rbl11)
let rbl12 = v(xmacro.xcore.rbl12)
let rbl13 = v(xmacro.xcore.rbl13)
let rbl14 = v(xmacro.xcore.rbl14)
write rbl_hold.raw sen rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14
.endc

.include benches/inc/unresolved.inc
.end
