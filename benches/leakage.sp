tac8t standby leakage, one stored state

* CONTROL LOGIC
* The control draws no current through d_cosim, so its standard cells
* are not part of this figure until the synthesised netlist replaces it.
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* STORED STATE
* tac8t.leakage_bench runs this deck once for all ones and once for all
* zeros, in two ngspice runs, because a reset would leave d_cosim
* without its simulator.
.param fill=1

* STANDBY: MEN LOW, CLK HELD LOW
vdd vdd 0 {vdd}
vclk clk_s 0 0
rclk clk_s clk 50
.include benches/inc/standby_stimulus.inc
.include benches/inc/dut.inc

.include benches/inc/ic_fill.inc
.save i(vdd) v(xmacro.rbl0)
.include benches/inc/save_cells.inc
.option klu xtrtol=7

* The internal nodes of off stacks settle through leakage alone, which
* takes microseconds, so the current is averaged over the last 2 us of
* a 6 us hold.
.tran 10n 6u

.control
set num_threads=1
run
meas tran standby avg i(vdd) from=4u to=6u
meas tran rbl_high max v(xmacro.rbl0) from=4u to=6u
let per_bit_na = -standby*1e9/256
let rbl_mv = rbl_high*1000
echo "per_bit_na = $&per_bit_na"
echo "rbl_mv = $&rbl_mv"
.endc

.include benches/inc/unresolved.inc
.end
