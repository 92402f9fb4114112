.subckt tac8t_timing clk men_q read_q write_q pre_w_n pre_r_n rbl_clamp wd_en rwl_en wwl_en sen open rep_near rep_far vdd vss

* CLOCK BUFFER
xck1 clk ckb vdd vss tac8t_timing_inv wn=0.5u wp=1.0u
xck2 ckb c   vdd vss tac8t_timing_inv wn=1.0u wp=2.0u

* DELAYED CLOCKS
* c_d orders WD_EN after the precharge turns off, c_dd orders the
* wordline enables after WD_EN.
xcd1 c   cdb  vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xcd2 cdb c_d  vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xcd3 c_d cddb vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xcd4 cddb c_dd vdd vss tac8t_timing_inv wn=0.5u wp=1.0u

* FAR-END WORDLINE REPLICA
* A row driver that fires with either wordline enable drives a dummy
* wordline (sixteen RA gates here, the wire in the macro's wire loads).
* Its far end is detected by an inverter skewed to a low trip, so rep
* stays high until the far end is close to VSS.
xrpo rwl_en wwl_en repdn vdd vss tac8t_timing_nor2 wn=0.3u wp=0.6u
xrpi repdn repd vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xrep vdd vdd repd vss rep_near rep_dummy vdd vss tac8t_row_driver
xrg0  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg1  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg2  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg3  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg4  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg5  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg6  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg7  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg8  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg9  vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg10 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg11 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg12 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg13 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg14 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrg15 vss rep_far vss vss sg13_lv_nmos w=0.6u l=0.13u
xrdp repn rep_far vdd vdd sg13_lv_pmos w=0.15u l=0.26u  ; low trip
xrdn repn rep_far vss vss sg13_lv_nmos w=0.9u l=0.13u
xrdi repn rep vdd vss tac8t_timing_inv wn=0.3u wp=0.6u

* LOW PHASE WITH EVERY WORDLINE OFF
xeo c rep endokn_b vdd vss tac8t_timing_nor2 wn=0.3u wp=0.6u
xei endokn_b endokn vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xen endokn endok vdd vss tac8t_timing_inv wn=0.3u wp=0.6u

* LATCH OPEN
* Taken from the CLK pin by a single gate, because every picosecond
* between the rising edge and the latches closing is taken from the
* 0.3 ns hold time. It rises only once WD_EN is off too. The PMOS stack
* fits the gate row's P band; its rise falls in the low phase.
xop clk rep wd_en open vdd vss tac8t_timing_nor3 wn=0.6u wp=1.4u

* WRITE BITLINE PRECHARGE, off through a write cycle until endok
xwn write_q writen vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xpwn writen endok prewb vdd vss tac8t_timing_nor2 wn=0.3u wp=0.6u
xpw1 prewb prew1 vdd vss tac8t_timing_inv wn=0.5u wp=1.0u
xpw2 prew1 pre_w_n vdd vss tac8t_timing_inv wn=1.5u wp=3.0u

* READ BITLINE PRECHARGE AND CLAMP
* RBL is restored only while the latched MEN is high, released through
* a read until endok, and clamped to VSS otherwise.
xra read_q endokn racn vdd vss tac8t_timing_nand2 wn=0.6u wp=0.6u
xpr men_q racn prer vdd vss tac8t_timing_nand2 wn=0.6u wp=0.6u
xpr1 prer prer1 vdd vss tac8t_timing_inv wn=0.6u wp=1.2u
xpr2 prer1 pre_r_n vdd vss tac8t_timing_inv wn=1.5u wp=3.0u
xcl1 men_q menb vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xcl2 menb menbb vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xcl3 menbb rbl_clamp vdd vss tac8t_timing_inv wn=0.6u wp=1.2u

* WRITE DRIVER ENABLE, held until the replica wordline is low
xwo c_d rep wdo_b vdd vss tac8t_timing_nor2 wn=0.3u wp=0.6u
xwa write_q wdo_b wdnb vdd vss tac8t_timing_or_nand wn=0.6u wp=0.6u
xwd1 wdnb wd_en vdd vss tac8t_timing_inv wn=1.5u wp=3.0u

* WORDLINE ENABLES
* Each NAND's NMOS stack fits the gate row's N band of 0.9 um.
xrn read_q c_dd rwlb vdd vss tac8t_timing_nand2 wn=0.9u wp=1.0u
xri rwlb rwl_en vdd vss tac8t_timing_inv wn=1.5u wp=3.0u
xwn2 write_q c_dd wwlb vdd vss tac8t_timing_nand2 wn=0.9u wp=1.0u
xwi wwlb wwl_en vdd vss tac8t_timing_inv wn=1.5u wp=3.0u

* SENSE WINDOW, from the undelayed clock so it closes first
xsn read_q c senb vdd vss tac8t_timing_nand2 wn=0.9u wp=1.0u
xsi senb sen vdd vss tac8t_timing_inv wn=1.5u wp=3.0u
.ends tac8t_timing

* GATES
.subckt tac8t_timing_inv a y vdd vss wn=0.3u wp=0.6u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_timing_inv

.subckt tac8t_timing_nand2 a b y vdd vss wn=0.6u wp=0.6u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_timing_nand2

* NAND of a with NOT b, used as write_q AND (c_d OR rep)
.subckt tac8t_timing_or_nand a bn y vdd vss wn=0.6u wp=0.6u
xi bn b vdd vss tac8t_timing_inv wn=0.3u wp=0.6u
xg a b y vdd vss tac8t_timing_nand2 wn={wn} wp={wp}
.ends tac8t_timing_or_nand

.subckt tac8t_timing_nor2 a b y vdd vss wn=0.3u wp=0.6u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_timing_nor2

.subckt tac8t_timing_nor3 a b c y vdd vss wn=0.3u wp=0.9u
xpa m1 a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb m2 b m1 vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c m2 vdd sg13_lv_pmos w={wp} l=0.13u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_timing_nor3
