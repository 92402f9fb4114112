.subckt tac8t_row_driver pl ph rwl_en wwl_en rwl wwl vdd vss
xr pl ph rwl_en rwl vdd vss tac8t_row_driver_gate
xw pl ph wwl_en wwl vdd vss tac8t_row_driver_gate
.ends tac8t_row_driver

.subckt tac8t_row_driver_gate pl ph en wl vdd vss

* NAND3
* The enable sits next to the output, so its late edge sees the
* shortest stack.
xpl n pl vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xph n ph vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xpe n en vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xne n  en s1 vss sg13_lv_nmos w=0.9u l=0.13u
xnh s1 ph s2 vss sg13_lv_nmos w=0.9u l=0.13u
xnl s2 pl vss vss sg13_lv_nmos w=0.9u l=0.13u

* WORDLINE INVERTER
* 16 gates of 0.6 um (or 32 of 0.3 um) and about 50 um of wire,
* roughly 25 fF, rising in well under 0.7 ns at ss 1.0 V
xpo wl n vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xno wl n vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends tac8t_row_driver_gate
