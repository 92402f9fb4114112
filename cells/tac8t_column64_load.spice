* 64-ROW COLUMN AS A LOAD
* The read and power benches of tac8t_64 hold two 64-row columns as transistors (R34). Each of
* the other fourteen is this load: the gates that a column hangs on every shared line, at the level
* that its own node sits at in a read, each line's extracted wire inside the column, and one real
* cell on the critical row 63. The other wordlines stay low in these benches, so their loads are
* left out. Its bitlines and outputs are held by devices, not left floating.
.subckt tac8t_column64_load vdd vss wbl wblb grbl rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwl16 rwl17 rwl18 rwl19 rwl20 rwl21 rwl22 rwl23 rwl24 rwl25 rwl26 rwl27 rwl28 rwl29 rwl30 rwl31 rwl32 rwl33 rwl34 rwl35 rwl36 rwl37 rwl38 rwl39 rwl40 rwl41 rwl42 rwl43 rwl44 rwl45 rwl46 rwl47 rwl48 rwl49 rwl50 rwl51 rwl52 rwl53 rwl54 rwl55 rwl56 rwl57 rwl58 rwl59 rwl60 rwl61 rwl62 rwl63 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwl16 wwl17 wwl18 wwl19 wwl20 wwl21 wwl22 wwl23 wwl24 wwl25 wwl26 wwl27 wwl28 wwl29 wwl30 wwl31 wwl32 wwl33 wwl34 wwl35 wwl36 wwl37 wwl38 wwl39 wwl40 wwl41 wwl42 wwl43 wwl44 wwl45 wwl46 wwl47 wwl48 wwl49 wwl50 wwl51 wwl52 wwl53 wwl54 wwl55 wwl56 wwl57 wwl58 wwl59 wwl60 wwl61 wwl62 wwl63 pre_w_n pre_r_n rbl_clamp ren0 ren1 ren2 ren3 wd_en din gsout

* PRECHARGE GATES: four local RBL precharges and the global pair, four WBL pairs with equalisers
xprl rail_hi pre_r_n vdd vdd sg13_lv_pmos w=4.8u l=0.13u
xprg rail_hi pre_r_n vdd vdd sg13_lv_pmos w=2.0u l=0.13u
xpw rail_hi pre_w_n vdd vdd sg13_lv_pmos w=5.2u l=0.13u

* CLAMP, WRITE ENABLE, DATA AND FOOTER GATES
xcl rail_lo rbl_clamp vss vss sg13_lv_nmos w=1.5u l=0.13u
xwd rail_lo wd_en vss vss sg13_lv_nmos w=8.0u l=0.13u
xdp rail_hi din vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xdn rail_lo din vss vss sg13_lv_nmos w=1.2u l=0.13u
xf0 rail_lo ren0 vss vss sg13_lv_nmos w=0.9u l=0.13u
xf1 rail_lo ren1 vss vss sg13_lv_nmos w=0.9u l=0.13u
xf2 rail_lo ren2 vss vss sg13_lv_nmos w=0.9u l=0.13u
xf3 rail_lo ren3 vss vss sg13_lv_nmos w=0.9u l=0.13u
xhi rail_hi vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlo rail_lo vdd vss vss sg13_lv_nmos w=0.3u l=0.13u

* WIRES INSIDE THE COLUMN, from the 64-row column's extraction
cpr pre_r_n 0 44f
cpw pre_w_n 0 38f
ccl rbl_clamp 0 44f
cwd wd_en 0 42f
cdin din 0 21f
cren3 ren3 0 1f

* CRITICAL ROW
xcell wbl wblb rbl63 wwl63 rwl63 vdd vss tac8t_cell
xrbl rbl63 vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* HELD NODES
xwbl wbl vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xwblb wblb vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgrbl grbl vss vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xgsout gsout vdd vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends tac8t_column64_load
