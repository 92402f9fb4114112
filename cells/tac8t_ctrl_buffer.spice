.subckt tac8t_ctrl_buffer in out vdd vss

* Two inverters drive about 30 fF of gate and wire load. The second is four times the first, for
* a stage fanout of about 3.
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2.0u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4.0u l=0.13u
.ends tac8t_ctrl_buffer
