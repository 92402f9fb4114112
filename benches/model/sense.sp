tac8t model: skewed inverter from the RBL trip to the sense output mid-swing

.param v_trip=0.78
.param rbl_fall=1n
.csparam vsup={vdd}
.csparam vtrip={v_trip}
vdd vdd 0 {vdd}
vsen sen 0 {vdd}

* RBL RAMP
* Falls at the slope that the stack, less the keeper, gives the column
* at the trip point. rbl_fall is the time of a whole swing at that slope.
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} {1n + rbl_fall} 0)

* SENSE WITH THE OUTPUT REGISTER AS ITS LOAD
xsense rbl sout vdd 0 tac8t_sense
xout sout sen dout vdd 0 tac8t_out_reg
cdout dout 0 10f
.ic v(xout.m)=0 v(xout.mb)={vdd} v(xout.mf)=0 v(xout.s)=0 v(xout.sf)=0 v(dout)={vdd}

.tran 1p {2n + rbl_fall}

.control
run
let half = vsup/2
meas tran t_out trig v(rbl) val=vtrip fall=1 targ v(sout) val=half rise=1
let sense_ns = t_out*1e9
echo "sense_ns = $&sense_ns"
.endc

.end
