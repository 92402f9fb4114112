.subckt tac8t_precharge wbl wblb rbl pre_w_n pre_r_n rbl_clamp vdd vss

* WRITE BITLINE PAIR
* 0.5 um restores about 40 fF of WBL in under 1 ns at ss 1.0 V -40 C
xpwbl  wbl  pre_w_n vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpwblb wblb pre_w_n vdd  vdd sg13_lv_pmos w=0.5u l=0.13u
xpeq   wbl  pre_w_n wblb vdd sg13_lv_pmos w=0.3u l=0.13u  ; equaliser

* READ BITLINE
* RBL restore from VSS must fit in 0.5 ns at ss 1.0 V -40 C, so the
* precharge is wide. Long idle periods leave it off with full VDS, but
* at 1 um per column its leakage is shared by sixteen bits.
xprbl rbl pre_r_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* idle clamp, only holds RBL at VSS against the stack leakage
xnclamp rbl rbl_clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tac8t_precharge
