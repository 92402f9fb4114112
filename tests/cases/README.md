# Test cases

The raw files here were written by ngspice 45 from the decks beside them, and the tests read them as stored. Each deck is run in its own folder with `ngspice -b DECK`, which rewrites its outputs in place.

| Deck | Files | Used for |
|---|---|---|
| divider.sp | divider_dc_ascii.raw, divider_dc_binary.raw | the same DC sweep in both formats, with a voltage vector (`v(q)`) and an expression (`qb`) |
| divider.sp | divider_tran_binary.raw | a transient plot, whose scale is `time` |
| divider.sp | divider_ac_ascii.raw | a complex plot, which the reader rejects |
| divider.sp | divider_two_plots.raw | two DC plots appended to one binary file |
| bench_run/snm_fixture.sp | bench_run/noise_*_q1.raw, bench_run/noise_*_q0.raw, bench_run/butterfly_hold.raw, bench_run/butterfly_read.raw | the snm post script, as a run folder |
| bench_run/write_fixture.sp | bench_run/write_wbl.raw, bench_run/write_wblb.raw | the write post script, as a run folder |
| read64_run/read64_fixture.sp | read64_run/rbl_hold.raw, read64_run/global_currents.raw, read64_run/global_currents_sign.raw | the read64 post script's bitline margins and global stage currents |

The divider feeds `q = 0.75 vin` and `qb = 0.25 vin`, so the tests check exact values.

The bench_run decks use behavioural inverters instead of the PDK devices, so the files stay small and the answers can be worked out independently. Their inverters follow vdd / (1 + exp(k (vin - threshold))) at vdd = 1.2 V. The noise flip point of such a cell must land within one 10 mV step below its largest butterfly square, and the write margin of write_fixture.sp is tracked again in Python by the write bench test. Broken inputs (truncated, garbled, missing) are made by the tests themselves in a temporary folder.

read64_fixture.sp gives four bitlines that fall linearly from 1.2 V, so at the close of the sense
window (6.25 ns) local0, local15, global15 and global0 sit at 0.95, 0.7, 1.0 and 1.1 V. local15 and
global0 are written as expressions, which ngspice stores without the v(), and local_en is a decoy at
0 V that no stage may pick up. Its global stage trips at 0.75 V, where the pull-down resistor
carries 37.5 uA and the keeper resistor 4.5 uA, and the leakage resistor carries 4 nA at 1.2 V.
global_currents_sign.raw is the same sweep with the keeper current's sign left unflipped.

flow_hold_path_wen_slow.txt is the hold path of the pin WEN at the slow corner, cut from the
timing session of `signoff sim signoff/tac8t.toml flow` (tac8t/flow_bench.py) on 2026-12-25. It
feeds the flow bench's report parser, whose hand figure 0.3 + d_pin - L - T - t_hold can be
worked out from the lines themselves.

gates_ctrl4.v and gates_ctrl6.v are small gate netlists of the control with 4 and 6 address bits,
written for these tests in the form of the flow's routed netlist (build/flow/tac8t_ctrl_routed.v, from
OpenROAD's write_verilog): every port bit drives or is driven by a kit cell, and two fill cells
have no devices. They feed flow/gates_to_spice.py in tests/test_gates_to_spice.py, which checks
the ports of both widths against cells/tac8t_ctrl_io.spice and cells/tac8t_ctrl64_io.spice, and
that a netlist with address bits the converter was not told about fails.
