tac8t_64 read: access, local and global RBL margins, DOUT delay

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl64"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY AND PINS
* Word 63, the far row of block 3, holds 0x8000 and every other word 0x7FFF. Column 15 reads a 1
* with no help from the other sixty-three cells, and column 0 holds a 0 against sixty-three leaking
* cells on its local and global bitlines. Columns 1 to 14 are loads (design review R34).
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/read64_stimulus.inc
.include benches/inc/dut64_loads.inc

.include benches/inc/ic_read64.inc

.save v(clk) v(q15) v(q0) v(xmacro.open) v(xmacro.xcore.pre_r_n) v(xmacro.xcore.sen) v(xmacro.xcore.rwl63) v(xmacro.xcore.ren3)
.save v(xmacro.xcore.xcol15.rbl3) v(xmacro.xcore.xcol15.sout3) v(xmacro.xcore.grbl15) v(xmacro.xcore.gsout15)
.save v(xmacro.xcore.xcol0.rbl0)
.include benches/inc/save_rbl64.inc
.include benches/inc/save_cells64_loads.inc

.option klu xtrtol=7
* One read from restored bitlines, to the DOUT update after the falling edge
.tran 50p 22n

.control
set num_threads=1
run

* DELAYS
let half = vsup/2
meas tran t_open trig v(clk) val=half rise=1 targ v(xmacro.open) val=half fall=1
meas tran t_window trig v(clk) val=half rise=1 targ v(xmacro.xcore.sen) val=half fall=1

* A cell cut off from its bitlines never fires the global sense. The access is then at least the
* sense window, printed in its place so that the row fails rather than the run.
let t_access = -1
let t_dout = -1
meas tran t_access trig v(clk) val=half rise=1 targ v(xmacro.xcore.gsout15) val=half rise=1 td=5n
meas tran t_dout trig v(clk) val=half fall=1 targ v(q15) val=half rise=1
if t_access < 0
  echo "global sense of column 15 never fired; access_ns below is the sense window, a lower bound"
  let t_access = t_window
end
let t_rwl = -1
let t_local = -1
meas tran t_rwl trig v(clk) val=half rise=1 targ v(xmacro.xcore.rwl63) val=half rise=1
meas tran t_local trig v(clk) val=half rise=1 targ v(xmacro.xcore.xcol15.sout3) val=half rise=1 td=5n

* RBL RESTORE FROM VSS
* Every bitline starts at VSS, held by the idle clamps until the latched MEN arrives and the
* precharge takes over, as after an idle or reset cycle.
let restored = 0.9*vsup
meas tran t_restore trig v(xmacro.xcore.pre_r_n) val=half fall=1 targ v(xmacro.xcore.grbl0) val=restored rise=1
let restore_ns = t_restore*1e9
echo "restore_ns = $&restore_ns"
let access_ns = t_access*1e9
let open_delay_ns = t_open*1e9
echo "access_ns = $&access_ns"
echo "open_delay_ns = $&open_delay_ns"
if t_rwl > 0
  let rwl_delay_ns = t_rwl*1e9
  echo "rwl_delay_ns = $&rwl_delay_ns"
end
if t_local > 0
  let local_sense_ns = t_local*1e9
  echo "local_sense_ns = $&local_sense_ns"
end
if t_dout > 0
  let dout_delay_ns = t_dout*1e9
  echo "dout_delay_ns = $&dout_delay_ns"
end

* WAVEFORMS OF THE READ OF A 1
let clk = v(clk)
let rwl63 = v(xmacro.xcore.rwl63)
let rbl = v(xmacro.xcore.xcol15.rbl3)
let sout = v(xmacro.xcore.xcol15.sout3)
let grbl = v(xmacro.xcore.grbl15)
let gsout = v(xmacro.xcore.gsout15)
let dout15 = v(q15)
write read_wave.raw clk rwl63 rbl sout grbl gsout dout15
.endc

.include benches/inc/write_rbl64.inc
.include benches/inc/unresolved64_loads.inc
.end
