.subckt tac8t_sense rbl sout vdd vss

* SKEWED INVERTER
* Wide PMOS over a minimum NMOS puts the trip near 0.6 VDD, so a
* falling RBL is seen early.
xpsk sout rbl vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnsk sout rbl vss vss sg13_lv_nmos w=0.15u l=0.13u

xkeep rbl sout vdd tac8t_keeper
.ends tac8t_sense

* KEEPER
* Long and narrow so that it stays under a quarter of the stack current
* at sf -40 C while still beating fifteen leaking cells at 125 C.
.subckt tac8t_keeper rbl fb vdd
xp rbl fb vdd vdd sg13_lv_pmos w=0.15u l=0.7u
.ends tac8t_keeper
