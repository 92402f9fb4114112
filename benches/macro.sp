tac8t macro: checkerboard and inverse at 40 MHz, then reads after reset and idle

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/macro_stimulus.inc

.include benches/inc/dut.inc

.include benches/inc/ic_zeros.inc

.save v(clk) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8)
.save v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.save v(xmacro.xcore.wwl4) v(xmacro.xcore.wwl5) v(xmacro.xcore.wblb0) v(xmacro.xcore.wbl1) v(xmacro.xcore.wbl0) v(xmacro.xcore.wblb1)
.include benches/inc/save_cells.inc

* With the flow's pin paths in the bridges, the fs run stopped on a
* "timestep too small" at 756.6 ns with xtrtol=7; xtrtol=5 runs through.
.option klu xtrtol=5
.tran 0.5n {tstop}

.control
set num_threads=1
run

* WORDLINE OFF BEFORE THE BITLINES MOVE
* Word 4 takes 0x5555 and word 5 0xAAAA. After each write the low
* bitline is restored by the precharge; the far end of the written
* wordline is read where that bitline passes 0.2 VDD.
let low = 0.2*vsup
meas tran t_move4 when v(xmacro.xcore.wblb0)=low rise=1 td=117.5n
meas tran t_move5 when v(xmacro.xcore.wbl0)=low rise=1 td=142.5n
meas tran wwl4_at_move find v(xmacro.xcore.wwl4) at=t_move4
meas tran wwl5_at_move find v(xmacro.xcore.wwl5) at=t_move5
let wwl_at_wbl_move_mv = 1000*max(wwl4_at_move, wwl5_at_move)
echo "wwl_at_wbl_move_mv = $&wwl_at_wbl_move_mv"

* DOUT FOR THE EXTRACTOR
let clk = v(clk)
write dout.raw clk v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.include benches/inc/unresolved.inc
.end
