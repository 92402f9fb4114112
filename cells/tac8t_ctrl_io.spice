* CORNER DELAYS
* Picked from vdd alone: ff at 1.32 V, tt at 1.2 V, and ss, sf and fs at 1.0 V.

* Latch delay of sg13g2_dlhq_1, the routed latch, the larger of D to Q and GATE to Q at 97 ps input
* slew and 1 fF, from the kit's Liberty. Fast 1.32 V -40 C gives 143 ps and typical 1.2 V 25 C gives
* 210 ps. Slow 1.08 V 125 C gives 314 ps, which is scaled to 1.0 V by the FO4 ratio 162/126 to 403 ps.
.param ctrl_latch_delay = {vdd > 1.26 ? 143p : (vdd > 1.1 ? 210p : 403p)}

* Q transition of the same cell at 1 fF, scaled alike at 1.0 V
.param ctrl_out_edge = {vdd > 1.26 ? 12p : (vdd > 1.1 ? 17p : 34p)}

* ROUTED PATHS OF THE CONTROL
* From the control's flow (`signoff sim signoff/tac8t.toml flow`, tac8t/flow_bench.py, which writes
* these lines to bridges.txt), each at the Liberty corner of its supply: slow with the 1.0 V derate
* at ss, sf and fs, typical at tt, fast at ff.
.param ctrl_open_delay = {vdd > 1.26 ? 0.155n : (vdd > 1.1 ? 0.218n : 0.403n)}
.param ctrl_open_early_delay = {vdd > 1.26 ? 0.151n : (vdd > 1.1 ? 0.213n : 0.392n)}
.param ctrl_hold_path_delay = {vdd > 1.26 ? 0.241n : (vdd > 1.1 ? 0.354n : 0.569n)}
.param ctrl_setup_path_delay = {vdd > 1.26 ? 0.408n : (vdd > 1.1 ? 0.604n : 1.197n)}
.param ctrl_enable_hold_path_delay = {vdd > 1.26 ? 0.286n : (vdd > 1.1 ? 0.421n : 0.681n)}
.param ctrl_data_setup_path_delay = {vdd > 1.26 ? 0.289n : (vdd > 1.1 ? 0.427n : 0.840n)}
.param ctrl_enable_port_delay = {vdd > 1.26 ? 0.112n : (vdd > 1.1 ? 0.196n : 0.403n)}
.param ctrl_addr_port_delay = {vdd > 1.26 ? 0.054n : (vdd > 1.1 ? 0.081n : 0.165n)}
.param ctrl_din_port_delay = {vdd > 1.26 ? 0.059n : (vdd > 1.1 ? 0.089n : 0.182n)}

* BRIDGE SETS
* 0, the macro benches: ADDR, DIN and WEN take the shortest path of any of them, which is the hold
* race, MEN and RST_N their longest, because they launch the RBL restore, and OPEN the latest branch
* of the clock tree.
* 1, setup cases: MEN and RST_N their longest path, ADDR, DIN and WEN the longest of any of them,
* and OPEN the earliest branch.
* 2, hold cases: every pin its shortest path and OPEN the latest branch.
* Every set carries the routed delay from each latch's Q to its port. ADDR, DIN and WEN share one
* delay in each set, because d_cosim can drop an output change when inputs that moved together
* reach it a few picoseconds apart.
.param ctrl_bridges = 0

.subckt tac8t_ctrl_io open rst_n men wen a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ men_q read_q write_q aq3 aq2 aq1 aq0
+ dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ vdd vss

* INPUT BRIDGES
.param open_path = {ctrl_bridges == 1 ? ctrl_open_early_delay : ctrl_open_delay}
.param enable_path = {ctrl_bridges == 2 ? ctrl_enable_hold_path_delay : ctrl_setup_path_delay}
.param data_path = {ctrl_bridges == 1 ? ctrl_data_setup_path_delay : ctrl_hold_path_delay}
.model clock_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay={open_path} fall_delay={open_path})
.model enable_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay={enable_path} fall_delay={enable_path})
.model data_adc adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay={data_path} fall_delay={data_path})

ain_open [%vd(open vss)] [open_d] clock_adc
ain_rst_n [%vd(rst_n vss)] [rst_n_d] enable_adc
ain_men [%vd(men vss)] [men_d] enable_adc
ain_wen [%vd(wen vss)] [wen_d] data_adc
ain_a3 [%vd(a3 vss)] [a3_d] data_adc
ain_a2 [%vd(a2 vss)] [a2_d] data_adc
ain_a1 [%vd(a1 vss)] [a1_d] data_adc
ain_a0 [%vd(a0 vss)] [a0_d] data_adc
ain_d15 [%vd(d15 vss)] [d15_d] data_adc
ain_d14 [%vd(d14 vss)] [d14_d] data_adc
ain_d13 [%vd(d13 vss)] [d13_d] data_adc
ain_d12 [%vd(d12 vss)] [d12_d] data_adc
ain_d11 [%vd(d11 vss)] [d11_d] data_adc
ain_d10 [%vd(d10 vss)] [d10_d] data_adc
ain_d9 [%vd(d9 vss)] [d9_d] data_adc
ain_d8 [%vd(d8 vss)] [d8_d] data_adc
ain_d7 [%vd(d7 vss)] [d7_d] data_adc
ain_d6 [%vd(d6 vss)] [d6_d] data_adc
ain_d5 [%vd(d5 vss)] [d5_d] data_adc
ain_d4 [%vd(d4 vss)] [d4_d] data_adc
ain_d3 [%vd(d3 vss)] [d3_d] data_adc
ain_d2 [%vd(d2 vss)] [d2_d] data_adc
ain_d1 [%vd(d1 vss)] [d1_d] data_adc
ain_d0 [%vd(d0 vss)] [d0_d] data_adc

* LOGIC
* Each deck defines the model tac8t_ctrl_sim, because its path to the compiled RTL must be absolute.
actrl [open_d rst_n_d men_d wen_d a3_d a2_d a1_d a0_d d15_d d14_d d13_d d12_d d11_d d10_d d9_d d8_d
+ d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d]
+ [men_q_d read_q_d write_q_d aq3_d aq2_d aq1_d aq0_d dq15_d dq14_d dq13_d dq12_d dq11_d dq10_d
+ dq9_d dq8_d dq7_d dq6_d dq5_d dq4_d dq3_d dq2_d dq1_d dq0_d] tac8t_ctrl_sim

* LATCH TO PORT
.model enable_port d_buffer(rise_delay={ctrl_enable_port_delay} fall_delay={ctrl_enable_port_delay})
.model addr_port d_buffer(rise_delay={ctrl_addr_port_delay} fall_delay={ctrl_addr_port_delay})
.model din_port d_buffer(rise_delay={ctrl_din_port_delay} fall_delay={ctrl_din_port_delay})
aport_men_q men_q_d men_q_p enable_port
aport_read_q read_q_d read_q_p enable_port
aport_write_q write_q_d write_q_p enable_port
aport_aq3 aq3_d aq3_p addr_port
aport_aq2 aq2_d aq2_p addr_port
aport_aq1 aq1_d aq1_p addr_port
aport_aq0 aq0_d aq0_p addr_port
aport_dq15 dq15_d dq15_p din_port
aport_dq14 dq14_d dq14_p din_port
aport_dq13 dq13_d dq13_p din_port
aport_dq12 dq12_d dq12_p din_port
aport_dq11 dq11_d dq11_p din_port
aport_dq10 dq10_d dq10_p din_port
aport_dq9 dq9_d dq9_p din_port
aport_dq8 dq8_d dq8_p din_port
aport_dq7 dq7_d dq7_p din_port
aport_dq6 dq6_d dq6_p din_port
aport_dq5 dq5_d dq5_p din_port
aport_dq4 dq4_d dq4_p din_port
aport_dq3 dq3_d dq3_p din_port
aport_dq2 dq2_d dq2_p din_port
aport_dq1 dq1_d dq1_p din_port
aport_dq0 dq0_d dq0_p din_port

* OUTPUT BRIDGES
* Each drives a transistor buffer of the core on VDD.
.model level_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={ctrl_out_edge} t_fall={ctrl_out_edge})

aout_men_q [men_q_p] [%vd(men_q vss)] level_dac
aout_read_q [read_q_p] [%vd(read_q vss)] level_dac
aout_write_q [write_q_p] [%vd(write_q vss)] level_dac
aout_aq3 [aq3_p] [%vd(aq3 vss)] level_dac
aout_aq2 [aq2_p] [%vd(aq2 vss)] level_dac
aout_aq1 [aq1_p] [%vd(aq1 vss)] level_dac
aout_aq0 [aq0_p] [%vd(aq0 vss)] level_dac
aout_dq15 [dq15_p] [%vd(dq15 vss)] level_dac
aout_dq14 [dq14_p] [%vd(dq14 vss)] level_dac
aout_dq13 [dq13_p] [%vd(dq13 vss)] level_dac
aout_dq12 [dq12_p] [%vd(dq12 vss)] level_dac
aout_dq11 [dq11_p] [%vd(dq11 vss)] level_dac
aout_dq10 [dq10_p] [%vd(dq10 vss)] level_dac
aout_dq9 [dq9_p] [%vd(dq9 vss)] level_dac
aout_dq8 [dq8_p] [%vd(dq8 vss)] level_dac
aout_dq7 [dq7_p] [%vd(dq7 vss)] level_dac
aout_dq6 [dq6_p] [%vd(dq6 vss)] level_dac
aout_dq5 [dq5_p] [%vd(dq5 vss)] level_dac
aout_dq4 [dq4_p] [%vd(dq4 vss)] level_dac
aout_dq3 [dq3_p] [%vd(dq3 vss)] level_dac
aout_dq2 [dq2_p] [%vd(dq2 vss)] level_dac
aout_dq1 [dq1_p] [%vd(dq1 vss)] level_dac
aout_dq0 [dq0_p] [%vd(dq0 vss)] level_dac


.ends tac8t_ctrl_io
