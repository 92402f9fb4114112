.subckt tac8t_write_driver wbl wblb din wd_en vdd vss

* DATA SPLIT
xpinv dinb din vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv dinb din vss vss sg13_lv_nmos w=0.3u l=0.13u

* PULL-DOWN STACKS
* A 1 writes q high, so WBLB is pulled low when din is high.
* Each stack pulls 40 fF below 0.1 VDD in well under 1 ns at ss.
xnenl wbl   wd_en sl  vss sg13_lv_nmos w=1.0u l=0.13u
xndl  sl    dinb  vss vss sg13_lv_nmos w=1.0u l=0.13u
xnenr wblb  wd_en sr  vss sg13_lv_nmos w=1.0u l=0.13u
xndr  sr    din   vss vss sg13_lv_nmos w=1.0u l=0.13u

* CROSS-COUPLED HOLD
* Keeps the undriven line at VDD while the precharge is off. Kept
* narrow so the stacks win easily at sf.
xpkl wbl  wblb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xpkr wblb wbl  vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends tac8t_write_driver
