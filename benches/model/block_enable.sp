tac8t model: RWL_EN to the read enable of block 3 through its block enable

.include cells/tac8t_wires64.spice
.csparam vsup={vdd}
vdd vdd 0 {vdd}

* ADDRESS 63, set long before the edge
va5 a5_s 0 {vdd}
ra5 a5_s a5 50
va4 a4_s 0 {vdd}
ra4 a4_s a4 50
va3 a3_s 0 {vdd}
ra3 a3_s a3 50
va2 a2_s 0 {vdd}
ra2 a2_s a2 50
va1 a1_s 0 {vdd}
ra1 a1_s a1 50
va0 a0_s 0 {vdd}
ra0 a0_s a0 50
xpredlo a1 a0 pl0 pl1 pl2 pl3 vdd 0 tac8t_predecoder
xpredhi a3 a2 ph0 ph1 ph2 ph3 vdd 0 tac8t_predecoder
xpredblk a5 a4 pb0 pb1 pb2 pb3 vdd 0 tac8t_predecoder

* WORDLINE ENABLES
* RWL_EN comes from the timing chain's own last gates: the inverter that gives the delayed
* clock, the read and write NANDs and their output inverters. The read level is high and the
* write level low.
vcd cd_s 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rcd cd_s cd_in 50
vread read_s 0 {vdd}
rread read_s read_q 50
vwrite write_s 0 0
rwrite write_s write_q 50
xcdd cd_in c_dd vdd 0 tac8t_timing_inv wn=0.5u wp=1.0u
xrn read_q c_dd rwlb vdd 0 tac8t_timing_nand2 wn=0.9u wp=1.0u
xri rwlb rwl_en vdd 0 tac8t_timing_inv wn=1.5u wp=3.0u
xwn write_q c_dd wwlb vdd 0 tac8t_timing_nand2 wn=0.9u wp=1.0u
xwi wwlb wwl_en vdd 0 tac8t_timing_inv wn=1.5u wp=3.0u

* BLOCK ENABLES
* All four load RWL_EN. Each read enable carries its wire across the columns and along the
* block's row drivers.
xblk0 pb0 rwl_en wwl_en ren0 wwl_en0 vdd 0 tac8t_block_enable
xblk1 pb1 rwl_en wwl_en ren1 wwl_en1 vdd 0 tac8t_block_enable
xblk2 pb2 rwl_en wwl_en ren2 wwl_en2 vdd 0 tac8t_block_enable
xblk3 pb3 rwl_en wwl_en ren3 wwl_en3 vdd 0 tac8t_block_enable
xwren0 ren0 tac8t_wire_block
xwren1 ren1 tac8t_wire_block
xwren2 ren2 tac8t_wire_block
xwren3 ren3 tac8t_wire_block

* ROW DRIVERS OF BLOCK 3
xrow48 pl0 ph0 ren3 wwl_en3 rwl48 wwl48 vdd 0 tac8t_row_driver
xrow49 pl1 ph0 ren3 wwl_en3 rwl49 wwl49 vdd 0 tac8t_row_driver
xrow50 pl2 ph0 ren3 wwl_en3 rwl50 wwl50 vdd 0 tac8t_row_driver
xrow51 pl3 ph0 ren3 wwl_en3 rwl51 wwl51 vdd 0 tac8t_row_driver
xrow52 pl0 ph1 ren3 wwl_en3 rwl52 wwl52 vdd 0 tac8t_row_driver
xrow53 pl1 ph1 ren3 wwl_en3 rwl53 wwl53 vdd 0 tac8t_row_driver
xrow54 pl2 ph1 ren3 wwl_en3 rwl54 wwl54 vdd 0 tac8t_row_driver
xrow55 pl3 ph1 ren3 wwl_en3 rwl55 wwl55 vdd 0 tac8t_row_driver
xrow56 pl0 ph2 ren3 wwl_en3 rwl56 wwl56 vdd 0 tac8t_row_driver
xrow57 pl1 ph2 ren3 wwl_en3 rwl57 wwl57 vdd 0 tac8t_row_driver
xrow58 pl2 ph2 ren3 wwl_en3 rwl58 wwl58 vdd 0 tac8t_row_driver
xrow59 pl3 ph2 ren3 wwl_en3 rwl59 wwl59 vdd 0 tac8t_row_driver
xrow60 pl0 ph3 ren3 wwl_en3 rwl60 wwl60 vdd 0 tac8t_row_driver
xrow61 pl1 ph3 ren3 wwl_en3 rwl61 wwl61 vdd 0 tac8t_row_driver
xrow62 pl2 ph3 ren3 wwl_en3 rwl62 wwl62 vdd 0 tac8t_row_driver
xrow63 pl3 ph3 ren3 wwl_en3 rwl63 wwl63 vdd 0 tac8t_row_driver

* FOOTERS OF BLOCK 3
* One footed pull-down for each of the sixteen columns, on a precharged GRBL with its local
* sense output low, as before the local bitline falls.
xpd0 vdd 0 ren3 0 tac8t_local_pd
xpd1 vdd 0 ren3 0 tac8t_local_pd
xpd2 vdd 0 ren3 0 tac8t_local_pd
xpd3 vdd 0 ren3 0 tac8t_local_pd
xpd4 vdd 0 ren3 0 tac8t_local_pd
xpd5 vdd 0 ren3 0 tac8t_local_pd
xpd6 vdd 0 ren3 0 tac8t_local_pd
xpd7 vdd 0 ren3 0 tac8t_local_pd
xpd8 vdd 0 ren3 0 tac8t_local_pd
xpd9 vdd 0 ren3 0 tac8t_local_pd
xpd10 vdd 0 ren3 0 tac8t_local_pd
xpd11 vdd 0 ren3 0 tac8t_local_pd
xpd12 vdd 0 ren3 0 tac8t_local_pd
xpd13 vdd 0 ren3 0 tac8t_local_pd
xpd14 vdd 0 ren3 0 tac8t_local_pd
xpd15 vdd 0 ren3 0 tac8t_local_pd

* WORDLINE 63
* Only the selected row moves, so only its wordlines carry their sixteen cells and wire.
xwstub rwl63 tac8t_wire_stub
xwrwl rwl63 rwl63_far tac8t_wire_replica
xcell0 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell1 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell2 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell3 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell4 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell5 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell6 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell7 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell8 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell9 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell10 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell11 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell12 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell13 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell14 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
xcell15 vdd vdd vdd wwl63 rwl63_far vdd 0 tac8t_cell
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd}
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd}
.ic v(xcell2.q)=0 v(xcell2.qb)={vdd}
.ic v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd}
.ic v(xcell5.q)=0 v(xcell5.qb)={vdd}
.ic v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd}
.ic v(xcell8.q)=0 v(xcell8.qb)={vdd}
.ic v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd}
.ic v(xcell11.q)=0 v(xcell11.qb)={vdd}
.ic v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd}
.ic v(xcell14.q)=0 v(xcell14.qb)={vdd}
.ic v(xcell15.q)=0 v(xcell15.qb)={vdd}

.save v(rwl_en) v(ren3)

.tran 5p 3n

.control
set num_threads=1
run
let half = vsup/2
meas tran t_block trig v(rwl_en) val=half rise=1 targ v(ren3) val=half rise=1
let block_ns = t_block*1e9
echo "block_ns = $&block_ns"
.endc

.end
