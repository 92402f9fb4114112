* CORNER DELAYS
* Picked from vdd alone: ff at 1.32 V, tt at 1.2 V, and ss, sf and fs at 1.0 V.

* Latch delay of sg13g2_dllrq_1, the larger of D to Q and GATE_N to Q at 97 ps input slew and
* 1 fF, from the kit's Liberty. Fast 1.32 V -40 C gives 168 ps and typical 1.2 V 25 C gives 245 ps.
* Slow 1.08 V 125 C gives 366 ps, which is scaled to 1.0 V by the FO4 ratio 162/126 to 470 ps.
.param ctrl_latch_delay = {vdd > 1.26 ? 168p : (vdd > 1.1 ? 245p : 470p)}

* Q transition of the same cell at 1 fF, scaled alike at 1.0 V
.param ctrl_out_edge = {vdd > 1.26 ? 16p : (vdd > 1.1 ? 23p : 45p)}

* ROUTED PATHS OF THE CONTROL
* From the control's flow (`signoff sim signoff/tac8t.toml flow`, tac8t/flow_bench.py), each at the
* Liberty corner of its supply: slow with the 1.0 V derate at ss, sf and fs, typical at tt, fast at
* ff. OPEN carries the latest insertion delay of the clock tree.
.param ctrl_open_delay = {vdd > 1.26 ? 0.155n : (vdd > 1.1 ? 0.219n : 0.403n)}

* ADDR, DIN and WEN carry the shortest routed path of any of them, which is the hold race. The
* flow's hold repair pads every pin to the tree delay plus 50 ps at least.
.param ctrl_hold_path_delay = {vdd > 1.26 ? 0.241n : (vdd > 1.1 ? 0.354n : 0.569n)}

* MEN and RST_N carry the longest routed path of either, because they launch the RBL restore and
* so set the setup time.
.param ctrl_setup_path_delay = {vdd > 1.26 ? 0.408n : (vdd > 1.1 ? 0.604n : 1.197n)}

.subckt tac8t_ctrl_io open rst_n men wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ men_q read_q write_q aq3 aq2 aq1 aq0
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ vdd vss

* INPUT BRIDGES
.model clock_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay={ctrl_open_delay} fall_delay={ctrl_open_delay})
.model setup_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay={ctrl_setup_path_delay} fall_delay={ctrl_setup_path_delay})
.model hold_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd}
+ rise_delay={ctrl_hold_path_delay} fall_delay={ctrl_hold_path_delay})

ain_open [%vd(open vss)] [open_d] clock_adc
ain_rst_n [%vd(rst_n vss)] [rst_n_d] setup_adc
ain_men [%vd(men vss)] [men_d] setup_adc
ain_wen [%vd(wen vss)] [wen_d] hold_adc
ain_a3 [%vd(a3 vss)] [a3_d] hold_adc
ain_a2 [%vd(a2 vss)] [a2_d] hold_adc
ain_a1 [%vd(a1 vss)] [a1_d] hold_adc
ain_a0 [%vd(a0 vss)] [a0_d] hold_adc
ain_d15 [%vd(d15 vss)] [d15_d] hold_adc
ain_d14 [%vd(d14 vss)] [d14_d] hold_adc
ain_d13 [%vd(d13 vss)] [d13_d] hold_adc
ain_d12 [%vd(d12 vss)] [d12_d] hold_adc
ain_d11 [%vd(d11 vss)] [d11_d] hold_adc
ain_d10 [%vd(d10 vss)] [d10_d] hold_adc
ain_d9 [%vd(d9 vss)] [d9_d] hold_adc
ain_d8 [%vd(d8 vss)] [d8_d] hold_adc
ain_d7 [%vd(d7 vss)] [d7_d] hold_adc
ain_d6 [%vd(d6 vss)] [d6_d] hold_adc
ain_d5 [%vd(d5 vss)] [d5_d] hold_adc
ain_d4 [%vd(d4 vss)] [d4_d] hold_adc
ain_d3 [%vd(d3 vss)] [d3_d] hold_adc
ain_d2 [%vd(d2 vss)] [d2_d] hold_adc
ain_d1 [%vd(d1 vss)] [d1_d] hold_adc
ain_d0 [%vd(d0 vss)] [d0_d] hold_adc

* LOGIC
* Each deck defines the model tac8t_ctrl_sim, because its path to the compiled RTL must be absolute.
actrl [open_d rst_n_d men_d wen_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [men_q_d read_q_d write_q_d aq3_d aq2_d aq1_d aq0_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d
+ dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] tac8t_ctrl_sim

* OUTPUT BRIDGES
.model level_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={ctrl_out_edge} t_fall={ctrl_out_edge})

aout_men_q [men_q_d] [%vd(men_q_dac vss)] level_dac
aout_read_q [read_q_d] [%vd(read_q_dac vss)] level_dac
aout_write_q [write_q_d] [%vd(write_q_dac vss)] level_dac
aout_aq3 [aq3_d] [%vd(aq3_dac vss)] level_dac
aout_aq2 [aq2_d] [%vd(aq2_dac vss)] level_dac
aout_aq1 [aq1_d] [%vd(aq1_dac vss)] level_dac
aout_aq0 [aq0_d] [%vd(aq0_dac vss)] level_dac
aout_dq15 [dq15_d] [%vd(dq15_dac vss)] level_dac
aout_dq14 [dq14_d] [%vd(dq14_dac vss)] level_dac
aout_dq13 [dq13_d] [%vd(dq13_dac vss)] level_dac
aout_dq12 [dq12_d] [%vd(dq12_dac vss)] level_dac
aout_dq11 [dq11_d] [%vd(dq11_dac vss)] level_dac
aout_dq10 [dq10_d] [%vd(dq10_dac vss)] level_dac
aout_dq9 [dq9_d] [%vd(dq9_dac vss)] level_dac
aout_dq8 [dq8_d] [%vd(dq8_dac vss)] level_dac
aout_dq7 [dq7_d] [%vd(dq7_dac vss)] level_dac
aout_dq6 [dq6_d] [%vd(dq6_dac vss)] level_dac
aout_dq5 [dq5_d] [%vd(dq5_dac vss)] level_dac
aout_dq4 [dq4_d] [%vd(dq4_dac vss)] level_dac
aout_dq3 [dq3_d] [%vd(dq3_dac vss)] level_dac
aout_dq2 [dq2_d] [%vd(dq2_dac vss)] level_dac
aout_dq1 [dq1_d] [%vd(dq1_dac vss)] level_dac
aout_dq0 [dq0_d] [%vd(dq0_dac vss)] level_dac

* OUTPUT BUFFERS
xbuf_men_q men_q_dac men_q vdd vss tac8t_ctrl_buffer
xbuf_read_q read_q_dac read_q vdd vss tac8t_ctrl_buffer
xbuf_write_q write_q_dac write_q vdd vss tac8t_ctrl_buffer
xbuf_aq3 aq3_dac aq3 vdd vss tac8t_ctrl_buffer
xbuf_aq2 aq2_dac aq2 vdd vss tac8t_ctrl_buffer
xbuf_aq1 aq1_dac aq1 vdd vss tac8t_ctrl_buffer
xbuf_aq0 aq0_dac aq0 vdd vss tac8t_ctrl_buffer
xbuf_dq15 dq15_dac dq15 vdd vss tac8t_ctrl_buffer
xbuf_dq14 dq14_dac dq14 vdd vss tac8t_ctrl_buffer
xbuf_dq13 dq13_dac dq13 vdd vss tac8t_ctrl_buffer
xbuf_dq12 dq12_dac dq12 vdd vss tac8t_ctrl_buffer
xbuf_dq11 dq11_dac dq11 vdd vss tac8t_ctrl_buffer
xbuf_dq10 dq10_dac dq10 vdd vss tac8t_ctrl_buffer
xbuf_dq9 dq9_dac dq9 vdd vss tac8t_ctrl_buffer
xbuf_dq8 dq8_dac dq8 vdd vss tac8t_ctrl_buffer
xbuf_dq7 dq7_dac dq7 vdd vss tac8t_ctrl_buffer
xbuf_dq6 dq6_dac dq6 vdd vss tac8t_ctrl_buffer
xbuf_dq5 dq5_dac dq5 vdd vss tac8t_ctrl_buffer
xbuf_dq4 dq4_dac dq4 vdd vss tac8t_ctrl_buffer
xbuf_dq3 dq3_dac dq3 vdd vss tac8t_ctrl_buffer
xbuf_dq2 dq2_dac dq2 vdd vss tac8t_ctrl_buffer
xbuf_dq1 dq1_dac dq1 vdd vss tac8t_ctrl_buffer
xbuf_dq0 dq0_dac dq0 vdd vss tac8t_ctrl_buffer

.ends tac8t_ctrl_io
