tac8t model: CLK pin to RWL_EN through the timing chain

.csparam vsup={vdd}
vdd vdd 0 {vdd}

* CLOCK PIN
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 5n 10n)
rclk clk_s clk 50

* LATCHED READ
vmen men_q 0 {vdd}
vread read_q 0 {vdd}
vwrite write_q 0 0

xtiming clk men_q read_q write_q pre_w_n pre_r_n rbl_clamp wd_en rwl_en wwl_en sen open
+ rep_near rep_far vdd 0 tac8t_timing

* WIRE LOADS
* The enable lines carry their wire alone, because the gates they drive
* in the columns sit off the path to RWL_EN.
.include $ROOT/cells/tac8t_wires.spice
xwrep rep_near rep_far tac8t_wire_wordline
xwpre_w_n pre_w_n tac8t_wire_across
xwpre_r_n pre_r_n tac8t_wire_across
xwrbl_clamp rbl_clamp tac8t_wire_across
xwwd_en wd_en tac8t_wire_across
xwsen sen tac8t_wire_across
xwrwl_en rwl_en tac8t_wire_along
xwwwl_en wwl_en tac8t_wire_along
xwopen open tac8t_wire_along

* ROW DRIVERS
* Word 15 is selected, so pl3 and ph3 are high. The read wordlines carry
* their wire alone, because the cells behind them hardly load RWL_EN.
vsel sel 0 {vdd}
xrow0  0   0   rwl_en wwl_en rwld0  wwld0  vdd 0 tac8t_row_driver
xrow1  0   0   rwl_en wwl_en rwld1  wwld1  vdd 0 tac8t_row_driver
xrow2  0   0   rwl_en wwl_en rwld2  wwld2  vdd 0 tac8t_row_driver
xrow3  sel 0   rwl_en wwl_en rwld3  wwld3  vdd 0 tac8t_row_driver
xrow4  0   0   rwl_en wwl_en rwld4  wwld4  vdd 0 tac8t_row_driver
xrow5  0   0   rwl_en wwl_en rwld5  wwld5  vdd 0 tac8t_row_driver
xrow6  0   0   rwl_en wwl_en rwld6  wwld6  vdd 0 tac8t_row_driver
xrow7  sel 0   rwl_en wwl_en rwld7  wwld7  vdd 0 tac8t_row_driver
xrow8  0   0   rwl_en wwl_en rwld8  wwld8  vdd 0 tac8t_row_driver
xrow9  0   0   rwl_en wwl_en rwld9  wwld9  vdd 0 tac8t_row_driver
xrow10 0   0   rwl_en wwl_en rwld10 wwld10 vdd 0 tac8t_row_driver
xrow11 sel 0   rwl_en wwl_en rwld11 wwld11 vdd 0 tac8t_row_driver
xrow12 0   sel rwl_en wwl_en rwld12 wwld12 vdd 0 tac8t_row_driver
xrow13 0   sel rwl_en wwl_en rwld13 wwld13 vdd 0 tac8t_row_driver
xrow14 0   sel rwl_en wwl_en rwld14 wwld14 vdd 0 tac8t_row_driver
xrow15 sel sel rwl_en wwl_en rwld15 wwld15 vdd 0 tac8t_row_driver
xwrwl0  rwld0  rwl0  tac8t_wire_wordline
xwrwl1  rwld1  rwl1  tac8t_wire_wordline
xwrwl2  rwld2  rwl2  tac8t_wire_wordline
xwrwl3  rwld3  rwl3  tac8t_wire_wordline
xwrwl4  rwld4  rwl4  tac8t_wire_wordline
xwrwl5  rwld5  rwl5  tac8t_wire_wordline
xwrwl6  rwld6  rwl6  tac8t_wire_wordline
xwrwl7  rwld7  rwl7  tac8t_wire_wordline
xwrwl8  rwld8  rwl8  tac8t_wire_wordline
xwrwl9  rwld9  rwl9  tac8t_wire_wordline
xwrwl10 rwld10 rwl10 tac8t_wire_wordline
xwrwl11 rwld11 rwl11 tac8t_wire_wordline
xwrwl12 rwld12 rwl12 tac8t_wire_wordline
xwrwl13 rwld13 rwl13 tac8t_wire_wordline
xwrwl14 rwld14 rwl14 tac8t_wire_wordline
xwrwl15 rwld15 rwl15 tac8t_wire_wordline

.tran 2p 5n

.control
run
let half = vsup/2
let low = 0.1*vsup
let high = 0.9*vsup
meas tran t_enable trig v(clk) val=half rise=1 targ v(rwl_en) val=half rise=1
meas tran t_edge trig v(rwl_en) val=low rise=1 targ v(rwl_en) val=high rise=1
let timing_ns = t_enable*1e9
let rwl_en_edge_ns = t_edge*1e9
echo "timing_ns = $&timing_ns"
echo "rwl_en_edge_ns = $&rwl_en_edge_ns"
.endc

.end
