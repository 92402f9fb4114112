tac8t column: RBL margin of a stored 0 against fifteen leaking cells

.csparam vsup={vdd}

* SUPPLY
vdd vdd 0 {vdd}

* DRIVERS AND LOADS AROUND THE COLUMN
* Row drivers, the output register and a second sense stay schematic.
.include cells/tac8t_row_driver.spice
.include cells/tac8t_out_reg.spice
.include cells/tac8t_sense.spice

* CONTROL FROM THE CLOCK EDGES
* The first read is a 40 MHz cycle, with the sense window closing at the
* falling edge 12.4 ns after the rising one. The second read keeps CLK
* high for 2.5 us, so the keeper alone holds RBL at the end.
vpre pre_s 0 pwl(0 0 5.15n 0 5.25n {vdd} 17.85n {vdd} 17.95n 0
+ 30.15n 0 30.25n {vdd} 2530.15n {vdd} 2530.25n 0)
vrwl rwl_s 0 pwl(0 0 5.35n 0 5.45n {vdd} 17.55n {vdd} 17.65n 0
+ 30.35n 0 30.45n {vdd} 2529.95n {vdd} 2530.05n 0)
vsen sen_s 0 pwl(0 0 4.95n 0 5.05n {vdd} 17.35n {vdd} 17.45n 0
+ 29.95n 0 30.05n {vdd} 2529.75n {vdd} 2529.85n 0)
rpre pre_s pre_in 50
rrwl rwl_s rwl_in 50
rsen sen_s sen_in 50

* TIMING BUFFERS
xbpre pre_in pre_r_n vdd 0 column_buffer
xbrwl rwl_in rwl_en vdd 0 column_buffer
xbsen sen_in sen vdd 0 column_buffer

* Idle levels: WBL precharge on, clamp and write driver off
xbidle 0 idle_low vdd 0 column_buffer

* ROW DRIVERS
* Row 15, the farthest from the sense, is read. The other rows see the
* same enable with their predecode line low.
xrow0  idle_low vdd rwl_en idle_low rwl0  wwl0  vdd 0 tac8t_row_driver
xrow1  idle_low vdd rwl_en idle_low rwl1  wwl1  vdd 0 tac8t_row_driver
xrow2  idle_low vdd rwl_en idle_low rwl2  wwl2  vdd 0 tac8t_row_driver
xrow3  idle_low vdd rwl_en idle_low rwl3  wwl3  vdd 0 tac8t_row_driver
xrow4  idle_low vdd rwl_en idle_low rwl4  wwl4  vdd 0 tac8t_row_driver
xrow5  idle_low vdd rwl_en idle_low rwl5  wwl5  vdd 0 tac8t_row_driver
xrow6  idle_low vdd rwl_en idle_low rwl6  wwl6  vdd 0 tac8t_row_driver
xrow7  idle_low vdd rwl_en idle_low rwl7  wwl7  vdd 0 tac8t_row_driver
xrow8  idle_low vdd rwl_en idle_low rwl8  wwl8  vdd 0 tac8t_row_driver
xrow9  idle_low vdd rwl_en idle_low rwl9  wwl9  vdd 0 tac8t_row_driver
xrow10 idle_low vdd rwl_en idle_low rwl10 wwl10 vdd 0 tac8t_row_driver
xrow11 idle_low vdd rwl_en idle_low rwl11 wwl11 vdd 0 tac8t_row_driver
xrow12 idle_low vdd rwl_en idle_low rwl12 wwl12 vdd 0 tac8t_row_driver
xrow13 idle_low vdd rwl_en idle_low rwl13 wwl13 vdd 0 tac8t_row_driver
xrow14 idle_low vdd rwl_en idle_low rwl14 wwl14 vdd 0 tac8t_row_driver
xrow15 vdd      vdd rwl_en idle_low rwl15 wwl15 vdd 0 tac8t_row_driver

* COLUMN
xcol wbl wblb rbl
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ idle_low pre_r_n idle_low idle_low idle_low sout vdd 0 tac8t_column

* Output register as the sense load
xout sout sen dout vdd 0 tac8t_out_reg
cdout dout 0 10f

* SENSE TRIP POINT
* A separate sense inverter on a slow ramp gives the trip that the
* margins are taken against.
vtrip tin 0 pwl(0 0 2535n {vdd})
xtrip tin tout vdd 0 tac8t_sense

* STORED DATA
* Cell 15 holds the 0 whose RBL must stay high; every other cell holds
* a 1, so its read stack leaks into RBL.
.ic v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(rbl)={vdd} v(wbl)={vdd} v(wblb)={vdd} v(sout)=0 v(xout.m)=0 v(xout.s)={vdd} v(dout)=0

.subckt column_buffer in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xn1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=4.0u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=2.0u l=0.13u
.ends column_buffer

.save v(rbl) v(sen) v(sout) v(rwl15) v(pre_r_n) v(tin) v(tout) v(dout)
.save v(xcol.xcell0.q) v(xcol.xcell0.qb) v(xcol.xcell1.q) v(xcol.xcell1.qb)
.save v(xcol.xcell2.q) v(xcol.xcell2.qb) v(xcol.xcell3.q) v(xcol.xcell3.qb)
.save v(xcol.xcell4.q) v(xcol.xcell4.qb) v(xcol.xcell5.q) v(xcol.xcell5.qb)
.save v(xcol.xcell6.q) v(xcol.xcell6.qb) v(xcol.xcell7.q) v(xcol.xcell7.qb)
.save v(xcol.xcell8.q) v(xcol.xcell8.qb) v(xcol.xcell9.q) v(xcol.xcell9.qb)
.save v(xcol.xcell10.q) v(xcol.xcell10.qb) v(xcol.xcell11.q) v(xcol.xcell11.qb)
.save v(xcol.xcell12.q) v(xcol.xcell12.qb) v(xcol.xcell13.q) v(xcol.xcell13.qb)
.save v(xcol.xcell14.q) v(xcol.xcell14.qb) v(xcol.xcell15.q) v(xcol.xcell15.qb)

.tran 0.5n 2535n

.control
set num_threads=1
run

* RECORDS FOR THE MARGINS
let rbl = v(rbl)
let sen = v(sen)
write column_rbl.raw sen rbl
let vin = v(tin)
let out = v(tout)
write sense_trip.raw vin out

* UNRESOLVED CELLS
* Written out cell by cell, so that signoff renames each probe for the
* extracted column. The comparison stands in an if: in a let, ngspice
* reads '<' as a redirection, and the count never grew.
let unresolved = 0
let split = v(xcol.xcell0.q) - v(xcol.xcell0.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell1.q) - v(xcol.xcell1.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell2.q) - v(xcol.xcell2.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell3.q) - v(xcol.xcell3.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell4.q) - v(xcol.xcell4.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell5.q) - v(xcol.xcell5.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell6.q) - v(xcol.xcell6.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell7.q) - v(xcol.xcell7.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell8.q) - v(xcol.xcell8.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell9.q) - v(xcol.xcell9.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell10.q) - v(xcol.xcell10.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell11.q) - v(xcol.xcell11.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell12.q) - v(xcol.xcell12.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell13.q) - v(xcol.xcell13.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell14.q) - v(xcol.xcell14.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
let split = v(xcol.xcell15.q) - v(xcol.xcell15.qb)
let last = abs(split[length(split) - 1])
if last < 0.8 * vsup
  let unresolved = unresolved + 1
end
echo "unresolved_cells = $&unresolved"
.endc
.end
