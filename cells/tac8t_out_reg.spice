.subckt tac8t_out_reg sout sen dout vdd vss

* LOCAL SEN INVERSE
xpsi senb sen vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi senb sen vss vss sg13_lv_nmos w=0.3u l=0.13u

* MASTER, transparent while SEN is high
xnm1 sout sen  m vss sg13_lv_nmos w=0.3u l=0.13u
xpm1 sout senb m vdd sg13_lv_pmos w=0.3u l=0.13u
xpm2 mb m vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnm2 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xpm3 mf mb vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weak feedback
xnm3 mf mb vss vss sg13_lv_nmos w=0.15u l=0.13u
xnm4 mf senb m vss sg13_lv_nmos w=0.15u l=0.13u
xpm4 mf sen  m vdd sg13_lv_pmos w=0.15u l=0.13u

* SLAVE, transparent while SEN is low
xns1 mb senb s vss sg13_lv_nmos w=0.3u l=0.13u
xps1 mb sen  s vdd sg13_lv_pmos w=0.3u l=0.13u
xps3 sf dout vdd vdd sg13_lv_pmos w=0.15u l=0.13u  ; weak feedback
xns3 sf dout vss vss sg13_lv_nmos w=0.15u l=0.13u
xns4 sf sen  s vss sg13_lv_nmos w=0.15u l=0.13u
xps4 sf senb s vdd sg13_lv_pmos w=0.15u l=0.13u

* PIN DRIVER
* 10 fF pin load plus the wire to the macro edge
xpo dout s vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xno dout s vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends tac8t_out_reg
