tac8t read stack against the 6T read path

.csparam vsup={vdd}

* SUPPLY AND LINES
vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* READ STACK: RWL high, RBL held at VDD, Q holding a 1
vrbl rbl 0 {vdd}
xstack 0 0 rbl 0 wl vdd 0 tac8t_cell
.ic v(xstack.q)={vdd} v(xstack.qb)=0

* 6T PATH: WWL high, both write bitlines at VDD, Q holding a 0, so WBL discharges through PG and PD
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
xsixt wbl wblb 0 wl 0 vdd 0 tac8t_cell
.ic v(xsixt.q)=0 v(xsixt.qb)={vdd}

.tran 10p 2n

.control
set num_threads=1
run
let stack_ua = -i(vrbl)[length(time) - 1]*1e6
let sixt_ua = -i(vwbl)[length(time) - 1]*1e6
let stack_match_pct = 100*(stack_ua/sixt_ua - 1)
let split_stack = v(xstack.q)[length(time) - 1] - v(xstack.qb)[length(time) - 1]
let split_sixt = v(xsixt.qb)[length(time) - 1] - v(xsixt.q)[length(time) - 1]
echo "stack_ua = $&stack_ua"
echo "sixt_ua = $&sixt_ua"
echo "stack_match_pct = $&stack_match_pct"
* The 6T cell's low node rises in its own read, but it must not flip
if split_stack < 0.8*vsup | split_sixt < 0
  echo "stack_match: a cell flipped"
  quit 1
end
.endc
.end
