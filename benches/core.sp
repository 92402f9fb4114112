tac8t core: read access of the drawn core alone, driven as the control drives it

.csparam vsup={vdd}

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)
rclk clk_s clk 50

* CONTROL OUTPUTS
* A read of word 15 latched in the low phase before the edge: MEN and the
* read level high, the write level low, address 15 and data 0. Each
* level leaves the control through a 50 ohm source with the latch's own
* output edge, 1 ns into the run, as the bridges of the macro give it.
vmen_q men_q_s 0 pwl(0 0 1n 0 1.05n {vdd})
rmen_q men_q_s men_q_in 50
vread_q read_q_s 0 pwl(0 0 1n 0 1.05n {vdd})
rread_q read_q_s read_q_in 50
vwrite_q write_q_s 0 0
rwrite_q write_q_s write_q_in 50
vaq3 aq3_s 0 pwl(0 0 1n 0 1.05n {vdd})
raq3 aq3_s aq3_in 50
vaq2 aq2_s 0 pwl(0 0 1n 0 1.05n {vdd})
raq2 aq2_s aq2_in 50
vaq1 aq1_s 0 pwl(0 0 1n 0 1.05n {vdd})
raq1 aq1_s aq1_in 50
vaq0 aq0_s 0 pwl(0 0 1n 0 1.05n {vdd})
raq0 aq0_s aq0_in 50
vdq0 dq0_s 0 0
rdq0 dq0_s dq0_in 50
vdq1 dq1_s 0 0
rdq1 dq1_s dq1_in 50
vdq2 dq2_s 0 0
rdq2 dq2_s dq2_in 50
vdq3 dq3_s 0 0
rdq3 dq3_s dq3_in 50
vdq4 dq4_s 0 0
rdq4 dq4_s dq4_in 50
vdq5 dq5_s 0 0
rdq5 dq5_s dq5_in 50
vdq6 dq6_s 0 0
rdq6 dq6_s dq6_in 50
vdq7 dq7_s 0 0
rdq7 dq7_s dq7_in 50
vdq8 dq8_s 0 0
rdq8 dq8_s dq8_in 50
vdq9 dq9_s 0 0
rdq9 dq9_s dq9_in 50
vdq10 dq10_s 0 0
rdq10 dq10_s dq10_in 50
vdq11 dq11_s 0 0
rdq11 dq11_s dq11_in 50
vdq12 dq12_s 0 0
rdq12 dq12_s dq12_in 50
vdq13 dq13_s 0 0
rdq13 dq13_s dq13_in 50
vdq14 dq14_s 0 0
rdq14 dq14_s dq14_in 50
vdq15 dq15_s 0 0
rdq15 dq15_s dq15_in 50

* CORE WITH ITS PIN LOADS
* Word 15 holds 0x8000 and every other word 0x7FFF, so column 15 reads a
* 1 from the cell farthest from its sense and from the row drivers,
* against fifteen cells holding 0.
xcore clk men_q_in read_q_in write_q_in aq3_in aq2_in aq1_in aq0_in dq15_in dq14_in dq13_in dq12_in dq11_in dq10_in dq9_in dq8_in dq7_in dq6_in dq5_in dq4_in dq3_in dq2_in dq1_in dq0_in open q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 tac8t_core
copen open 0 4.5f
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

.include benches/inc/ic_core.inc

.save v(clk) v(open) v(xcore.sout15) v(xcore.rwl15) v(xcore.rbl15) v(q15)
.include benches/inc/save_core_cells.inc

.option klu xtrtol=7
.tran 0.5n 30n

.control
set num_threads=1
run
let half = vsup/2

* A cell cut off from RBL never fires the sense; the access is then at
* least the sense window, printed in its place so that the row fails.
let t_access = -1
meas tran t_window trig v(clk) val=half rise=1 targ v(clk) val=half fall=1
meas tran t_access trig v(clk) val=half rise=1 targ v(xcore.sout15) val=half rise=1 td=5n
if t_access < 0
  echo "sense of column 15 never fired; access_ns below is the sense window, a lower bound"
  let t_access = t_window
end
meas tran t_rwl trig v(clk) val=half rise=1 targ v(xcore.rwl15) val=half rise=1
let access_ns = t_access*1e9
let rwl_delay_ns = t_rwl*1e9
echo "access_ns = $&access_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
.endc

.include benches/inc/unresolved_core.inc
.end
