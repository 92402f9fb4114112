tac8t_ctrl_io: latch, hold, reset and delay check through d_cosim

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 27
.option method=gear reltol=1e-4

.include cells/tac8t_ctrl_io.spice
.include cells/tac8t_ctrl_buffer.spice
.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})

.csparam vsup={vdd}
.csparam latch_delay={ctrl_latch_delay}
.csparam open_delay={ctrl_open_delay}
.csparam setup_path_delay={ctrl_setup_path_delay}
.csparam hold_path_delay={ctrl_hold_path_delay}
.csparam out_edge={ctrl_out_edge}
.csparam enable_port={ctrl_enable_port_delay}
.csparam addr_port={ctrl_addr_port_delay}

* SUPPLY
vvdd vdd 0 {vdd}
vvss vss 0 0

* OPEN
* Falls at 4, 12 and 20 ns and rises at 8 and 16 ns.
vopen open_source 0 pulse({vdd} 0 4n 100p 100p 3.9n 8n)
ropen open_source open 50

* CONTROL PINS
vrst_n rst_n_source 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 17.2n 0 17.3n {vdd})
vmen men_source 0 pwl(0 {vdd} 4.3n {vdd} 4.4n 0 9n 0 9.1n {vdd})
vwen wen_source 0 pwl(0 0 4.3n 0 4.4n {vdd} 12.3n {vdd} 12.4n 0 20.3n 0 20.4n {vdd})
rrst_n rst_n_source rst_n 50
rmen men_source men 50
rwen wen_source wen 50

* ADDRESS AND DATA
* Each pin steps through five levels. The first change is at 1 ns with OPEN high, the others
* come 0.3 ns after an OPEN fall and must not be taken.
* addr 0, 5, 10, 3, 15
* din 0x0000, 0xA5C3, 0x5A3C, 0x0FF0, 0xFFFF
.subckt ctrl_word_pin pin b0=0 b1=0 b2=0 b3=0 b4=0
vsource source 0 pwl(0 {b0*vdd} 1n {b0*vdd} 1.1n {b1*vdd} 4.3n {b1*vdd} 4.4n {b2*vdd}
+ 12.3n {b2*vdd} 12.4n {b3*vdd} 20.3n {b3*vdd} 20.4n {b4*vdd})
rsource source pin 50
.ends ctrl_word_pin

xa3 a3 ctrl_word_pin b0=0 b1=0 b2=1 b3=0 b4=1
xa2 a2 ctrl_word_pin b0=0 b1=1 b2=0 b3=0 b4=1
xa1 a1 ctrl_word_pin b0=0 b1=0 b2=1 b3=1 b4=1
xa0 a0 ctrl_word_pin b0=0 b1=1 b2=0 b3=1 b4=1
xd15 d15 ctrl_word_pin b0=0 b1=1 b2=0 b3=0 b4=1
xd14 d14 ctrl_word_pin b0=0 b1=0 b2=1 b3=0 b4=1
xd13 d13 ctrl_word_pin b0=0 b1=1 b2=0 b3=0 b4=1
xd12 d12 ctrl_word_pin b0=0 b1=0 b2=1 b3=0 b4=1
xd11 d11 ctrl_word_pin b0=0 b1=0 b2=1 b3=1 b4=1
xd10 d10 ctrl_word_pin b0=0 b1=1 b2=0 b3=1 b4=1
xd9 d9 ctrl_word_pin b0=0 b1=0 b2=1 b3=1 b4=1
xd8 d8 ctrl_word_pin b0=0 b1=1 b2=0 b3=1 b4=1
xd7 d7 ctrl_word_pin b0=0 b1=1 b2=0 b3=1 b4=1
xd6 d6 ctrl_word_pin b0=0 b1=1 b2=0 b3=1 b4=1
xd5 d5 ctrl_word_pin b0=0 b1=0 b2=1 b3=1 b4=1
xd4 d4 ctrl_word_pin b0=0 b1=0 b2=1 b3=1 b4=1
xd3 d3 ctrl_word_pin b0=0 b1=0 b2=1 b3=0 b4=1
xd2 d2 ctrl_word_pin b0=0 b1=0 b2=1 b3=0 b4=1
xd1 d1 ctrl_word_pin b0=0 b1=1 b2=0 b3=0 b4=1
xd0 d0 ctrl_word_pin b0=0 b1=1 b2=0 b3=0 b4=1

* DEVICE UNDER TEST
xctrl open rst_n men wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ men_q read_q write_q aq3 aq2 aq1 aq0
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ vdd vss tac8t_ctrl_io

* LOADS
* Each output drives a control buffer of the core, which drives 30 fF.
xbuf_men_q men_q men_q_pin vdd vss tac8t_ctrl_buffer
cload_men_q men_q_pin 0 30f
xbuf_read_q read_q read_q_pin vdd vss tac8t_ctrl_buffer
cload_read_q read_q_pin 0 30f
xbuf_write_q write_q write_q_pin vdd vss tac8t_ctrl_buffer
cload_write_q write_q_pin 0 30f
xbuf_aq3 aq3 aq3_pin vdd vss tac8t_ctrl_buffer
cload_aq3 aq3_pin 0 30f
xbuf_aq2 aq2 aq2_pin vdd vss tac8t_ctrl_buffer
cload_aq2 aq2_pin 0 30f
xbuf_aq1 aq1 aq1_pin vdd vss tac8t_ctrl_buffer
cload_aq1 aq1_pin 0 30f
xbuf_aq0 aq0 aq0_pin vdd vss tac8t_ctrl_buffer
cload_aq0 aq0_pin 0 30f
xbuf_dq15 dq15 dq15_pin vdd vss tac8t_ctrl_buffer
cload_dq15 dq15_pin 0 30f
xbuf_dq14 dq14 dq14_pin vdd vss tac8t_ctrl_buffer
cload_dq14 dq14_pin 0 30f
xbuf_dq13 dq13 dq13_pin vdd vss tac8t_ctrl_buffer
cload_dq13 dq13_pin 0 30f
xbuf_dq12 dq12 dq12_pin vdd vss tac8t_ctrl_buffer
cload_dq12 dq12_pin 0 30f
xbuf_dq11 dq11 dq11_pin vdd vss tac8t_ctrl_buffer
cload_dq11 dq11_pin 0 30f
xbuf_dq10 dq10 dq10_pin vdd vss tac8t_ctrl_buffer
cload_dq10 dq10_pin 0 30f
xbuf_dq9 dq9 dq9_pin vdd vss tac8t_ctrl_buffer
cload_dq9 dq9_pin 0 30f
xbuf_dq8 dq8 dq8_pin vdd vss tac8t_ctrl_buffer
cload_dq8 dq8_pin 0 30f
xbuf_dq7 dq7 dq7_pin vdd vss tac8t_ctrl_buffer
cload_dq7 dq7_pin 0 30f
xbuf_dq6 dq6 dq6_pin vdd vss tac8t_ctrl_buffer
cload_dq6 dq6_pin 0 30f
xbuf_dq5 dq5 dq5_pin vdd vss tac8t_ctrl_buffer
cload_dq5 dq5_pin 0 30f
xbuf_dq4 dq4 dq4_pin vdd vss tac8t_ctrl_buffer
cload_dq4 dq4_pin 0 30f
xbuf_dq3 dq3 dq3_pin vdd vss tac8t_ctrl_buffer
cload_dq3 dq3_pin 0 30f
xbuf_dq2 dq2 dq2_pin vdd vss tac8t_ctrl_buffer
cload_dq2 dq2_pin 0 30f
xbuf_dq1 dq1 dq1_pin vdd vss tac8t_ctrl_buffer
cload_dq1 dq1_pin 0 30f
xbuf_dq0 dq0 dq0_pin vdd vss tac8t_ctrl_buffer
cload_dq0 dq0_pin 0 30f

.control
set num_threads=1
* The adc_bridge reacts at the first timepoint past a threshold, so the step is kept short. It is
* also kept off a divisor of the bridge and latch delays, because a d_cosim output that lands on a
* timepoint stalls the run with 'Timestep too small' (seen here with 1 ps and 2 ps steps).
tran 1.7p 23n 0 1.7p

let half = vsup/2
let high = 0.7*vsup
let low = 0.3*vsup
let failures = 0

* LEVEL CHECKS
let level_word = (v(men_q) gt half)*4 + (v(read_q) gt half)*2 + (v(write_q) gt half)
let addr_word = (v(aq3) gt half)*8 + (v(aq2) gt half)*4 + (v(aq1) gt half)*2 + (v(aq0) gt half)
let din_word = (v(dq15) gt half)*32768 + (v(dq14) gt half)*16384 + (v(dq13) gt half)*8192 + (v(dq12) gt half)*4096
let din_word = din_word + (v(dq11) gt half)*2048 + (v(dq10) gt half)*1024 + (v(dq9) gt half)*512 + (v(dq8) gt half)*256
let din_word = din_word + (v(dq7) gt half)*128 + (v(dq6) gt half)*64 + (v(dq5) gt half)*32 + (v(dq4) gt half)*16
let din_word = din_word + (v(dq3) gt half)*8 + (v(dq2) gt half)*4 + (v(dq1) gt half)*2 + (v(dq0) gt half)*1

* An unknown latch output sits at half VDD on the bridge node, while its buffer may still settle
* to either rail, so every bridge node must be clear of half VDD.
let undecided = 0
foreach bridge men_q read_q write_q aq3 aq2 aq1 aq0 dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7
+ dq6 dq5 dq4 dq3 dq2 dq1 dq0
  let undecided = undecided + (abs(v($bridge) - half) lt 0.1*vsup)
end

* Follow at 3.5 ns, hold at 7.5 ns, new word at 9.6 ns, MEN back at 11.7 ns, hold with RST_N
* low at 15.7 ns, reset at 17.7 ns, release at 19.7 ns and hold at 22.8 ns
compose check_at values 3.5n 7.5n 9.6n 11.7n 15.7n 17.7n 19.7n 22.8n
compose want_level values 6 6 0 5 5 0 6 6
compose want_addr values 5 5 10 10 10 3 3 3
compose want_din values 42435 42435 23100 23100 23100 4080 4080 4080

let i = 0
while i < length(check_at)
  let at = check_at[i]
  let got_level = -1
  let got_addr = -1
  let got_din = -1
  let got_undecided = -1
  meas tran got_level find level_word at=$&at
  meas tran got_addr find addr_word at=$&at
  meas tran got_din find din_word at=$&at
  meas tran got_undecided find undecided at=$&at
  if got_level ne want_level[i] | got_addr ne want_addr[i] | got_din ne want_din[i] | got_undecided ne 0
    echo "fail at $&at s: levels $&got_level addr $&got_addr din $&got_din undecided $&got_undecided"
    let failures = failures + 1
  end
  let i = i + 1
end

* DELAY CHECKS
* Outputs are timed at their dac_bridge node ahead of the buffer, where the delay is the configured
* chain, the latch-to-port delay included, plus half the bridge edge. An input keeps its last
* level until it leaves the band between 0.3 and 0.7 VDD, so a rising OPEN or MEN is timed from
* its 0.7 VDD crossing.
let open_rise = -1
let men_rise = -1
let aq3_rise = -1
let aq2_fall = -1
let men_q_rise = -1
let men_q_reset = -1
let aq3_pin_rise = -1
let open_reset = -1
meas tran open_rise when v(open)=$&high rise=1
meas tran men_rise when v(men)=$&high rise=1
meas tran aq3_rise when v(aq3)=$&half rise=1 from=8n
meas tran aq2_fall when v(aq2)=$&half fall=1 from=8n
meas tran men_q_rise when v(men_q)=$&half rise=1 from=9n
meas tran men_q_reset when v(men_q)=$&half fall=1 from=16n
meas tran open_reset when v(open)=$&high rise=2
meas tran aq3_pin_rise when v(aq3_pin)=$&half rise=1 from=8n

* OPEN to addr_q rise and fall, OPEN to men_q under reset, MEN to men_q
let open_to_q = open_delay + latch_delay + addr_port + out_edge/2
let open_to_men_q = open_delay + latch_delay + enable_port + out_edge/2
let men_to_q = setup_path_delay + latch_delay + enable_port + out_edge/2
let delay_got = vector(4)
let delay_want = vector(4)
let delay_got[0] = aq3_rise - open_rise
let delay_got[1] = aq2_fall - open_rise
let delay_got[2] = men_q_reset - open_reset
let delay_got[3] = men_q_rise - men_rise
let delay_want[0] = open_to_q
let delay_want[1] = open_to_q
let delay_want[2] = open_to_men_q
let delay_want[3] = men_to_q
let i = 0
while i < 4
  let got_ps = delay_got[i]*1e12
  let want_ps = delay_want[i]*1e12
  if abs(delay_got[i] - delay_want[i]) gt 50p
    echo "fail delay $&i: $&got_ps ps against $&want_ps ps"
    let failures = failures + 1
  end
  let i = i + 1
end

* FIGURES
let latch_ps = latch_delay*1e12
let open_tree_ps = open_delay*1e12
let setup_path_ps = setup_path_delay*1e12
let hold_path_ps = hold_path_delay*1e12
let open_to_aq3_ps = (aq3_rise - open_rise)*1e12
let open_to_pin_ps = (aq3_pin_rise - open_rise)*1e12
echo "ctrl_latch_ps = $&latch_ps"
echo "ctrl_open_tree_ps = $&open_tree_ps"
echo "ctrl_setup_path_ps = $&setup_path_ps"
echo "ctrl_hold_path_ps = $&hold_path_ps"
echo "ctrl_open_to_q_ps = $&open_to_aq3_ps"
echo "ctrl_open_to_pin_ps = $&open_to_pin_ps"
echo "ctrl_failures = $&failures"
.endc

.end
