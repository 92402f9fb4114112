tac8t macro: checkerboard and inverse at 40 MHz, then reads after reset and idle

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.include cells/tac8t_wires.spice
.include cells/tac8t_column.spice
.include cells/tac8t_macro.spice

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/macro_stimulus.inc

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

.save v(clk) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8)
.save v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.save v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wblb0) v(xmacro.wbl1) v(xmacro.wbl0) v(xmacro.wblb1)
.include benches/inc/save_cells.inc

.option klu xtrtol=7
.tran 0.5n {tstop}

.control
set num_threads=1
run

* WORDLINE OFF BEFORE THE BITLINES MOVE
* Word 4 takes 0x5555 and word 5 0xAAAA. After each write the low
* bitline is restored by the precharge; the far end of the written
* wordline is read where that bitline passes 0.2 VDD.
let low = 0.2*vsup
meas tran t_move4 when v(xmacro.wblb0)=low rise=1 td=117.5n
meas tran t_move5 when v(xmacro.wbl0)=low rise=1 td=142.5n
meas tran wwl4_at_move find v(xmacro.wwl4) at=t_move4
meas tran wwl5_at_move find v(xmacro.wwl5) at=t_move5
let wwl_at_wbl_move_mv = 1000*max(wwl4_at_move, wwl5_at_move)
echo "wwl_at_wbl_move_mv = $&wwl_at_wbl_move_mv"

* DOUT FOR THE EXTRACTOR
let clk = v(clk)
write dout.raw clk v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.include benches/inc/unresolved.inc
.end
