.subckt tac8t_block_enable pb rwl_en wwl_en ren wwl_en_b vdd vss

* BLOCK ENABLES OF tac8t_64
* The block's predecode line gates the timing chain's wordline enables, so that only the
* selected block's sixteen row drivers see them. The gates are the timing chain's own
* (cells/tac8t_timing.spice), the enable, which arrives last, on the input next to the output.
* The read enable also drives the block's sixteen local footers (design review R33), 36 um of
* gate against the 22 um of row-driver inputs that the timing chain's 1.5/3.0 um inverter drives
* in the 16-word macro, so its inverter is a third wider. The write enable keeps the chain's sizes.
xrn rwl_en pb rn vdd vss tac8t_timing_nand2 wn=0.9u wp=1.0u
xri rn ren vdd vss tac8t_timing_inv wn=2.0u wp=4.0u
xwn wwl_en pb wn vdd vss tac8t_timing_nand2 wn=0.9u wp=1.0u
xwi wn wwl_en_b vdd vss tac8t_timing_inv wn=1.5u wp=3.0u
.ends tac8t_block_enable
