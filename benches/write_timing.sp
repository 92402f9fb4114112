tac8t write timing: write time and wordline off at the WBL precharge

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.include cells/tac8t_wires.spice
.include cells/tac8t_column.spice
.include cells/tac8t_macro.spice

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
* Word 15 takes 0xFFFF over a macro of zeros, then 0x0000 again, so
* every other cell of each column holds the opposite data.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/write_stimulus.inc

xmacro clk men wen rst_n a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tac8t_macro

cq15 q15 0 10f
cq14 q14 0 10f
cq13 q13 0 10f
cq12 q12 0 10f
cq11 q11 0 10f
cq10 q10 0 10f
cq9 q9 0 10f
cq8 q8 0 10f
cq7 q7 0 10f
cq6 q6 0 10f
cq5 q5 0 10f
cq4 q4 0 10f
cq3 q3 0 10f
cq2 q2 0 10f
cq1 q1 0 10f
cq0 q0 0 10f

.include benches/inc/ic_zeros.inc
.save v(clk) v(xmacro.wwl15) v(xmacro.pre_w_n) v(xmacro.wblb0) v(xmacro.wbl0)
.save v(xmacro.xcol0.xcell15.q) v(xmacro.xcol0.xcell15.qb)
.include benches/inc/save_cells.inc

.option klu xtrtol=7
.tran 0.5n {tstop}

.control
set num_threads=1
run
let half = vsup/2

* WRITE TIME, rising CLK to the written cell's nodes crossing
meas tran t_write1 trig v(clk) val=half rise=1 targ v(xmacro.xcol0.xcell15.q) val=half rise=1
meas tran t_write0 trig v(clk) val=half rise=2 targ v(xmacro.xcol0.xcell15.q) val=half fall=1
let time_ns = max(t_write1, t_write0)*1e9
echo "time_ns = $&time_ns"

* WORDLINE AT THE WBL PRECHARGE
* The far end of the written wordline where PRE_W_N passes VDD/2 on
* its way down, after each write.
meas tran t_pre1 when v(xmacro.pre_w_n)=half fall=1
meas tran t_pre2 when v(xmacro.pre_w_n)=half fall=2
meas tran wwl_pre1 find v(xmacro.wwl15) at=t_pre1
meas tran wwl_pre2 find v(xmacro.wwl15) at=t_pre2
let wwl_at_precharge_mv = 1000*max(abs(wwl_pre1), abs(wwl_pre2))
echo "wwl_at_precharge_mv = $&wwl_at_precharge_mv"
.endc

.include benches/inc/unresolved.inc
.end
