Behavioural cell for the write post script
* One access resistor ties the written node to its swept bitline. The pull-up
* resistor of the WBLB side is weaker, so that side flips at a higher bitline.

.param vdd=1.2 k=26.7

.subckt writecell q qb bl rup=2k
bleft dl 0 v = {vdd}/(1+exp({k}*(v(qb)-0.6)))
rleft dl q {rup}
raccess q bl 1k
bright dr 0 v = {vdd}/(1+exp({k}*(v(q)-0.6)))
rright dr qb 1k
.ends

vwbl wbl 0 dc 1.2
vwblb wblb 0 dc 1.2
xwbl wq wqb wbl writecell rup=2k
xwblb bqb bq wblb writecell rup=3k
.nodeset v(wq)=1.2 v(wqb)=0 v(bq)=0 v(bqb)=1.2

.control
set num_threads=1
set filetype=binary
dc vwbl 1.2 0 -0.01
let q = v(wq)
let qb = v(wqb)
write write_wbl.raw q qb
dc vwblb 1.2 0 -0.01
let q = v(bq)
let qb = v(bqb)
write write_wblb.raw q qb
.endc
.end
