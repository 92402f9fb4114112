Behavioural cell for the snm post script
* Each inverter is vdd/(1+exp(k*(vin-th))), a gain of k*vdd/4 at its threshold.
* The noise source n adds to one inverter input and subtracts from the other, in
* the direction that pushes the stored state over.

.param vdd=1.2 k=26.7

.subckt halfcell q qb n sign=1 thl=0.6 thr=0.6
bleft dl 0 v = {vdd}/(1+exp({k}*(v(qb)+{sign}*v(n)-{thl})))
rleft dl q 1k
bright dr 0 v = {vdd}/(1+exp({k}*(v(q)-{sign}*v(n)-{thr})))
rright dr qb 1k
.ends

* HOLD, READ AND WRITE PORT CELLS
vn n 0 dc 0
xhold1 hq1 hqb1 n halfcell sign=1
xhold0 hq0 hqb0 n halfcell sign=-1
xread1 rq1 rqb1 n halfcell sign=1 thl=0.57 thr=0.63
xread0 rq0 rqb0 n halfcell sign=-1 thl=0.57 thr=0.63
xwport1 wq1 wqb1 n halfcell sign=1 thl=0.50 thr=0.70
xwport0 wq0 wqb0 n halfcell sign=-1 thl=0.50 thr=0.70
.nodeset v(hq1)=1.2 v(hqb1)=0 v(hq0)=0 v(hqb0)=1.2
.nodeset v(rq1)=1.2 v(rqb1)=0 v(rq0)=0 v(rqb0)=1.2
.nodeset v(wq1)=1.2 v(wqb1)=0 v(wq0)=0 v(wqb0)=1.2

* BUTTERFLY, LOOP BROKEN
vx x 0 dc 0
bhl hl 0 v = {vdd}/(1+exp({k}*(v(x)-0.6)))
bhr hr 0 v = {vdd}/(1+exp({k}*(v(x)-0.6)))
brl rl 0 v = {vdd}/(1+exp({k}*(v(x)-0.57)))
brr rr 0 v = {vdd}/(1+exp({k}*(v(x)-0.63)))

.control
set num_threads=1
set filetype=binary
dc vn 0 0.6 0.01
let q = v(hq1)
let qb = v(hqb1)
write noise_hold_q1.raw q qb
let q = v(hq0)
let qb = v(hqb0)
write noise_hold_q0.raw q qb
let q = v(rq1)
let qb = v(rqb1)
write noise_read_q1.raw q qb
let q = v(rq0)
let qb = v(rqb0)
write noise_read_q0.raw q qb
let q = v(wq1)
let qb = v(wqb1)
write noise_wport_q1.raw q qb
let q = v(wq0)
let qb = v(wqb0)
write noise_wport_q0.raw q qb
dc vx 0 1.2 0.01
let left = v(hl)
let right = v(hr)
write butterfly_hold.raw left right
let left = v(rl)
let right = v(rr)
write butterfly_read.raw left right
.endc
.end
