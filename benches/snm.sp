tac8t static noise margin, noise-source insertion and butterfly
.csparam vsup={vdd}

* CASE SETTINGS
* The loop is broken at both inverter inputs by controlled sources. With loop=1 each input is the
* other storage node plus a noise source (vn, opposing the stored state), with loop=0 both inputs
* follow x for the butterfly. Every case is chosen by alterparam and reset, so one mismatch draw
* serves all sweeps.
.param state=1 loop=1 wwl_on=0 rwl_on=0
.nodeset v(q)={state*vdd} v(qb)={(1-state)*vdd}

* SUPPLIES AND LINES
vdd vdd 0 {vdd}
vss vss 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vwwl wwl 0 {wwl_on*vdd}
vrwl rwl 0 {rwl_on*vdd}

* CELL FROM ITS HALVES
xleft q in_left wbl wwl vdd vss tac8t_half
xright qb in_right wblb wwl vdd vss tac8t_half
xread rbl rwl q vss tac8t_read_port

* NOISE SOURCES AND LOOP
vn vn 0 0
vx x 0 0
eleft in_left 0 vol='loop*(v(qb) + (2*state-1)*v(vn)) + (1-loop)*v(x)'
eright in_right 0 vol='loop*(v(q) - (2*state-1)*v(vn)) + (1-loop)*v(x)'

* Placed only so that the configured cell file is included. Nothing probes it.
xcell wbl wblb rbl wwl rwl vdd vss tac8t_cell

.control
set num_threads=1
set filetype=ascii
let vn_max = 0.6*vsup
set unresolved = 0
set wwl_case = ( 0 0 1 )
set rwl_case = ( 0 1 0 )
set resolved_case = ( 0.8 0.8 0.5 )

* NOISE SWEEPS
* The figures come from tac8t.snm_bench. Here a sweep that never flips is only flagged,
* since the extractor would have nothing to find. With WWL high the low node
* sits on the read bump (0.2 V at ff 125 C), so the wport start is judged against 0.5 VDD.
set k = 1
foreach case hold read wport
  set lowest = 1e3
  foreach state 1 0
    alterparam loop = 1
    alterparam state = $state
    alterparam wwl_on = $wwl_case[$k]
    alterparam rwl_on = $rwl_case[$k]
    reset
    dc vn 0 $&vn_max 0.01
    let q = v(q)
    let qb = v(qb)
    write noise_{$case}_q{$state}.raw q qb
    let held = (2*$state - 1)*(q - qb)
    let count = $unresolved + (abs(held[0]) lt $resolved_case[$k]*vsup)
    set unresolved = "$&count"
    let flip_at = vecmin(v(vn) + 1e3*(held gt 0))
    if flip_at lt $lowest
      set lowest = "$&flip_at"
    end
  end
  let margin = 1e3*$lowest
  if margin gt 1e5
    echo "error: the $case noise sweeps never flipped the cell"
  end
  let next = $k + 1
  set k = "$&next"
end

* BUTTERFLY
set k = 1
foreach case hold read
  alterparam loop = 0
  alterparam state = 1
  alterparam wwl_on = 0
  alterparam rwl_on = $rwl_case[$k]
  reset
  dc vx 0 $&vsup 0.01
  let left = v(q)
  let right = v(qb)
  write butterfly_{$case}.raw left right
  let next = $k + 1
  set k = "$&next"
end

echo "unresolved_cells = $unresolved"
.endc
.end
