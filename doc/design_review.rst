Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and the
findings below were fixed in the plan. This table keeps each finding with the run that now
covers it. A finding whose part is not built yet says so, and its part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Control latches reopen at the falling edge while WWL[4] is still on at ss, so word 4
       takes word 5's data.
     - Serious
     - OPEN rises only after the far-end wordline replica is low and WD_EN is off. The latches
       are transparent only while OPEN is high.
     - Macro bench, inputs changing 0.3 ns after each rising edge, and its figure
       ``macro.wwl_at_wbl_move_mv`` (far-end WWL where the restored WBL passes 0.2 VDD).
   * - R2
     - Write margin at sf -40 C and 1.0 V near 190 mV with PU at 0.15/0.20.
     - Serious
     - PU at 0.15/0.30, write target set at sf -40 C.
     - Row write_margin at sf and fs, -40 C and 125 C, 1.0 V (300 mV at sf -40 C on the schematic,
       whole sign-off run).
   * - R3
     - A precharged RBL leaks through RA in standby, about 2.5 nA a bit at ff 1.32 V 27 C.
     - Serious
     - RBL is clamped to VSS while the latched MEN is low and precharged only in the low phase
       before an enabled cycle.
     - Leakage bench, worse of all ones and all zeros (rows leakage and leakage_hot), and
       the RBL level it prints.
   * - R4
     - Bridge defaults (1 ns delays, 1.0 V high level) decide the clock-edge races.
     - Moderate
     - Every bridge delay and edge is set from the kit's latch delay at each supply, dac
       bridges drive transistor buffers on VDD, adc thresholds are 0.3 and 0.7 VDD.
     - ``tests/test_ctrl_cosim.py`` at tt and ss, the function rows, and the setup and hold
       sweep of ADDR, DIN, WEN and MEN at ss and ff (``make setup_hold``, recorded in the
       datasheet), with the flow's paths in the bridges.
   * - R5
     - The control is timed at 1.08 V, above the 1.0 V floor.
     - Moderate
     - An extra slow-corner derate from a kit cell chain at 1.0 V.
     - The flow bench's derate chain (sg13g2_dllrq_1, inv_1 and nand2_1 at ss 1.0 V, -40 C and
       125 C, against 1.08 V 125 C), whose slow-down is added to the slow corner's 5 % derate,
       and the rows flow_setup_slack and flow_hold_slack.
   * - R6
     - The leakage row left out the control logic.
     - Moderate
     - The leakage bench takes the synthesised control once the flow exists.
     - Leakage bench with the routed control on the kit's standard-cell SPICE
       (``cells/tac8t_ctrl_gates.spice``, generated from the flow's netlist by
       ``flow/gates_to_spice.py``), rows leakage and leakage_hot. The flow bench fails when the
       committed netlist differs from its routed one.
   * - R7
     - Cells and latches starting at their trip point.
     - Moderate
     - Every bench sets each cell and latch with .ic and counts unresolved cells.
     - ``unresolved_cells`` in the snm, write, read, leakage, power and macro benches.
   * - R8
     - An asynchronous reset in the middle of a write leaves a half-written word.
     - Moderate
     - RST_N acts at the MEN latch input, so it takes effect in the next low phase.
     - ``tests/test_ctrl_cosim.py`` (reset with OPEN low and high), the macro bench with RST_N
       in idle and read cycles, the logic bench's directed cases (RST_N dropped during a closed
       read or write phase, row logic_bench) and the Icarus reset test (row logic_reset).
   * - R9
     - WBL precharge overlapped the end of a write.
     - Moderate
     - The WBL precharge turns on only after the far-end wordline replica is low.
     - ``macro.wwl_at_wbl_move_mv``, and the row wwl_off_at_precharge on
       ``write_timing.wwl_at_precharge_mv`` (far-end WWL where the restored WBL starts to rise),
       at most 7 mV at every corner on the schematic.
   * - R10
     - The planted logic fault sat in a transistor block.
     - Moderate
     - The logic fault is planted in the control RTL.
     - Fault latch_polarity (``tests/faults/latch_polarity.patch``, latches transparent while
       OPEN is low) on ``rtl/tac8t_ctrl.sv``, which the logic bench must fail.
   * - R11
     - The macro run's CPU time.
     - Moderate
     - 0.5 ns step limit, only the needed nodes saved.
     - CPU time of the macro runs, in ``doc/design_notes.md``.
   * - R12
     - DOUT dipped on every read of a 1.
     - Minor
     - DOUT is a master-slave register updated at the falling edge of a read.
     - ``read.dout_dip_mv`` over two reads of the same word.
   * - R13
     - The keeper window was stated at tracking corners.
     - Minor
     - Window stated at sf -40 C and at fs and ff 125 C.
     - ``read.keeper_stack_pct`` and ``read.keeper_leak_ratio`` at every corner of the read
       rows.
   * - R14
     - Read access and RBL margin signed off on the schematic column.
     - Serious
     - The drawn column comes with its own analog configuration and its layout key.
     - ``signoff/tac8t_column.toml`` (kind analog) with the locked row column_rbl_margin on the
       extracted column, and the column's layout key in ``signoff/tac8t.toml``, so that the read
       bench simulates its extraction. signoff's table still labels the two read rows
       schematic because the periphery has no layout, which stands in the pending list.
   * - R15
     - The hold race simulated without the routed clock tree.
     - Serious
     - OPEN's bridge carries the tree estimate (0.3 ns at 1.0 V, 0.15 ns at 1.2 V and
       above), the pins their shortest path, and OPEN is taken from the CLK pin by a single
       gate.
     - Macro bench at every corner with the hold budget of R22 on the pin paths (function,
       wake_read and address_read met at all five), and row flow_hold_slack under the
       constraints of R17. The bridges carry the flow's tree delay and pin paths (R22).
   * - R16
     - A read straight after reset release returns 1 for a stored 0.
     - Serious
     - RST_N is synchronous and shares MEN's setup time. The RBL precharge restores from VSS
       in under 0.5 ns.
     - ``macro.wake_wrong_bits``, reads of 0x0000 right after RST_N release and after MEN
       rises from idle, each 2 ns before the edge and each behind a read of 0xFFFF, so that
       a read that never happens counts as wrong. ``read.restore_ns`` gives the RBL restore
       from VSS.
   * - R17
     - The flow's hold check cancels OPEN's source latency.
     - Serious
     - Minimum input delay referred to OPEN with -source_latency_included.
     - Row flow_hold_slack, with each corner timed in its own session with its own L
       (``flow/constraint.sdc``, ``flow/corner_timing.tcl``). The flow bench prints the hand
       figure 0.3 + d_pin - L - T - t_hold for the pin wen at the slow corner beside the flow's
       slack and fails when they differ by more than 1 ps.
   * - R18
     - The reads after reset and idle gated nothing.
     - Serious
     - ``macro.wake_wrong_bits`` with the project's own row wake_read.
     - Row wake_read in ``signoff/tac8t.toml`` at every corner.
   * - R19
     - A 1 ns setup did not cover the RBL restore chain.
     - Serious
     - MEN and RST_N setup aimed at 2 ns, and their bridges carry their longest path.
     - Row wake_read.
   * - R20
     - Nothing made signoff use the drawn column.
     - Serious
     - A layout fault that only the extracted column can fail.
     - Fault rbl_via (``tests/faults/rbl_via.patch``) in both configurations: it fails
       read_access in ``signoff/tac8t.toml`` and LVS in ``signoff/tac8t_column.toml``.
   * - R21
     - The layout key breaks probes through tac8t_macro.
     - Serious
     - Benches set and probe cells under the extracted flat names (``xcell5_q``), and the read
       bench takes the stack and leakage currents from separate schematic cells.
     - ``unresolved_cells`` = 0 on the extraction at tt in the macro, read, write_timing,
       leakage and power benches.
   * - R22
     - At ss, sf and fs OPEN reaches the latches through the 0.3 ns tree estimate while ADDR,
       DIN and WEN arrive in 5 ps, so inputs changing 0.3 ns after the edge are latched (264,
       240 and 240 of 512 bits).
     - Serious
     - Every pin path carries a hold budget of the tree delay plus 50 ps, which the flow's hold
       repair meets on every input, and the bridges in ``cells/tac8t_ctrl_io.spice`` carry the
       flow's paths.
     - Rows function, wake_read and wwl_off_at_precharge, met at all five corners
       (``signoff sim signoff/tac8t.toml macro --corner tt,ss,ff,sf,fs``, schematic: 512 bits,
       no wrong wake bit). The bridges now carry the flow's shortest ADDR, DIN and WEN path
       (0.569, 0.354 and 0.241 ns at the slow, typical and fast corners) against its tree
       delay (0.403, 0.219 and 0.155 ns), and the same rows hold at every corner. The flow bench
       fails when the bridges differ from its own figures by more than 1 ps.
   * - R23
     - MEN and RST_N with a 0.3 ns path race the still-open latch too, so a MEN falling during a
       read clamps every RBL and DOUT reads 0xFFFF.
     - Serious
     - MEN and RST_N get the same hold budget and carry their longest routed path in the
       bridges.
     - The wake reads at every corner (row wake_read), now with the flow's longest MEN and
       RST_N path in the bridges (1.197, 0.604 and 0.408 ns at the slow, typical and fast
       corners), and row flow_hold_slack, whose constraint covers all five inputs.
   * - R24
     - A predecoder wired to aq3 twice folds words k and k + 4 together, and the checkerboard
       and wake reads still pass.
     - Moderate
     - Walking-address pass in the macro bench, scored as ``macro.address_wrong_bits``.
     - Own row address_read, 0 at every corner. A scratch copy with the upper predecoder on
       aq3 twice gave 16 wrong address bits at tt, with function and wake_read still met.
   * - R25
     - With the keeper removed, rbl_margin still passes at the end of the 12.4 ns window, while
       a slow clock reads a stored 0 as 1.
     - Serious
     - Column bench with a released read of 2.5 us, and own rows on the keeper window.
     - Own row column_rbl_static_margin in ``signoff/tac8t_column.toml``, which a scratch copy
       without the keeper fails (-668 mV at ff 1.32 V 125 C, schematic). Own rows keeper_stack
       and keeper_leak at every corner and both temperatures.
   * - R26
     - The column to be drawn held the output register, so LVS against the drawing would fail.
     - Moderate
     - tac8t_column ends at the sense output; the output registers sit at the macro level.
     - LVS of the column.
   * - R27
     - Model agreement could pass on parameters copied from the read run it is compared with.
     - Moderate
     - Every model parameter from its own block bench.
     - Row model_agreement at every corner. The model bench (``model/bench.py``) simulates each
       block deck under ``benches/model/`` at the corner and prints every parameter beside the
       transistor read.
   * - R28
     - The setup times of ADDR, DIN and WEN were stated from the hold bridges (shortest pin
       paths, latest tree branch, no latch-to-port delay); at ss a read of word 0 after word 15
       at the stated 0.25 ns returned 0xFFFF.
     - Serious
     - Three bridge sets in the control wrapper (macro, setup, hold), each with the routed
       latch-to-port delays that the flow bench now reports and checks. The sweep runs the
       setup cases on the setup set and the hold cases on the hold set at ss, sf, fs and ff.
       Stated setup: 1.0 ns for ADDR, DIN and WEN, 3.0 ns for MEN and RST_N.
     - Own row setup_read_write: a read after idle, two writes and two reads with every pin
       moving at its stated setup time, 0 wrong bits at all five corners (schematic periphery,
       extracted column). At 0.5 / 2.5 ns the same bench gave 16 to 32 wrong bits at ss, sf and
       fs. ``make setup_hold`` on the drawn core (ss, sf, fs, ff) needed at most 0.72 ns of setup
       for ADDR, DIN and WEN, 2.13 ns for MEN, and 0.09 ns of hold at ss, now stated as 0.1 ns.
   * - R29
     - The keeper fault widened only the schematic keeper, so the macro, which simulates the
       drawn column, never saw it, and the model's move rested on a run outside CI.
     - Serious
     - The fault widens the keeper in the column script and in the schematic together; the
       model bench prints its own keeper-to-stack ratio at the trip; a schematic-only width
       change is a fault of the column's LVS.
     - Fault keeper_wide on row keeper_stack, fault keeper_wide_model on the own row
       model_keeper_stack, and fault keeper_schematic_only on LVS in
       ``signoff/tac8t_column.toml``.
   * - R30
     - No row held the count of unresolved cells, so a bench whose cells start metastable would
       still print its figures.
     - Moderate
     - Own rows, at most 0, on unresolved_cells of the read, macro, setup, write_timing, power,
       leakage, snm and write benches and of the column bench, each at every corner and sample
       that its bench runs.
     - Rows unresolved_read, unresolved_macro, unresolved_setup, unresolved_write_timing,
       unresolved_power, unresolved_leakage, unresolved_snm, unresolved_write and
       unresolved_column.
   * - R31
     - The read bench took the sense trip from a 57 ns transient ramp, about 40 mV high at
       ss -40 C, which moved rbl_margin and keeper_stack.
     - Minor
     - The read bench's post step runs the model's DC current bench (``benches/model/currents.sp``)
       on the run's own corner header and the schematic sense and cell, and takes the trip, the
       stack and the keeper current there (``tac8t/trip.py``, shared with the model).
     - Rows keeper_stack and rbl_margin. At sf 1.0 V -40 C keeper_stack now reads 22.2 % (the
       ramp gave 21.9 %).
   * - R32
     - The pending row on signoff's "schematic" label of the read rows was written as a tool
       item, while the periphery really had no layout.
     - Moderate
     - The row is restated as a design item and closed by drawing the periphery leaves (row
       driver, predecoder, timing chain, output register, control buffer) and assembling them
       with the sixteen columns into tac8t_core, whose extraction every macro bench simulates.
     - ``signoff/tac8t_core.toml``: DRC, LVS and row core_read_access at tt, ss and ff, both
       temperature ends. In ``signoff/tac8t.toml`` read_access and rbl_margin are labelled
       extracted, and the layout faults rbl_via and rwl15_strap fail through the core.
   * - R33
     - After idle every local bitline is clamped, every local sense output high and every local
       pull-down on, so the global bitline restores only after the local chain (about 0.8 ns
       at ss) and a stored 0 could read 1.
     - Serious
     - Each local pull-down has a series footer gated by its block's read enable (off in idle,
       precharge and writes), drawn in tac8t_local_pd; the global precharge is 2 x 1.0 um, and
       the 64-word timing chain drives PRE_R_N and RBL_CLAMP through a second inverter pair.
     - Rows wake_read and setup_read_write of ``signoff/tac8t_64.toml`` at every corner, 0 wrong
       bits. The global precharge restores GRBL from VSS in 0.72 ns at ss 1.0 V -40 C (read bench
       of tac8t_64, extracted columns), more than the plan's 0.5 ns, since GRBL carries 67 fF;
       the 3.0 ns MEN setup covers it.
   * - R34
     - The 64-word macro holds about 11,000 devices, so whole-macro read, margin, leakage and
       power runs at every corner would take CI to about an hour.
     - Moderate
     - The read, wake, walking-address, setup and write timing benches of tac8t_64 hold columns
       0 and 15 as extracted 64-row columns and the other fourteen as loads
       (cells/tac8t_column64_load.spice); the function, power and leakage rows run the whole
       macro at their one corner, starting from their initial conditions.
     - CPU time of ``signoff run signoff/tac8t_64.toml``, stated in the closing note of the
       issue: a read run takes about 1.3 CPU-minutes, the whole-macro function run at tt 32.
       tac8t_64 took 133 CPU-minutes in the clean-clone CI run, above the plan's budget (see
       the README's CI section).
   * - R35
     - Once the core is listed with its layout, every macro bench simulates its flat extraction,
       so a fault that rebuilds only the column would leave the core unchanged and pass.
     - Serious
     - tac8t_macro places one tac8t_core. Every fault that changes a drawing rebuilds the leaf
       and then the core assembly, and the core has a strap fault of its own.
     - Faults rbl_via and keeper_wide (build: column script, then core script), and fault
       rwl15_strap (the strap from row driver 15 to RWL15 left out), which fails LVS in
       ``signoff/tac8t_core.toml`` and read_access in ``signoff/tac8t.toml``.
   * - R36
     - The 64-word function row cannot see a block-address fault: words 0, 16, 32 and 48 hold
       the same checkerboard word, so a stuck ADDR[4] or two blocks firing together leave 256 of
       256.
     - Serious
     - A decoder bench that walks all sixty-four addresses and counts wrong or extra wordlines
       and block enables; a walking-address pass over all six bits through the whole read path.
     - Rows decoder_wrong_lines and decoder_extra_lines of ``signoff/tac8t_64.toml`` at every
       corner (0 and 0; 1 and 1 on a copy with row 17 on block 0's enable, ``make decoder64``),
       and address_read at tt in CI and at every corner in ``make function64``.
   * - R37
     - Reading a stored 0 leaves the pull-downs off and leaking; the plan expected the global
       bitline to fall past the trip without its keeper once a read is held open, which no
       window row would see.
     - Moderate
     - The 64-row column bench holds a read open for 50 us and prints the local and the global
       margin after 2.5 us and at the end, each an own row; a copy without the global keeper is
       a planted case.
     - Rows column64_local_static_margin, column64_global_static_margin,
       column64_local_hold_margin and column64_global_hold_margin. At ff the case did not hold:
       without its keeper the global bitline still stood 454.7 mV above the trip after 50 us,
       because the off precharge leaks more than the footed pull-downs. At fs it holds (R38).
   * - R38
     - The column64 static and hold rows ran at ff alone, and the copy without the global
       keeper had been tried at ff, sf 1.32 V and sf 1.0 V, the corners that favour the PMOS.
       At fs (fast NMOS, slow PMOS) the selected block's footed pull-down and the idle clamp
       outleak the off global precharge: without its keeper the global bitline of a
       stored 0 crosses the trip after 9.9 us of a held read, and a tac8t_64 without it would
       pass CI and read a held 0 as 1.
     - Serious
     - The column64 lock gained an fs corner (fs, 1.32 V, 125 C); the local and global static
       and hold rows and unresolved_column64 run at ff and at fs 1.32 V 125 C; the pending row
       of global_keeper_missing is removed.
     - Row column64_global_hold_margin at fs and the planted case global_keeper_missing, caught
       there at -610.9 mV (625.8 mV on the unpatched column; at ff the copy still holds 454.7
       mV), ``signoff run signoff/tac8t_column64.toml``, 2026-12-26, extracted 64-row column.
   * - I23
     - Pins driven by kit buffers reach d_cosim picoseconds apart; it lost address and data
       changes, and reads returned the wrong word.
     - Moderate
     - The datasheet states the model line and that such pins must arrive together.
     - No run; the datasheet's statement.
