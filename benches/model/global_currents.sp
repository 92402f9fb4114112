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

* FOUR OFF PULL-DOWNS
* A stored 0 leaves every local sense output low. The read block's footer is on and the other three
* are off, and their leakage at a precharged GRBL is what the global keeper holds against.
vleak vdd lk 0
xleak0 lk 0 vdd 0 tac8t_local_pd
xleak1 lk 0 0 0 tac8t_local_pd
xleak2 lk 0 0 0 tac8t_local_pd
xleak3 lk 0 0 0 tac8t_local_pd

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
let i_leak = i(vleak)
write global_currents.raw v(grbl) v(gsout) i_pd i_gkeeper i_leak
dc vsg 0 $&vsup 1m
let i_pd = i(von)
write pd_gate.raw v(sg) i_pd
.endc

.end
