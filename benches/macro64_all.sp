tac8t_64 macro: every word, checkerboard and inverse at 40 MHz

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl64"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/macro64_all_stimulus.inc

.include benches/inc/dut64.inc

.include benches/inc/ic_zeros64.inc

.save v(clk) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8)
.save v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
.include benches/inc/save_cells64.inc

.option klu xtrtol=5
* The operating point of the whole 64-word macro took over ten minutes of gmin stepping. Every
* cell, output register and bitline is set by .ic and the rest of the periphery settles within the
* first nanosecond, so the run starts from the initial conditions.
.tran 0.5n {tstop} uic

.control
set num_threads=1
run
let clk = v(clk)
write dout.raw clk v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc

.include benches/inc/unresolved64.inc
.end
