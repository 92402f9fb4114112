Resistor divider for raw file reference outputs
vin in 0 dc 0 ac 1 pulse(0 1 1n 1n 1n 10n 20n)
r1 in out 1k
r2 out 0 3k
c1 out 0 1p

.control
set num_threads=1

* DC sweep in both formats
dc vin 0 0.05 0.01
let q = v(out)
let qb = v(in) - v(out)
set filetype=ascii
write divider_dc_ascii.raw q qb
set filetype=binary
write divider_dc_binary.raw q qb

* transient, resampled to a short fixed grid
tran 1n 4n
linearize v(out)
set filetype=binary
write divider_tran_binary.raw v(out)

* AC gives a complex plot
ac lin 3 1k 3k
set filetype=ascii
write divider_ac_ascii.raw v(out)

* two plots appended to one file
set filetype=binary
set appendwrite
dc vin 0 0.02 0.01
write divider_two_plots.raw v(out)
dc vin 0 0.03 0.01
write divider_two_plots.raw v(out) v(in)
.endc
.end
