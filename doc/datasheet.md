# tac8t datasheet

tac8t is a 16-word by 16-bit SRAM hard macro of decoupled-read 8T cells on IHP SG13G2 sg13_lv
devices, for 1.0 to 1.32 V and -40 to 125 C. It holds the sequencer and fault-log registers of a
power-management chip's always-on domain. Each cell keeps a 6T write core and adds a read stack
on its own read wordline and read bitline, so a read never disturbs the stored bit. In idle
cycles and in standby every read bitline is clamped to VSS, which takes the read stacks out of
the leakage.

The whole core is drawn: the sixteen columns (cells, precharge and idle clamp, write driver,
keeper and skewed sense inverter) with the row drivers, predecoders, timing chain, output
registers and the buffers that take the control's outputs. Every macro-level figure below is
simulated with the core's extraction in the macro; the only parts that are not drawn are the
control's co-simulation (bridges and d_cosim, which carry the routed control's delays) and the
wire from the core's OPEN to the control's clock tree. The cell benches (SNM, write margin) use
the schematic cell. The control latches are SystemVerilog, co-simulated through d_cosim in the
transistor benches, and routed with the kit's stock OpenROAD flow.

Each figure names the run that made it and says whether it comes from the model, the schematic
or an extraction. "The sign-off run" is the whole run that `make test` ends with (`signoff run`
on signoff/tac8t_column.toml, signoff/tac8t_core.toml and signoff/tac8t.toml), on a clean clone
on 2026-12-25. The 64-word variant tac8t_64 has a section of its own near the end, with the
figures of its own runs.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | Rising edge starts an access, low phase restores the bitlines |
| MEN | in | 1 | Memory enable, high active. Low is idle, with every RBL held at VSS |
| WEN | in | 1 | With MEN high, 1 writes DIN and 0 reads |
| ADDR | in | 4 | Word address |
| DIN | in | 16 | Write data |
| DOUT | out | 16 | Read data, updated at the falling CLK edge of a read and held until the next read |
| RST_N | in | 1 | Reset, low active and synchronous to CLK. Sampled like MEN, it forces idle from the next low phase and never cuts an access short |
| VDD, VSS | supply | | 1.0 to 1.32 V, nominal 1.2 V |

## Operation

An access starts at the rising CLK edge. OPEN falls one gate after the CLK pin and closes the
control latches, the precharge of the accessed bitlines turns off, WD_EN rises for a write, and
then RWL or WWL of the addressed row. At the falling edge SEN closes the output master, the
wordline enables fall, and a replica of the far end of a wordline turns WD_EN off and the
precharge on. Only then does OPEN rise again, so the latched address, data and levels never move
while a wordline is on. DOUT is a master-slave register that changes once per read, at the
falling edge that ends the sense window. While the latched MEN is low every RBL is clamped to
VSS, so the read stacks see no voltage in idle cycles and in standby.

## Timing

Extracted core in the macro, from the read and write_timing benches of the sign-off run. Access
runs from the CLK pin at mid-swing to the skewed sense inverter at mid-swing while reading a 1
from word 15 of column 15, the cell farthest from the sense and from the row drivers, with every
other cell of the column holding 0. DOUT delay runs from the falling CLK edge to DOUT at
mid-swing into 10 fF. The RBL restore runs from PRE_R_N at mid-swing to RBL at 0.9 VDD, starting
from VSS. The write time runs from the rising CLK edge to the written cell's node crossing VDD/2.

| Corner | Access (ns), -40 / 125 C | CLK to RWL (ns) | CLK to OPEN (ns) | DOUT delay (ns) | RBL restore (ns) | Write time (ns) |
|---|---|---|---|---|---|---|
| tt 1.2 V | 1.12 / 1.15 | 0.72 / 0.75 | 0.090 / 0.097 | 0.73 / 0.76 | 0.19 / 0.21 | 0.98 (27 C) |
| ss 1.0 V | 2.63 / 2.28 | 1.57 / 1.42 | 0.166 / 0.163 | 1.62 / 1.50 | 0.39 / 0.39 | 2.09 (-40 C) |
| ff 1.32 V | 0.72 / 0.79 | 0.47 / 0.51 | 0.067 / 0.074 | 0.48 / 0.53 | 0.13 / 0.15 | 0.68 (125 C) |
| sf 1.0 V | 1.92 / 1.73 | 1.15 / 1.07 | 0.149 / 0.147 | 1.24 / 1.13 | 0.29 / 0.28 | 1.44 (125 C) |
| fs 1.0 V | 1.85 / 1.73 | 1.19 / 1.12 | 0.118 / 0.118 | 1.19 / 1.12 | 0.32 / 0.32 | 1.63 (-40 C) |

The worst access, 2.63 ns at ss -40 C, leaves 3.4 ns to the 6 ns limit and meets the 4 ns
stretch goal. It is 0.6 ns slower than with the schematic periphery and estimated wires
(2.03 ns): most of it is CLK to RWL, where the drawn timing chain, buses and wordline straps
carry their real capacitance. The core alone, driven as the control drives it, reads in the same
time (core bench of `signoff run signoff/tac8t_core.toml`, row core_read_access: 1.12 / 1.15 ns at
tt, 2.63 / 2.28 ns at ss, 0.72 / 0.79 ns at ff, -40 / 125 C).

CLK may stay high for any time. The keeper holds the RBL of a stored 0 at VDD against fifteen
leaking cells, so a read held open for 2.5 us at ff 1.32 V 125 C still leaves 569 mV above the
sense trip (extracted column, `signoff run signoff/tac8t_column.toml`, row
column_rbl_static_margin). The shortest CLK phases are given below.

### Setup and hold

Inputs must be stable from the setup time before the rising CLK edge to the hold time after it.

| Pin | Setup | Hold |
|---|---|---|
| ADDR, DIN, WEN | 1.0 ns | 0.1 ns |
| MEN, RST_N | 3.0 ns | 0 ns |

The figures below are from `make setup_hold` on the drawn core's extraction at ss 1.0 V -40 C,
sf and fs 1.0 V, and ff 1.32 V 125 C (run of 2026-12-25, build/setup_hold). Each case is one
access with one pin moving at an offset from the edge, searched by bisection over -1 to 4 ns for
setup (0.16 ns steps at the end) and -0.5 to 0.5 ns for hold (0.03 ns steps); a setup case
carries the control's setup bridges (each pin's longest routed path, the earliest branch of
OPEN's clock tree, the routed delay from each latch to its port), a hold case the hold bridges
(shortest paths, latest branch). A figure is the smallest offset at which the access was right;
-0.5 ns means the case passed at the end of the range.

| Pin | Setup ss | sf | fs | ff | Hold ss | sf | fs | ff |
|---|---|---|---|---|---|---|---|---|
| ADDR | -0.06 | 0.41 | 0.25 | 0.25 | 0.09 | 0.06 | 0.00 | 0.00 |
| DIN | -0.06 | 0.09 | 0.09 | 0.09 | 0.09 | 0.06 | 0.00 | 0.00 |
| WEN | 0.41 | 0.72 | 0.72 | 0.25 | 0.09 | 0.03 | 0.00 | 0.00 |
| MEN | 2.13 | 2.13 | 2.13 | 0.72 | -0.50 | -0.50 | -0.50 | -0.44 |

No case failed over its whole range. The stated setup times keep 0.28 ns over the worst case
(WEN at sf and fs, a write turned into a read) and 0.88 ns over MEN's wake read, and the own row
setup_read_write holds them at all five corners with every pin moving at its stated setup time
(0 wrong bits, setup bench of the sign-off run). RST_N is not moved by the sweep: it enters the
control through MEN's gate and latch and takes MEN's setup bridge in the setup row.

The hold time of ADDR, DIN and WEN grew from 0 ns on the schematic periphery to 0.09 ns at ss on
the drawn core: the drawn timing chain brings OPEN 62 ps later than the control's flow
constraints assume (see the design notes, OPEN latency of the flow's constraints), so a latch
closes later and a new value can still slip in. The datasheet states 0.1 ns until the flow is
run again with the drawn chain's latency.

### Shortest clock

`make clock` (tac8t/clock_sweep.py through `signoff sim benches/clock.toml clock --corner
ss,tt,ff`, 2026-12-25, extracted core in the macro) bisects the CLK high time with the low time
at 12.5 ns, and the low time with the high time at 12.5 ns, over 0.5 to 12.5 ns in 0.375 ns
steps. Each try reads word 15 and word 0, writes both with the inverse data and reads them
again, with the inputs changing 0.3 ns after each rising edge, and passes when DOUT is right
before every rising edge that follows a read. The high time is the sense window that still reads
and writes right, the low time the precharge, the replica and the latch opening. CLK to DOUT is
taken at the shortest high time, from the rising edge to DOUT at mid-swing.

| Corner | Shortest high | Shortest low | Both together | Highest clock | CLK to DOUT at the shortest high |
|---|---|---|---|---|---|
| ss 1.0 V -40 C | 2.0 ns | 5.0 ns | fails; 2.375 + 5.375 ns passes | 129 MHz | 3.77 ns |
| tt 1.2 V 27 C | 0.875 ns | 2.75 ns | passes | 276 MHz | 1.68 ns |
| ff 1.32 V 125 C | 0.875 ns | 2.0 ns | passes | 348 MHz | 1.39 ns |

A high time below the access still reads right, because SEN, which closes the output master,
falls some hundred picoseconds after CLK, and the sense output only has to reach the master
before then. At ss the two shortest phases do not work together, so its highest clock is given
from a try with both phases 0.375 ns longer (`tac8t.clock_sweep.run` at 2.375 and 5.375 ns on the
same run folder). The macro is signed off at 40 MHz; these figures are margins and not rows.

### Input paths of the control

The control latches close when OPEN falls, which reaches them through the routed clock tree.
Every input pin must therefore reach its latch no sooner than the tree delay plus 50 ps, and the
flow's hold repair pads the pin paths to that. The co-simulation's bridges carry the flow's
figures in three sets. The macro benches give OPEN the latest tree delay, ADDR, DIN and WEN the
shortest pin path (the hold race), and MEN and RST_N the longest (the restore after idle). The
setup cases give every pin its longest path and OPEN the earliest branch, the hold cases every
pin its shortest path. Every set carries the routed delay from each latch's Q to its port
(through a gate and a buffer for MEN_Q, READ_Q and WRITE_Q). The latch itself takes the delay of
sg13g2_dlhq_1, the flow's latch: 143, 210 and 403 ps at the fast, typical and slow corners (the
slow one scaled from 1.08 V to 1.0 V). Figures from the flow bench of the sign-off
run, routed netlist with the flow's parasitics; the slow corner is the 1.08 V Liberty with the
1.0 V derate below.

| Liberty corner, used for | OPEN latency L | Tree delay, earliest / latest | ADDR, DIN, WEN shortest / longest | MEN, RST_N shortest / longest | Latch to port, MEN_Q READ_Q WRITE_Q / ADDR_Q / DIN_Q |
|---|---|---|---|---|---|
| slow, ss sf fs at 1.0 V | 0.104 ns | 0.392 / 0.403 ns | 0.569 / 0.840 ns | 0.681 / 1.197 ns | 0.403 / 0.165 / 0.182 ns |
| typical, tt | 0.064 ns | 0.213 / 0.218 ns | 0.354 / 0.427 ns | 0.421 / 0.604 ns | 0.196 / 0.081 / 0.089 ns |
| fast, ff | 0.052 ns | 0.151 / 0.155 ns | 0.241 / 0.289 ns | 0.286 / 0.408 ns | 0.112 / 0.054 / 0.059 ns |

With these paths the macro bench writes and reads 512 of 512 bits and reads no wrong bit after
reset, after idle or in the walking-address pass, at all five corners (rows function, wake_read
and address_read, extracted core, sign-off run).

Each deck that simulates the macro defines the control's model as
`.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["<absolute path>/build/rtl/tac8t_ctrl"] delay={ctrl_latch_delay})`,
with the compiled control from `make ctrl` (tac8t_ctrl64 from `make ctrl64` for tac8t_64);
`ctrl_latch_delay` and the bridges come with the view's file, cells/tac8t_ctrl_io.spice
(cells/tac8t_ctrl64_io.spice). The co-simulation holds only while input pins that change
together reach it together, as from sources of one edge through equal resistances (the benches
drive every pin with a 100 ps edge through 50 ohm). With the pins driven by kit buffers, whose
rising and falling edges differ by a few picoseconds, it failed: d_cosim lost address and data
changes, and reads returned the wrong word. Whether a change is lost depends on where the time
steps fall, so a deck that reads right once does not show that its drivers are safe.

## Control logic

| Figure | Value | Limit |
|---|---|---|
| Self-checking testbench, mismatches in 500,059 checks (directed cases and 20,000 random cycles, fixed seed) | 0 | 0 (row logic_bench) |
| Outputs unknown after reset in Icarus, of 87 checks | 0 | 0 (row logic_reset) |
| Setup slack, worst of slow and fast with the derates below | 1.128 ns (slow) | at least 0 |
| Hold slack, worst of slow and fast | 0.362 ns (fast) | at least 0 |
| Routing and DRC violations | 0 | 0 |
| Logic power, typical Liberty, 40 MHz, input activity 0.5 | 75.1 uW | reported |

All from the logic and flow benches of the sign-off run. The latches borrow time, so OpenSTA
reports a setup slack of 0 at every D pin; the figure above is the borrow margin (maximum borrow
less the borrow taken). The flow's DRC deck also reports 15 density and fill coverage items
(AFil, GFil, metal density), which are chip-level rules and not counted as violations of the
block. The flow's `make lvs` fails as installed, so the flow stops at its DRC.

The kit's Liberty stops at 1.08 V. A chain of kit cells (sg13g2_dllrq_1, inv_1, nand2_1) at ss
takes 764 ps at 1.0 V -40 C, 714 ps at 1.0 V 125 C and 591 ps at 1.08 V 125 C, so the slow corner
is timed with a late derate of 1.05 + 0.29 = 1.34. Its early derate stays at 1.0, because every
1.0 V run is slower than the 1.08 V Liberty. The fast and typical corners carry 5 %. Each corner
is timed with its own OPEN latency L. The flow prints the hold slack of the pin WEN at the slow
corner as 0.4226 ns, and the hand figure 0.3 + d_pin - L - T - t_hold from its own report as
0.4227 ns.

## Margins

SNM and write margin are from the cell on the schematic, the RBL margins from the extracted
core in the macro and the extracted column alone, all from the sign-off run unless the text says
otherwise.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| Hold SNM, noise-source insertion in 10 mV steps, 20 mismatch samples | 320 mV | ff 1.0 V 125 C, sample 6 | at least 150 mV |
| SNM with RWL high, 20 mismatch samples | 320 mV | ff 1.0 V 125 C, sample 6 | at least 150 mV |
| Write margin | 300 mV | sf 1.0 V -40 C | at least 200 mV |
| RBL margin above the sense trip, fifteen leaking cells, in the macro | 570 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone at the end of the sense window | 569 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone after a read held open for 2.5 us | 569 mV | ff 1.32 V 125 C | at least 100 mV (own row) |
| Keeper current against stack current at the sense trip | 22.2 % | sf 1.0 V -40 C | at most 25 % (own row) |
| Keeper current at the trip against fifteen cells' leakage | 125 times | ff 1.32 V 125 C | at least 10 times (own row) |

The SNM with RWL high equals the hold SNM at every point, because the read stack only loads Q
with a gate. The largest square in the butterfly agrees with the noise-source figure within one
10 mV step. With WWL high and both WBLs at VDD the SNM falls to 90 mV at ff 1.0 V 125 C (schematic,
worst of a three-sample run of the snm bench, `signoff sim signoff/tac8t.toml snm --samples 3`),
which is why the write bitline precharge must wait for the far-end wordline replica. The far end
of the written wordline is at most 6.3 mV when the restored WBL starts to rise (ff, row
wwl_off_at_precharge, extracted core).

Keeper and stack currents, and the sense trip itself, come from a DC sweep of RBL on the
schematic sense, keeper and cells (benches/model/currents.sp, the model's own current bench, run
by the read bench's post step on the run's corner), with the keeper fully on. The trip lies at
0.49 to 0.56 VDD.

The write margin was also run with 20 fixed-seed mismatch samples at the skewed corners
(`make write_samples`, schematic). It is not a row of its own.

| Corner | Nominal | 20 samples, lowest to highest | Sigma |
|---|---|---|---|
| sf 1.0 V -40 C | 300 mV | 260 to 310 mV | 15.0 mV |
| sf 1.0 V 125 C | 380 mV | 350 to 390 mV | 14.2 mV |
| fs 1.0 V -40 C | 380 mV | 340 to 390 mV | 14.7 mV |
| fs 1.0 V 125 C | 470 mV | 430 to 480 mV | 15.4 mV |

## Bit-fail estimate

The bit-fail probability is extrapolated from the mean and sigma of twenty fixed-seed mismatch
samples of the largest-square SNM, the worse of hold and read, as a normal tail, P = Phi(-mean /
sigma) for a cell and 1 - (1 - P)^256 for the macro. Model figures from `make model` (model/fit.py,
schematic cell).

| Corner | Supply | Temperature | SNM mean | Sigma | mean / sigma | log10 P, macro |
|---|---|---|---|---|---|---|
| ff | 1.0 V | 125 C | 341.5 mV | 8.7 mV | 39.3 | -335 |
| ff | 1.32 V | 125 C | 415.2 mV | 9.8 mV | 42.2 | -386 |
| tt | 1.0 V | 125 C | 370.3 mV | 8.2 mV | 45.0 | -438 |
| tt | 1.0 V | -40 C | 431.5 mV | 6.0 mV | 71.6 | -1113 |
| ss | 1.0 V | -40 C | 450.8 mV | 4.7 mV | 95.9 | -1999 |

The worst point is ff at 1.0 V and 125 C. Twenty samples fix only the mean and sigma, and every
probability above lies far beyond them, so it is an extrapolation of a normal tail and not a
measured fail rate. Local mismatch alone does not bring a cell near a failure at any corner; a
real bit-fail rate is set by defects and by tails that the normal model does not describe.

## Power and leakage

Extracted core in the macro, and the routed control on the kit's standard-cell SPICE in the
leakage bench. The leakage is the worse of all ones and all zeros, with MEN low and CLK held low,
averaged over the last 2 us of a 6 us hold. The power is the supply power at 40 MHz with six
words written and read back in turn, each write flipping every bitline pair and each read
returning eight ones. A pattern that moves more address bits or reads more ones draws more.
Figures from the sign-off run.

| Corner | Supply | Temperature | Standby leakage a bit | Power at 40 MHz |
|---|---|---|---|---|
| tt | 1.2 V | 27 C | | 75.6 uW, 1.89 pJ a cycle (row power, at most 250 uW) |
| ff | 1.32 V | 27 C | 1.53 nA (row leakage, at most 2 nA) | |
| ff | 1.32 V | 125 C | 38.2 nA (row leakage_hot, stretch 20 nA, missed) | |

The power rose from 54.3 uW with the schematic periphery to 75.6 uW on the drawn core: the
periphery's drawn wires and diffusions, the replica wire, and the 23 control buffers, which now
sit in the core and are simulated as transistors in every macro bench. The other corners of the
leakage and power were not rerun on the drawn core.

The leakage bench holds the routed control (cells/tac8t_ctrl_gates.spice, generated from the
flow's netlist by flow/gates_to_spice.py) in place of the co-simulated one. It draws about 181 nA
at ff 1.32 V 27 C, 0.71 nA a bit, against 0.1 nA a bit in the plan: the 46 hold pads, the 46
port buffers and the 22 latches. That is why the stretch row at 125 C is missed. The power bench
co-simulates the control, which draws nothing there; the logic power is the flow's figure in
the control section.

## Read-path model

The model (model/read_path.py) reads

t_access = t_timing + t_row + C_RBL (VDD - V_trip) / (I_stack - I_keeper) + t_sense

Every parameter comes from a block deck under benches/model/ at the same corner, never from the
read run that it is compared with. The timing chain (CLK to RWL_EN) and the row driver into its
wordline (RWL_EN to the far end of RWL15, at the level where the stack carries half its current)
come from one run of the drawn core alone (benches/model/core_path.sp on the core's extraction);
the stack and keeper currents at the trip point from the DC current bench; the RBL capacitance
of the extracted column from the charge of a ramp; and the skewed inverter from the trip to its
output mid-swing. Model bench of the sign-off run (`model`, rows model_agreement and
model_keeper_stack), at each corner's own supply and temperature.

| Corner | t_timing | t_row | C_RBL | V_trip | I_stack | I_keeper | t_sense | Model | Transistors | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.540 ns | 0.226 ns | 21.2 fF | 647 mV | 58.4 uA | 7.13 uA | 0.097 ns | 1.092 ns | 1.125 ns | 2.9 % |
| ss 1.0 V -40 C | 1.144 ns | 0.527 ns | 20.0 fF | 528 mV | 22.3 uA | 4.40 uA | 0.307 ns | 2.506 ns | 2.630 ns | 4.7 % |
| ff 1.32 V 125 C | 0.380 ns | 0.148 ns | 21.2 fF | 745 mV | 79.4 uA | 7.53 uA | 0.061 ns | 0.758 ns | 0.792 ns | 4.2 % |
| sf 1.0 V 125 C | 0.796 ns | 0.329 ns | 21.1 fF | 593 mV | 27.0 uA | 3.65 uA | 0.163 ns | 1.656 ns | 1.728 ns | 4.2 % |
| fs 1.0 V -40 C | 0.866 ns | 0.401 ns | 20.4 fF | 489 mV | 35.0 uA | 4.96 uA | 0.172 ns | 1.787 ns | 1.848 ns | 3.3 % |

The model is 3 to 5 % fast at every corner (limit 15 %). Its own keeper-to-stack ratio at the
trip is at most 19.7 % (ss -40 C, row model_keeper_stack, at most 25 %). `make model` also fits
access and RBL margin over supply and temperature at tt; that fit and its plot are from the
schematic periphery and were not rerun on the drawn core:

![Read access at tt against supply, model fit and transistor read, schematic periphery](model_access.png)

The planted keeper fault (four times too wide) now widens the keeper in the column's drawing and
in the schematic together, so the macro, the read bench's keeper window and the model all see
it. The sign-off run's faults keeper_wide and keeper_wide_model fail keeper_stack and
model_keeper_stack; a width change in the schematic alone fails LVS of the column (fault
keeper_schematic_only).

## Bit cell

| Device | Lambda rule (W/L) | SG13G2 W/L (um) | Reason |
|---|---|---|---|
| PD | 8/2 | 0.30/0.13 | narrowest contacted diffusion; nothing reads through the write port, so a cell ratio near 1 is enough |
| PG | 4/2 | 0.30/0.13 | as wide as PD, so it wins against PU at sf 1.0 V when writing |
| PU | 3/3 | 0.15/0.30 | minimum width and long L, so PG wins at sf -40 C, where the write margin is smallest |
| RA (gate RWL) | | 0.60/0.13 | gate area of the two PGs, so RWL loads like WWL |
| RD (gate Q) | | 0.20/0.13 | stack current equal to the 6T read path (PG in series with PD) |

The lambda-rule cell (65 nm lambda) sizes a 6T core for reading through its bitlines, with PD
twice PG for the cell ratio. Here the 6T core is only written and held, so PD shrinks to PG's
width. SG13G2 has a single threshold voltage, so leakage cannot be traded against speed with a
high-threshold device. Leakage is set by L and by the standby bias of the bitlines instead, which
is why PU is long and why the read bitlines are clamped to VSS in idle. The read stack was set by
simulation: with RA at the gate area of two PGs, RD at 0.20 um gives 61.2 uA against 60.9 uA
through PG and PD at tt 1.2 V 27 C (+0.5%), and +1.3 to +4.0% at the other corners, each at its
own supply and temperature (`make stack_match`, schematic cell, 2026-12-25). Had the stack
been matched to PD alone with lambda-rule sizes, RA at 8/2 would already carry PD's resistance and
RD would have to be a short circuit.

Junction areas are given for a mirrored pair that shares its bitline and supply contacts.

## Drawn column

![Drawn column, cell 15 at the top, periphery at the bottom](column_layout.png)

The column is drawn by layout/tac8t_column.py with plain klayout.db shapes, and
layout/plot_layout.py draws the picture. Cells are mirrored in pairs, so each pair shares its
WBL, WBLB and RBL contacts at one edge and its VDD, VSS, substrate ties and NWell tie at the
other. WBL and WBLB run on Metal2 symmetric about the VDD track, RBL on Metal2 beside them, and
both wordlines of every row on Metal3 across the cell. The periphery sits below cell 0, so cell
15 is the farthest from the sense.

| Figure | Value |
|---|---|
| Column | 6.60 x 44.55 um (294.0 um2) |
| Cell | 6.60 x 2.10 um (13.9 um2) |
| DRC (kit deck) | no error |
| LVS | match, 144 devices and 43 ports |
| Wiring capacitance, whole column | 81.2 fF |
| RBL wiring | 11.1 fF, of which 6.1 fF to the supplies |
| WBL, WBLB wiring | 9.8 fF, 9.0 fF |
| Farthest N+ point from a substrate tie (LU.b, at most 20 um) | 2.96 um |
| Wide-metal spacing | no violation (one Metal1 shape wider than 0.3 um, none wider than 0.39 um on Metal2 to 5) |

DRC, LVS and the wiring figure are from `signoff run signoff/tac8t_column.toml`, the last two
rows from `make rules` (tac8t/layout_rules.py). The cell is wider and shorter than a 6T bit cell
of the kit because all five diffusion strips (two substrate-tie columns, the PG and PD strips,
the PU pair and the read stack) sit side by side. The q node's diffusion between PD and PG is
longer than the schematic assumed (0.46 um2 against 0.16 um2 of junction), which the
extraction carries.

## Drawn core

![Drawn core: address and level buffers and predecoders at the left, the two columns of row drivers with their buses, the timing chain below them, the sixteen columns, the output registers and the data buffers](core_layout.png)

tac8t_core holds the sixteen columns with the whole periphery: 23 control buffers, two
predecoders, sixteen row drivers, the timing chain with its wordline replica, and sixteen output
registers. The control's latches stay outside it, co-simulated in the benches and laid out by the
flow. layout/tac8t_core.py places the drawn leaves and joins them with straight straps: M3 for
rows, M2 and M4 for columns, no router. Its schematic, cells/tac8t_core.spice, is typed out by
cells/gen_levels.py and holds exactly what is drawn.

The periphery leaves are drawn by one short script each on a shared gate row (layout/rows.py):
static gates on a 0.48 um column grid in rows of 4.2 um, a pair of cell rows, with VSS and VDD
rails over their ties at the row edges. Each gate is its N and P devices under shared vertical
poly, and the nets of a row run on M3 tracks over it, reached from the pads by M2. Leaves of
more than one row join their rows' tracks with M4. Pin heights and widths of the leaves are read
back from their own texts by the assembly.

Each row driver is as tall as a pair of cell rows, so the drivers stand in two columns left of
the array: the near driver of a pair drives the row whose wordlines match its orientation, the
far one the other row, whose wordlines pass over the near driver. Each column of drivers has its
own vertical bus of predecode lines and wordline enables, joined below the drivers. The timing
chain sits below the drivers; its enables reach the lines across the columns through M4 in a
channel beside the array. The output registers are pitched to the columns under them, with SEN
on one strap along the row, and the write data comes up from the buffers below through each
register on M4. The wordline replica's wire runs the width of the array below the registers.

| Figure | Value |
|---|---|
| Core | 180.4 x 70.5 um (12,727 um2) |
| Area a bit | 49.7 um2 (the sixteen columns alone 18.4 um2) |
| DRC (kit deck) | no error |
| LVS | match, every leaf and the core |
| Leaves (signoff's area figure) | row driver 70.1 um2, predecoder 116.5 um2, timing chain 679.5 um2, output register 90.5 um2, control buffer 37.7 um2 |

DRC, LVS and areas from `signoff run signoff/tac8t_core.toml` in the sign-off run. Beside the
kit's own SRAM macros (from their LEF) and a latch array of the kit's standard cells:

| Macro | Bits | Area a bit |
|---|---|---|
| tac8t_core (this macro, drawn) | 256 | 49.7 um2 |
| RM_IHPSG13_1P_256x16 | 4,096 | 6.9 um2 |
| RM_IHPSG13_2P_64x22 | 1,408 | 28 um2 |
| 256 sg13g2_dlhq_1, estimate from the Liberty area, before any read multiplexer | 256 | 30.8 um2 |

The core is large for 256 bits. The periphery and its straps take 63 % of it, because every gate row carries
its own tracks and the row drivers, at a pair of cell rows each, need two columns with two
buses. The bit cell (13.9 um2) also spends width on five diffusion strips side by side.

## tac8t_64, the 64-word variant

tac8t_64 holds 64 words of 16 bits with the cell, write path and control of tac8t and a
hierarchical read bitline. Each column is four drawn 16-cell local columns, whose skewed sense
output turns on a footed local pull-down onto a global read bitline (GRBL) with its own
precharge, idle clamp, keeper and skewed inverter, which feeds the output register. The address
has six bits. ADDR[5:4] select the local block through a block enable that gates the timing
chain's wordline enables into the block's sixteen row drivers and its sixteen footers.

| Port | Direction | Width | Function |
|---|---|---|---|
| ADDR | in | 6 | Word address; ADDR[5:4] select the local block |

Every other port, the cycle and the stated setup and hold times are those of tac8t.

The sixteen 64-row columns are drawn and simulated from their extraction. The periphery around
them (control buffers, timing chain with its 64-word line drivers, decoder, output registers) is
schematic with estimated wires (cells/tac8t_wires64.spice), and its core is not drawn yet. The
timing chain is tac8t's (cells/tac8t_timing64.spice) with a second inverter pair on PRE_R_N,
WD_EN, PRE_W_N and RBL_CLAMP, whose gate loads grow four to six times with the four local blocks
and the global sense.

### Results

Figures from `signoff run signoff/tac8t_64.toml` and its benches on 2026-12-26 (extracted 64-row
columns, schematic periphery). The read, wake, walking-address, setup and write timing benches
hold columns 0 and 15 as transistors and the other fourteen as loads (design review R34); the
function, leakage and power benches hold the whole macro.

| Row | Limit | Figure | Where |
|---|---|---|---|
| read_access | at most 6 ns | 3.24 ns | ss 1.0 V -40 C, row 63 of block 3 |
| read_access_4ns (stretch) | at most 4 ns | 3.24 ns | ss 1.0 V -40 C |
| rbl_margin | at least 100 mV | 571.4 mV (local), 574.6 mV (global) | ff 1.32 V 125 C, sixty-three cells holding 1 |
| leakage | at most 2 nA a bit | 0.76 nA | ff 1.32 V 27 C, all ones, routed control |
| leakage_hot (stretch) | at most 20 nA a bit | 18.8 nA | ff 1.32 V 125 C |
| power | at most 250 uW | 181.5 uW (4.54 pJ a cycle) | tt 1.2 V, whole macro |
| function_typical | 256 bits | 256 | tt, words 0, 15, 16, 31, 32, 47, 48, 63, whole macro |
| wake_read (own row) | 0 wrong bits | 0 | every corner |
| address_read (own row) | 0 wrong bits | 0 | tt, words 1, 2, 4, 8, 16, 32 against word 0 |
| decoder_wrong_lines, decoder_extra_lines (own rows) | 0 | 0, 0 | every corner, all sixty-four addresses |
| setup_read_write (own row) | 0 wrong bits | 0 | every corner, words 0 and 63 |
| wwl_off_at_precharge (own row) | at most 100 mV | 0.80 mV | ff 1.32 V 125 C, WWL63, worst of every corner |
| local_keeper_stack (own row) | at most 25 % | 22.2 % | sf 1.0 V -40 C |
| local_keeper_leak (own row) | at least 10 times | 125 times | ff 1.32 V 125 C |
| global_keeper_pd (own row) | at most 25 % | 7.2 % | sf 1.0 V -40 C |
| global_keeper_leak (own row) | at least 10 times | 717 times | fs and ff, 1.32 V 125 C |
| unresolved cells (own rows, every bench) | 0 | 0 | every corner |
| logic_bench, logic_reset (six-bit control) | 0 | 0 of 500,059, 0 of 93 | Icarus |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0, 0 | 1.063 ns, 0.360 ns, 0 | six-bit control, routed |

The read access at every corner, on the same run:

| Corner | -40 C | 125 C |
|---|---|---|
| tt 1.2 V | 1.42 ns | 1.46 ns |
| ss 1.0 V | 3.24 ns | 2.85 ns |
| ff 1.32 V | 0.93 ns | 1.03 ns |
| sf 1.0 V | 2.50 ns | 2.20 ns |
| fs 1.0 V | 2.31 ns | 2.13 ns |

At ss 1.0 V -40 C the read reaches RWL63 1.42 ns after the rising CLK edge, the local sense
output 2.36 ns after it and the global one at 3.24 ns. The global stage takes 0.88 ns against
the plan's 0.6 ns, mostly because GRBL carries 67 fF of extracted wire and gate (the plan assumed
about 42 fF), a third of it coupling to PRE_W_N, and because the footed pull-down carries half its
current only with its gate at about 0.8 VDD. The global precharge restores GRBL from VSS to 0.9
VDD in 0.72 ns at ss -40 C, from PRE_R_N at mid-swing, against the plan's 0.5 ns. The 3.0 ns
MEN setup covers it, which wake_read and setup_read_write hold at every corner.

The four write drivers of a column, enabled together, write word 63 on the 64-cell write
bitlines in 1.90 ns at ss 1.0 V -40 C and 1.47 ns at sf 1.0 V -40 C, from the rising CLK edge
to the cell's flip (write timing bench, critical columns; sf -40 C by `signoff sim
signoff/tac8t_64.toml write_timing --corner sf --at temp=-40`), well inside the 12.5 ns high
phase.

The pull-down fault (tests/faults/pd_from_rbl.patch, the local pull-down gated from the local
bitline in the drawing and the schematic alike) fails rbl_margin of tac8t_64 at -745.1 mV.

The whole run took 61 minutes on three cores of a loaded machine and 133 CPU-minutes, of which
the function run at tt takes 32, the read bench 1.3 a run and the leakage bench 10.

### Function outside CI

`make function64` runs the function pattern of the sign-off run at every corner on the whole
macro (`signoff sim signoff/tac8t_64.toml macro --corner tt,ss,ff,sf,fs`, 2026-12-26; tt from
the sign-off run): 256 of 256 bits at tt, ss, ff, sf and fs, with no unresolved cell. Each run
takes about 32 CPU-minutes at tt. Its walking address (`signoff sim signoff/tac8t_64.toml address
--corner ss,ff,sf,fs`, critical columns, tt from the sign-off run) gives 0 wrong bits at every
corner.

`make checkerboard64` writes the checkerboard and its inverse to every word of the whole macro at
tt and reads each back, in four runs of one local block each (64 cycles a run, 2026-12-26): 512
of 512 bits in each block, 2048 of 2048 in all, with no unresolved cell. The four runs took 250
CPU-minutes side by side.

### Setup and hold

`make setup_hold64` sweeps the cases of the 16-word macro's setup and hold sweep on tac8t_64, with
words 0 and 63, the setup bridge set (longest pin paths, earliest OPEN branch, latch-to-port
delays) for the setup cases and the hold set for the hold cases (critical columns, extracted
64-row columns, schematic periphery, 2026-12-26). Times in ns, setup before the rising edge and
hold after it, with the last search step 0.16 ns (setup) and 0.03 ns (hold):

| Pin | Setup at ss | Setup at ff | Hold at ss | Hold at ff | Stated |
|---|---|---|---|---|---|
| ADDR | 0.09 | 0.09 | -0.03 | -0.03 | 1.0 setup, 0.1 hold |
| DIN | 0.09 | 0.09 | -0.03 | -0.03 | 1.0 setup, 0.1 hold |
| WEN | 0.41 | 0.25 | -0.03 | -0.03 | 1.0 setup, 0.1 hold |
| MEN | 2.59 | 1.03 | below -0.5 | below -0.5 | 3.0 setup, 0 hold |

Every stated time holds. MEN needs 0.47 ns more setup than on the 16-word core at ss, since the
global bitline is restored after idle as well and MEN's routed path in the six-bit control is
58 ps longer. The hold times are shorter than the 16-word core's, most likely because the periphery of
tac8t_64 is schematic and its OPEN falls earlier than the drawn chain's; they are swept again when
its core is drawn. sf and fs were not swept; there the row setup_read_write holds the stated
setup times.

### Area

The 64-row column is 6.6 um wide and 207.3 um tall, 21.4 um2 a bit of column against 18.4 um2 for
the 16-cell column. The core of tac8t_64 is not drawn. Taken with the 16-word core's periphery
strips (74.8 um of row drivers and predecoders beside the array, 26 um of timing, output
registers and buffers below it), it would measure about 180.4 x 233.3 um, 41 um2 a bit, against
49.7 um2 for tac8t, 6.9 um2 for the kit's RM_IHPSG13_1P_256x16 and 28 um2 for RM_IHPSG13_2P_64x22
(their LEF). The 64-word decoder is taller than the 16-word strip but no wider, so the estimate
holds to the width of the strip.

### Read-path model at 64 words

The model adds the block enable and the global stage to the read path:

t_access = t_timing + t_block + t_row + C_RBL (VDD - V_trip) / (I_stack - I_keeper) + t_local + C_GRBL (VDD - V_trip,g) / (I_pd - I_gkeeper) + t_global

t_block is RWL_EN to the block's read enable into its real load, C_GRBL the extracted global
bitline's capacitance, I_pd and I_gkeeper the footed pull-down and the global keeper at the
global trip (DC deck), t_local the local sense from the trip to the pull-down's half-current gate
level, and t_global the global sense into the output register. t_timing and t_row come from the
16-word drawn core's path. `signoff sim benches/model64.toml model64` (model) against the read
bench of the sign-off run (transistors):

| Corner | Model | Transistors | Error |
|---|---|---|---|
| ss 1.0 V -40 C | 3.59 ns | 3.24 ns | +10.8 % |
| ss 1.0 V 125 C | 3.17 ns | 2.85 ns | +11.2 % |
| ff 1.32 V 125 C | 1.11 ns | 1.03 ns | +8.2 % |
| sf 1.0 V 125 C | 2.40 ns | 2.20 ns | +9.0 % |
| fs 1.0 V -40 C | 2.57 ns | 2.31 ns | +11.2 % |

The model is 8 to 11 % slow at 64 words, where it is 3 to 5 % fast at 16. Its t_timing and t_row
are the 16-word core's, where RWL_EN drives sixteen row drivers and drawn wire; in tac8t_64 it
drives four block enables. This comparison is recorded here and is not a row.

### Drawn 64-row column

The 64-word variant tac8t_64 reads through a hierarchical read bitline. Its column is drawn by
layout/tac8t_column64.py, which places the drawing of the 16-cell column (from its GDS, not a
copy) four times, each over a gate row holding the block's local pull-down, and puts the global
sense in two gate rows at the foot. The supplies and the write bitlines run on the columns' own
Metal2 tracks through every row; the shared controls, the data input and the global read
bitline (GRBL) run on Metal4, which the columns leave free.

| Block | Contents and sizes |
|---|---|
| local block | the 16-cell column unchanged: precharge, idle clamp, keeper, skewed inverter, write driver |
| local pull-down | 0.9 um NMOS gated by the local sense output over a 0.9 um footer gated by the block's read enable (design review R33) |
| global sense | precharge 2 x 1.0 um PMOS, idle clamp 0.3 um, the local skewed inverter's sizes (1.0/0.15 um) and keeper (0.15/0.7 um) |
| write path | the four blocks' write drivers and WBL precharges on one continuous WBL pair, enabled together |

The write path keeps all four drivers enabled together because each block's drawing brings its
own driver and precharge: the drive grows with the load, every cell stays within a quarter of
the column of a driver, and the write path needs no block select, so the write margin of each
cell is the 16-word column's. The cost is four drivers' switching on every write.

| Figure | Value |
|---|---|
| Column | 6.9 x 207.3 um over the wells (1430.6 um2), 6.6 um pitch |
| DRC (kit deck) | no error |
| LVS | match, 594 devices and 143 ports |
| Wiring capacitance, whole column | 471.7 fF |
| Column area a bit, at its 6.6 um pitch | 21.4 um2 (6.6 x 207.3 um for 64 bits), against 18.4 um2 for the 16-cell column; the whole 64-word macro is not drawn yet |
| GRBL wiring | 59.3 fF (Metal4 over the 64 rows' wordlines) |
| local RBL wiring | 11.2 fF, as in the 16-cell column |
| WBL, WBLB wiring | 45.3 fF, 41.7 fF |

| Row (1.32 V 125 C, extracted column) | ff | fs | Limit |
|---|---|---|---|
| column64_rbl_margin (locked, ff only), worse of local and global in the 40 MHz window | 570.9 mV | 624.4 mV, not judged | at least 100 mV |
| column64_local_static_margin, read held 2.5 us | 571.5 mV | 625.2 mV | at least 100 mV |
| column64_global_static_margin, read held 2.5 us | 574.2 mV | 626.6 mV | at least 100 mV |
| column64_local_hold_margin, read held 50 us | 571.5 mV | 625.2 mV | at least 100 mV |
| column64_global_hold_margin, read held 50 us | 573.4 mV | 625.8 mV | at least 100 mV |
| unresolved_column64 | 0 | 0 | 0 |

All from `signoff run signoff/tac8t_column64.toml`, 2026-12-26, with the sense trip at 745.1 mV
(ff) and 693.0 mV (fs). The static and hold rows run at ff and at fs (fast NMOS against slow
PMOS), where the footed pull-down and the idle clamp outleak the off global precharge and the
global keeper alone holds a stored 0 (design review R38). The same bench reads a 1 from row 62
after the held read; from the wordline's mid-swing to the local and the global sense output's it
takes 0.231 and 0.485 ns at ff 1.32 V 125 C, 0.290 and 0.594 ns at fs 1.32 V 125 C (the run
above), and 0.862 and 1.736 ns at ss 1.0 V -40 C (`make column64`, extracted column). The global
stage thus takes about 0.87 ns at ss against the 0.6 ns of the plan.

Planted cases: a local pull-down gated from its local bitline instead of the sense output
(tests/faults/pd_from_rbl.patch) makes column64_rbl_margin read -745.3 mV, and is caught. The
global keeper left out (tests/faults/global_keeper_missing.patch) is caught by
column64_global_hold_margin at fs 1.32 V 125 C: the global bitline of a stored 0 crosses the trip
9.9 us into the held read and ends 610.9 mV below it at 50 us (433.8 mV above it after 2.5 us).
The keeper is needed at fs, not at ff: at ff 1.32 V 125 C the same copy still holds 454.7 mV
above the trip, and 533.2 mV at sf 1.32 V 125 C, since at the corners that favour the PMOS the
off global precharge leaks more than the footed pull-downs.

### Why a hierarchy

One flat read bitline of sixty-four schematic cells with the 16-cell column's
precharge and sense (benches/study, `make flat64`) holds a stored 0 at ff 1.32 V 125 C with
today's keeper (561.3 mV above the trip after a read held 2.5 us) and keeps its keeper window at
22.2 % at sf 1.0 V -40 C, but reads a 1 in 2.32 ns from RWL to the sense output at ss 1.0 V
-40 C, against 0.82 ns for the 16-cell column in the same deck; wider keepers only slow it (2.78
ns at twice the width, 4.31 ns at four times, no read at eight times). The drawn hierarchy
reaches the global sense output in 1.736 ns at ss on its extraction.

### Control and decoder

The control of tac8t_64 is the same RTL with ADDR_BITS = 6: its testbench and reset test (`make
logic64`) give 0 failures in 500,059 checks and 0 unknown outputs in 93 checks. Its own flow run
(`make flow64`, flow/config64.mk, the 16-word control's derates) routes it with no violation,
1.063 ns of setup slack and 0.360 ns of hold slack over the slow and fast Liberty corners, and
79.3 uW of logic power at 40 MHz typical; its 24 latches and 50 hold pads are in
cells/tac8t_ctrl64_gates.spice, and its routed paths in the bridges of
cells/tac8t_ctrl64_io.spice, the co-simulation wrapper with six address bits.

The row decoder of tac8t_64 (cells/tac8t_decoder64.spice, schematic) adds a third predecoder for
ADDR[5:4], whose lines gate the timing chain's wordline enables in one block enable per local
block (cells/tac8t_block_enable.spice); the read enable of a block also drives its sixteen local
footers. The sixteen row drivers of a block are the 16-word macro's. `make decoder64` walks all
sixty-four addresses with both wordline enables pulsed in each 10 ns cycle, with each wordline
loaded by sixteen cells' gates and the extracted column's wire, and counts the addressed RWL, WWL
or block enable below 0.9 VDD and any other above 0.1 VDD: 0 wrong and 0 extra lines at tt, ss,
ff, sf and fs (build/decoder64, schematic decoder). With row 17 moved onto block 0's read enable
in a copy the same bench counts 1 wrong and 1 extra line at tt.

## Plots

![Read of a 1 at ss 1.0 V -40 C, extracted core](read.png)

![Hold butterfly at tt 1.0 V 27 C, schematic](butterfly_tt.png)

doc/plots.py draws both: the read from the run folder of the read bench at ss -40 C in the
sign-off run (extracted core in the macro), and the butterfly from `signoff sim
signoff/tac8t.toml snm --corner tt --samples 0 --at vdd=1.0 --at temp=27` (schematic cell, an
earlier run that the core does not bear on).

## Crossings

Each block's shortest bench also ran where the ranges cross (slow and cold at both supplies,
fast and hot at 1.0 V, the skewed corners at their other temperature, and the extracted column
with the wiring corner set against the devices). No block stopped working or missed a row.
doc/crossings.md holds every figure with its command. The cell and column runs hold; the read and
timing-block runs predate the drawn core and the routed control's paths in the bridges.

## Open items

Everything that is not met stands in signoff/pending, which CI prints.

- The stretch row leakage_hot is missed (38.2 nA a bit against 20 nA) since the routed control
  leaks in the bench. It gates nothing.
- The crossing of passives against transistors shows nothing while the extraction is
  capacitance at nominal wiring; it stays listed until the extraction follows the wiring corner.
- The core of tac8t_64 is not drawn. Its periphery runs from the schematic with estimated
  wires around the extracted 64-row columns, so its read rows stand on an undrawn periphery.
- The 10T variant (tac10t_64 and its drawn column) is not built.
- The hold time of ADDR, DIN and WEN is 0.1 ns until the control's flow is run with the drawn
  timing chain's OPEN latency (see Setup and hold).
- The control's layout is the flow's and is not joined to the core's drawing.
