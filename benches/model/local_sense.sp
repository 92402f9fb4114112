tac8t model: local skewed inverter from the RBL trip to the pull-down's half-current gate level

.param v_trip=0.78
.param rbl_fall=1n
.param pd_level=0.6
.csparam vtrip={v_trip}
.csparam level={pd_level}
vdd vdd 0 {vdd}

* RBL RAMP
* Falls at the slope that the stack, less the keeper, gives the local bitline at the trip
* point. rbl_fall is the time of a whole swing at that slope.
vrbl rbl 0 pwl(0 {vdd} 1n {vdd} {1n + rbl_fall} 0)

* LOCAL SENSE WITH THE FOOTED PULL-DOWN AS ITS LOAD
* The footer is on and GRBL is held at VDD, because the model starts the global bitline's fall
* at this level with the pull-down's full current.
xsense rbl sout vdd 0 tac8t_sense
xpd vdd sout vdd 0 tac8t_local_pd

.tran 1p {2n + rbl_fall}

.control
set num_threads=1
run
meas tran t_out trig v(rbl) val=vtrip fall=1 targ v(sout) val=level rise=1
let local_sense_ns = t_out*1e9
echo "local_sense_ns = $&local_sense_ns"
.endc

.end
