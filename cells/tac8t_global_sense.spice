.subckt tac8t_global_sense grbl gsout pre_r_n rbl_clamp vdd vss

* GLOBAL PRECHARGE
* Restores the global bitline, about twice the local bitline's capacitance, from VSS in under
* 0.5 ns at ss 1.0 V -40 C: two 1.0 um fingers against the local precharge's 1.2 um.
xpg1 grbl pre_r_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xpg2 grbl pre_r_n vdd vdd sg13_lv_pmos w=1.0u l=0.13u

* idle clamp, only holds the global bitline at VSS against the precharge's leakage
xnclamp grbl rbl_clamp vss vss sg13_lv_nmos w=0.3u l=0.13u

* SKEWED INVERTER
* The local sense's sizes: the trip near 0.6 VDD sees the falling global bitline early.
xpsk gsout grbl vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xnsk gsout grbl vss vss sg13_lv_nmos w=0.15u l=0.13u

* KEEPER
* The local keeper's size. It holds a stored 0 against four off pull-downs, far less leakage
* than fifteen cells, and a pull-down pair beats it by far more than a cell's stack does.
xkeep grbl gsout vdd vdd sg13_lv_pmos w=0.15u l=0.7u
.ends tac8t_global_sense
