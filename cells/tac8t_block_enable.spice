.subckt tac8t_block_enable pb rwl_en wwl_en ren wwl_en_b vdd vss

* BLOCK ENABLES OF tac8t_64
* The block's predecode line gates the timing chain's wordline enables, so that only the
* selected block's sixteen row drivers see them. The read enable also drives the block's sixteen
* local footers (design review R33), 36 um of gate against the 22 um of row-driver inputs that
* the timing chain's 1.5/3.0 um inverter drives in the 16-word macro, so its inverter is a third
* wider. The write enable keeps the timing chain's sizes.
xrn rn pb rwl_en vdd vss tac8t_block_nand2 wn=0.9u wp=1.0u
xri ren rn vdd vss tac8t_block_inv wn=2.0u wp=4.0u
xwn wn pb wwl_en vdd vss tac8t_block_nand2 wn=0.9u wp=1.0u
xwi wwl_en_b wn vdd vss tac8t_block_inv wn=1.5u wp=3.0u
.ends tac8t_block_enable

.subckt tac8t_block_nand2 y a b vdd vss wn=0.9u wp=1.0u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
* the enable, which arrives last, next to the output
xnb y b mid vss sg13_lv_nmos w={wn} l=0.13u
xna mid a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_block_nand2

.subckt tac8t_block_inv y a vdd vss wn=1.5u wp=3.0u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
.ends tac8t_block_inv
