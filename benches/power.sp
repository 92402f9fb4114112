tac8t power: writes and reads alternating at 40 MHz

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.include cells/tac8t_wires.spice
.include cells/tac8t_column.spice
.include cells/tac8t_macro.spice

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
* Six words are written and read back in turn, each write flipping
* every bitline pair. The first two cycles are left out of the average.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/power_stimulus.inc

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
.save i(vdd) v(clk)
.include benches/inc/save_cells.inc

.option klu xtrtol=7
.tran 0.5n {tstop}

.control
set num_threads=1
run
meas tran supply avg i(vdd) from=54.5n to=304.5n
let supply_uw = -supply*vsup*1e6
let energy_pj = supply_uw*0.025
echo "supply_uw = $&supply_uw"
echo "cycle_energy_pj = $&energy_pj"
.endc

.include benches/inc/unresolved.inc
.end
