tac8t_64 write timing: write time and wordline off at the WBL precharge

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl64"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
* Word 63 takes 0xFFFF over a macro of zeros, then 0x0000 again, so every other cell of each
* critical column holds the opposite data. Each write is given in two cycles running. The
* wordline's load passes through one more stage, the block enable, than the timing chain's
* replica, which must not let the WBL precharge in while WWL63 is still on.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/write64_stimulus.inc

.include benches/inc/dut64_loads.inc

.include benches/inc/ic_zeros64_loads.inc
.save v(clk) v(xmacro.xcore.wwl63) v(xmacro.xcore.pre_w_n) v(xmacro.xcore.wblb0) v(xmacro.xcore.wbl0)
.save v(xmacro.xcore.xcol0.xblk3_xcell15_q) v(xmacro.xcore.xcol0.xblk3_xcell15_qb)
.include benches/inc/save_cells64_loads.inc

.option klu xtrtol=7
.tran 50p {tstop}

.control
set num_threads=1
run
let half = vsup/2

* WRITE TIME
* From the rising CLK edge before each flip of the written cell to its
* q crossing VDD/2. The edge is found from the flip itself, because
* at 1.0 V the hold race can move a write one cycle early.
meas tran t_flip1 when v(xmacro.xcore.xcol0.xblk3_xcell15_q)=half rise=1
meas tran t_flip0 when v(xmacro.xcore.xcol0.xblk3_xcell15_q)=half fall=1
let edge1 = 5e-9 + 25e-9*floor((t_flip1 - 5e-9)/25e-9)
let edge0 = 5e-9 + 25e-9*floor((t_flip0 - 5e-9)/25e-9)
let time_ns = max(t_flip1 - edge1, t_flip0 - edge0)*1e9
echo "time_ns = $&time_ns"

* WORDLINE AT THE WBL PRECHARGE
* The far end of the written wordline where the low bitline of each
* write starts to rise under the precharge (0.1 VDD). WBLB is the low
* line of the two writes of ones, WBL that of the two writes of zeros.
let start = 0.1*vsup
let wwl_at_precharge_mv = 0
let missed = 0
foreach line wblb0 wbl0
  foreach write 1 2
    let t_pre = -1
    meas tran t_pre when v(xmacro.xcore.{$line})=start rise=$write
    if t_pre < 0
      echo "$line never rose through 0.1 VDD after write $write"
      let missed = missed + 1
    end
    meas tran wwl_pre find v(xmacro.xcore.wwl63) at=t_pre
    let wwl_at_precharge_mv = max(wwl_at_precharge_mv, 1000*abs(wwl_pre))
  end
end
* no figure at all where a crossing was missed, rather than a stale one
if missed = 0
  echo "wwl_at_precharge_mv = $&wwl_at_precharge_mv"
end
.endc

.include benches/inc/unresolved64_loads.inc
.end
