.subckt tac8t_timing64 clk men_q read_q write_q pre_w_n pre_r_n rbl_clamp wd_en rwl_en wwl_en sen open rep_near rep_far vdd vss

* TIMING CHAIN OF THE 16-WORD MACRO
xchain clk men_q read_q write_q pre_w_chain pre_r_chain clamp_chain wd_chain rwl_en wwl_en sen open rep_near rep_far vdd vss tac8t_timing

* LINE DRIVERS
* Four local blocks and the global sense hang on each of these lines, so their gate loads grow by
* four to six times against the 16-word core: PRE_R_N 109 um of PMOS gate, WD_EN 128 um of NMOS,
* PRE_W_N 83 um, RBL_CLAMP 24 um, each with about 110 um of wire. A second inverter pair at a
* stage fanout of four to five keeps their edges near those of the 16-word macro. Both edges of
* each line move later by the pair's delay, as the wordlines do through the block enables.
xpr1 pre_r_chain pre_r_b vdd vss tac8t_timing_inv wn=2.0u wp=4.0u
xpr2 pre_r_b pre_r_n vdd vss tac8t_timing_inv wn=8.0u wp=16.0u
xwd1 wd_chain wd_b vdd vss tac8t_timing_inv wn=2.0u wp=4.0u
xwd2 wd_b wd_en vdd vss tac8t_timing_inv wn=8.0u wp=16.0u
xpw1 pre_w_chain pre_w_b vdd vss tac8t_timing_inv wn=2.0u wp=4.0u
xpw2 pre_w_b pre_w_n vdd vss tac8t_timing_inv wn=6.0u wp=12.0u
xcl1 clamp_chain clamp_b vdd vss tac8t_timing_inv wn=0.6u wp=1.2u
xcl2 clamp_b rbl_clamp vdd vss tac8t_timing_inv wn=2.0u wp=4.0u
.ends tac8t_timing64
