tac8t write margin
.csparam vsup={vdd}

* WRITE MARGIN
* The cell starts from the state that the swept bitline must overwrite, WWL is held high and the
* other bitline stays at VDD. A DC sweep from VDD down to 0 follows the stored state, and the
* margin is the bitline voltage of the first point at which the cell has flipped. The low node
* starts on the read bump, so a start counts as resolved when the stored state leads by 0.5 VDD.
* A start in the wrong state counts too, since it would pass as a full-swing margin.
.param state=1
.nodeset v(xcell.q)={state*vdd} v(xcell.qb)={(1-state)*vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell wbl wblb rbl wwl rwl vdd vss tac8t_cell

.control
set num_threads=1
set filetype=ascii
let resolved_bound = 0.5*vsup
set unresolved = 0
set margin_low = 1e3
set start_state = ( 1 0 )

* A sweep that never flips gives a negative flip point.
set k = 1
foreach line wbl wblb
  set state = $start_state[$k]
  alterparam state = $state
  reset
  dc v{$line} $&vsup 0 -0.01
  let q = v(xcell.q)
  let qb = v(xcell.qb)
  write write_{$line}.raw q qb
  let held = (2*$state - 1)*(q - qb)
  let count = $unresolved + (held[0] lt resolved_bound)
  set unresolved = "$&count"
  let flip_at = vecmax(v({$line}) - 1e3*(held gt 0))
  if flip_at lt $margin_low
    set margin_low = "$&flip_at"
  end
  let next = $k + 1
  set k = "$&next"
end

* margin_mv comes from tac8t.write_bench
if $margin_low lt -1
  echo "error: a write sweep never flipped the cell"
end
echo "unresolved_cells = $unresolved"
.endc
.end
