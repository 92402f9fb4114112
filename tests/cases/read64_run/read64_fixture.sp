Behavioural bitlines and global stage for the read64 post script
* Every bitline falls linearly from VDD and the sense window closes at 6.25 ns. The global sense
* output is an inverter tripping at 0.75 V, and the three currents come from resistors.

.param vdd=1.2

* SENSE WINDOW AND BITLINES
vsen window 0 pwl(0 0 2n 0 2.5n {vdd} 6n {vdd} 6.5n 0 10n 0)
bl0 l0 0 v = {vdd} - 0.04e9*time
bl15 l15 0 v = {vdd} - 0.08e9*time
bg0 g0 0 v = {vdd} - 0.016e9*time
bg15 g15 0 v = {vdd} - 0.032e9*time

* GLOBAL STAGE
vdd vdd 0 {vdd}
vgrbl grbl 0 0
bgs gsout 0 v = {vdd}/(1+exp(40*(v(grbl)-0.75)))
vpd grbl pd 0
rpd pd 0 20k
vgk grbl gk 0
rgk vdd gk 100k
vleak vdd lk 0
rleak lk 0 300meg

.control
set num_threads=1
set filetype=ascii

* Two of the bitlines are written as expressions, so their names lose the v()
tran 0.5n 10n
linearize v(window) v(l0) v(l15) v(g0) v(g15)
let sen = v(window)
let local0 = v(l0)
let local15 = v(l15) * 1
let global15 = v(g15)
let global0 = v(g0) * 1
let local_en = v(window) * 0
write rbl_hold.raw sen local0 local15 global15 global0 local_en

dc vgrbl 0 1.2 10m
let i_pd = i(vpd)
let i_gkeeper = -i(vgk)
let i_leak = i(vleak)
write global_currents.raw v(grbl) v(gsout) i_pd i_gkeeper i_leak
let i_gkeeper = i(vgk)
write global_currents_sign.raw v(grbl) v(gsout) i_pd i_gkeeper i_leak
.endc
.end
