.subckt tac8t_predecoder a1 a0 p0 p1 p2 p3 vdd vss

* COMPLEMENTS
xpi1 a1b a1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni1 a1b a1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpi0 a0b a0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xni0 a0b a0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* NAND2 PLUS INVERTER, ONE PER LINE
* Each line fans out to eight NAND3 inputs of four row drivers.
xd0 a1b a0b p0 vdd vss tac8t_predecoder_and
xd1 a1b a0  p1 vdd vss tac8t_predecoder_and
xd2 a1  a0b p2 vdd vss tac8t_predecoder_and
xd3 a1  a0  p3 vdd vss tac8t_predecoder_and
.ends tac8t_predecoder

.subckt tac8t_predecoder_and a b y vdd vss
xpa n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb n b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna n a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
xpy y n vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xny y n vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends tac8t_predecoder_and
