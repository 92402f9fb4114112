tac8t model: footed pull-down, global keeper and global sense trip against the GRBL voltage

.csparam vsup={vdd}
vdd vdd 0 {vdd}

* GRBL SWEEP
vgrbl grbl 0 0

* FOOTED PULL-DOWN
* The read block's pair, its local sense output at VDD and its footer on
vpd grbl pd 0
xpd pd vdd vdd 0 tac8t_local_pd

* GLOBAL KEEPER
* The output is held at VSS, so the keeper is fully on as it is before the trip. The precharge
* and the clamp are off and their leakage counts with the keeper.
vgk grbl gk 0
xgk gk 0 vdd 0 vdd 0 tac8t_global_sense

* GLOBAL SENSE
xgs grbl gsout vdd 0 vdd 0 tac8t_global_sense

* PULL-DOWN AGAINST ITS GATE
* The same pair on a precharged GRBL, for the gate level at which it carries half of its full
* current.
vsg sg 0 0
von vdd on 0
xon on sg vdd 0 tac8t_local_pd

.control
set num_threads=1
dc vgrbl 0 $&vsup 1m
let i_pd = i(vpd)
let i_gkeeper = -i(vgk)
write global_currents.raw v(grbl) v(gsout) i_pd i_gkeeper
dc vsg 0 $&vsup 1m
let i_pd = i(von)
write pd_gate.raw v(sg) i_pd
.endc

.end
