tac8t_64 power: writes and reads alternating at 40 MHz

* CONTROL LOGIC
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl64"] delay={ctrl_latch_delay})

.csparam vsup={vdd}

* SUPPLY, CLOCK AND PINS
* Three words are written and read back in turn, each write flipping every bitline pair of the
* whole array. The first two cycles are left out of the average.
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50
.include benches/inc/power64_stimulus.inc

.include benches/inc/dut64.inc

.include benches/inc/ic_zeros64.inc
.save i(vdd) v(clk)
.include benches/inc/save_cells64.inc

.option klu xtrtol=7
* The operating point of the whole 64-word macro took over ten minutes of gmin stepping. Every
* cell, output register and bitline is set by .ic and the rest of the periphery settles within the
* first nanosecond, so the run starts from the initial conditions.
.tran 0.5n {tstop} uic

.control
set num_threads=1
run
meas tran supply avg i(vdd) from=54.5n to=154.5n
let supply_uw = -supply*vsup*1e6
let energy_pj = supply_uw*0.025
echo "supply_uw = $&supply_uw"
echo "cycle_energy_pj = $&energy_pj"
.endc

.include benches/inc/unresolved64.inc
.end
