tac8t_64 standby leakage, one stored state

* CONTROL LOGIC
* d_cosim draws no current, so the routed six-bit control on the kit's standard cells takes its
* place here. $MACRO_GATES is tac8t_macro64 with that netlist in the control's seat, written by
* tac8t.leakage_bench --words 64.
.include $STDCELLS

.csparam vsup={vdd}

* STORED STATE
* tac8t.leakage_bench runs this deck once for all ones and once for all zeros.
.param fill=1

* STANDBY: MEN LOW, CLK HELD LOW
vdd vdd 0 {vdd}
vclk clk_s 0 0
rclk clk_s clk 50
.include benches/inc/standby64_stimulus.inc

* MACRO WITH ITS DOUT PIN LOADS
.include cells/tac8t_wires64.spice
.include $MACRO_GATES
.include cells/tac8t_core64.spice
xmacro clk men wen rst_n a5 a4 a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tac8t_macro64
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

.include benches/inc/ic_fill64.inc
.save i(vdd) v(xmacro.xcore.grbl0) v(xmacro.xcore.xcol0.rbl0)
.include benches/inc/save_cells64.inc
.option klu xtrtol=7

* The internal nodes of off stacks settle through leakage alone, which takes microseconds, so the
* current is averaged over the last 2 us of a 6 us hold.
* The operating point of the whole 64-word macro took over ten minutes of gmin stepping. Every
* cell, output register and bitline is set by .ic and the rest of the periphery settles within the
* first nanosecond, so the run starts from the initial conditions.
.tran 0.1n 6u 0 10n uic

.control
set num_threads=1
run
meas tran standby avg i(vdd) from=4u to=6u
meas tran rbl_high max v(xmacro.xcore.xcol0.rbl0) from=4u to=6u
meas tran grbl_high max v(xmacro.xcore.grbl0) from=4u to=6u
let per_bit_na = -standby*1e9/1024
let rbl_mv = max(rbl_high, grbl_high)*1000
echo "per_bit_na = $&per_bit_na"
echo "rbl_mv = $&rbl_mv"
.endc

.include benches/inc/unresolved64.inc
.end
