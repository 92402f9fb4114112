tac8t model: global skewed inverter from the GRBL trip to its output mid-swing

.param v_trip_g=0.78
.param grbl_fall=1n
.csparam vsup={vdd}
.csparam vtrip={v_trip_g}
vdd vdd 0 {vdd}
vsen sen 0 {vdd}

* GRBL RAMP
* Falls at the slope that the footed pull-down, less the global keeper, gives the global
* bitline at its trip point. grbl_fall is the time of a whole swing at that slope.
vgrbl grbl 0 pwl(0 {vdd} 1n {vdd} {1n + grbl_fall} 0)

* GLOBAL SENSE WITH THE OUTPUT REGISTER AS ITS LOAD
* Precharge and clamp off, as through a read
xglobal grbl gsout vdd 0 vdd 0 tac8t_global_sense
xout gsout sen dout vdd 0 tac8t_out_reg
cdout dout 0 10f
.ic v(xout.m)=0 v(xout.mb)={vdd} v(xout.mf)=0 v(xout.s)=0 v(xout.sf)=0 v(dout)={vdd}

.tran 1p {2n + grbl_fall}

.control
set num_threads=1
run
let half = vsup/2
meas tran t_out trig v(grbl) val=vtrip fall=1 targ v(gsout) val=half rise=1
let global_sense_ns = t_out*1e9
echo "global_sense_ns = $&global_sense_ns"
.endc

.end
