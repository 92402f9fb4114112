# Design notes

Each design failure met while building the macro, with its cause and fix. Figures are from the
schematic unless a note says otherwise.

## First read bench ran 12 minutes for 57 ns

The first read deck used `.tran 5p`, which also set a 5 ps step limit, and ngspice drops the
transient tolerance (trtol) to 1 whenever XSPICE devices are present. The 3,000-device macro then
took about 80 ms per Newton iteration and several thousand time points a cycle.

Fix: `.tran 0.5n` (0.5 ns step limit), `.option klu xtrtol=7` in every deck that holds the whole
macro. A 57 ns read run now takes about 80 s on one core.

## Access measured negative

`read.access_ns` came out at -4.9 ns. At time zero the control's outputs are low until the first
d_cosim delay, so the idle clamp pulls every RBL down and the sense output rises before any clock
edge. The measure took that first rise.

Fix: the measure starts at the first rising CLK edge (`td=5n`).

## Sense trip at 0.55 VDD

With the skewed inverter at 1.0/0.13 over 0.3/0.13 the trip point was 730 mV at 1.32 V, well
below the intended 0.65 VDD, which wastes RBL margin against leakage.

Fix: NMOS at the minimum 0.15 um width. The trip point only affects the 1 detection through the
PMOS, so the weak NMOS costs no access time.

## Hold race lost at tt

The first macro run at tt read 0xAAAA from word 0 and 0x0000 from word 1, after writing 0x5555
and 0xAAAA. DIN, changing 0.3 ns after the rising edge, was latched with the old address. OPEN was
formed from the buffered clock through a NOR3 and two inverters, 0.19 ns after the CLK pin, and
its bridge adds the 0.15 ns tree estimate, so the latches closed at 0.34 ns.

Fix: OPEN is the NOR3 of the CLK pin itself, the far-end replica and WD_EN, with no buffer. The
latches now close about 0.2 ns after the edge at tt. At 1.0 V the tree estimate alone is 0.3 ns,
so the race is lost there by construction until the flow pads the pin paths. The whole sign-off
run gave 264, 240 and 240 of 512 bits at ss, sf and fs. The same bench with the ADDR, DIN and WEN
paths set to 0.35 ns, as the flow's hold repair would make them, gave 512 bits and no wrong wake
bit at all three corners (run outside CI on a scratch copy of the configuration). The rows stayed
in the pending list until the pin paths got their hold budget (see below).

## Standby bench voided by d_cosim after a reset

The first leakage deck held all ones, then reran all zeros after `alterparam` and `reset`. The
reset left d_cosim with no simulator behind it (ngspice warned of 24/0 inputs), and signoff voided
both runs. The figures before the void were 0.79 nA a bit (ones) and 0.77 nA a bit (zeros) at
ff 1.32 V 27 C.

Two macros on their own supplies in one run failed the same way, because a second d_cosim
instance in one ngspice process gets no simulator either (24/0 inputs again).

Fix: the leakage bench is a command (`python3 -m tac8t.leakage_bench`) that runs the deck in
two ngspice processes, one for all ones and one for all zeros, and prints the worse.

## Planted fault "PU and PG widths exchanged" is not caught

Exchanging only the widths (PU 0.30/0.30, PG 0.15/0.13) leaves the write margin at 260 mV at
sf -40 C, because PU keeps its 0.30 um length. Exchanging the whole W/L of PU and PG gives 140 mV
at sf 125 C and fails write_margin. The fault has to be written as the exchange of both
dimensions; it is not planted yet.

## Reads after reset release lost at ff

In the first whole sign-off run, both wake reads at ff 1.32 V 125 C returned the previous read
word (16 wrong bits), while tt passed. `eprint` of the control's event nodes showed the cause.
RST_N rises through the band between 0.3 and 0.7 VDD, so its bridge delivers an unknown and then
a 1, 30 ps apart. The latched MEN went unknown, and d_cosim never passed on the 1 that followed
within its own 168 ps output delay. MEN stayed unknown, so the macro saw no access.

A first fix moved the latch delay onto the input bridges and cut d_cosim's own delay to 1 ps.
That broke the co-simulation instead: ngspice steps back by up to 70 ps after a rejected time
point, and Icarus, already ahead, stopped with "time reversal in Icarus Shim VPI".

Fix: d_cosim keeps the latch delay, and the wrapper of the control (not the control RTL) keeps
each input at its last known level while the bridge reports unknown. Every pin then reaches the
latches as one clean edge, at its 0.7 VDD crossing when rising and its 0.3 VDD crossing when
falling. The wrapper takes its first copy of the inputs 1 ps into the run, because the starting
levels reach Icarus with no event.

## Timestep too small on OPEN at fs

The fs macro run stopped at 507 ns with "Timestep too small" on `xmacro.open`. OPEN was the
bare output of the NOR3 in tac8t_timing, loaded only by the input bridge, so it had almost no
capacitance.

Fix: OPEN carries its estimated wire to the control's clock-tree root (4.5 fF) in the wire
loads, as every other control line does.

## Write timing lost in the hold race

At ss the write-timing bench found no write of word 15, because each cycle took the next
cycle's data in the hold race (see the hold race above). The bench now gives each write in two
cycles running, so that the write time is measured at every corner. Its wordline figure still
shows the race at 1.0 V, since the cycle before the idle cycle takes the idle levels while its
wordline is on.

## Hold race closed with a budget on every pin path

The fourth review (R22, R23) found that the race above also reaches MEN and RST_N, whose longest
path of 0.3 ns was below the tree estimate. Every input pin now has a hold budget in
cells/tac8t_ctrl_io.spice, the shortest routed path that the control's flow must give it (the
tree estimate plus 50 ps). ADDR, DIN and WEN carry 0.35 ns at ss, sf and fs and 0.2 ns at tt and
ff. MEN and RST_N carry a longest path of 0.5 ns at 1.0 V and 0.35 ns at tt and ff. With these,
`signoff sim signoff/tac8t.toml macro --corner tt,ss,ff,sf,fs` gave 512 correct bits, no wrong
wake bit and no wrong address bit at all five corners (schematic). The flow must still report
the real paths, and the bench will take them then.

## Checkerboard blind to a folded address

The checkerboard word depends only on the parity of the address, and the wake reads use words
0 and 1, so a decoder that folds word k onto word k + 4 passed every function row. The macro
bench now ends with a walking-address pass (word 0 at 0x0000, words 1, 2, 4 and 8 written
0xFFFF, then all five read) and prints macro.address_wrong_bits, held at 0 by the own row
address_read. On a scratch copy whose upper predecoder took aq3 on both inputs,
`signoff sim signoff/tac8t.toml macro --corner tt` gave 512 correct bits and no wrong wake bit,
but 16 wrong address bits, because the write of word 4 landed on word 0 (schematic).

## Keeper removed, margin still met

rbl_margin is taken at the end of a 12.4 ns sense window, which is too short for fifteen leaking
cells to pull RBL down even with no keeper. On a scratch copy whose sense had no keeper, the
column bench at ff 1.32 V 125 C gave 573 mV at the end of the window, but -668 mV after a
released read of 2.5 us (schematic). The column bench therefore prints both, and the own row
column_rbl_static_margin holds the second at 100 mV or more. With the keeper both figures are
567 mV, because the keeper holds RBL at VDD.

## Read bench lost its current probes under the layout key

With the column's layout key, signoff no longer included tac8t_cell on its own, and the read
bench stopped at `unknown subckt` on the lone read stacks that measure the stack and leakage
currents (tac8t_read_port). Fix: those currents come from whole tac8t_cell instances set by
.ic, which signoff includes from the schematic because the deck places them by name.

## Column bench probes in a loop were not renamed

On the extracted column signoff renamed `.ic` and `.save` probes to the flat names
(`xcol.xcell15_q`), but not `v(xcol.xcell{$k}.q)` built inside a `foreach`, so the run printed
no margin. Fix: the unresolved-cell count is written out cell by cell.

## Column bench judged schematic in the analog configuration

The first column configuration listed the row drivers, the output register and the sense as
cells for their schematics. Kind analog then failed both column rows with "has no layout yet".
Fix: the column lists its own leaf files as its schematic, and the bench includes the drivers
and loads around it itself. `signoff run signoff/tac8t_column.toml` then judged both rows on the
layout, and notes the deck's kit devices that no layout holds.

## RBL via left out at a pair boundary

The planted layout fault leaves out the Via1 that joins the shared RA drain of cells 14 and 15
to the Metal2 RBL. DRC stays clean. LVS of the column fails with "port rbl lacks 2
sg13_lv_nmos source/drain", and in a macro read the sense of a stored 1 in word 15 never fires,
so the read bench prints the 12.7 ns sense window as a lower bound of the access time.

## Make targets lost the cells under the extracted names

Once the benches set and probed cells as `xcell5_q`, `make macro` and `make read` on the
schematic column found none of those nodes. The deck runner behind make now includes the
column's extraction from `signoff extract` (`make extracted`) for every bench that holds the
macro, and keeps the schematic column for the snm, write and column benches.

## Flow's hold slack cancelled OPEN's latency in its own SDC copies

OpenSTA's `write_sdc` drops `-source_latency_included` from the input delays, and the stock
flow's `write_ref_sdc.tcl` recreates the OPEN clock without its waveform at global routing. Every
SDC that the flow writes after that point, 6_final.sdc too, therefore times hold with L cancelled
(R17) and OPEN's edges in the wrong place.

Fix: flow/post_cts.tcl and flow/corner_timing.tcl read flow/constraint.sdc itself before each
repair and in each corner's timing session. No step times from a written SDC.

## Latch setup slack read exactly zero

The control's latches borrow time, so OpenSTA gives every D pin a setup slack of 0 ns at every
corner, which says nothing about the margin.

Fix: tac8t/flow_bench.py reports the borrow margin (maximum time borrow less the borrow taken)
as setup_slack_ns. Hold repair runs with `-allow_setup_violations`, because the zero slack
otherwise blocked every pad.

## Hold padding made MEN's path 1.2 ns at 1.0 V

Meeting the hold budget at the fast corner (tree delay plus 50 ps, 0.2 ns) takes a hold margin
of 0.25 ns in the flow. The same pads are 2.5 times slower at the slow corner with the 1.0 V
derate, so MEN's longest path became 1.20 ns and RST_N's 0.92 ns, against the 0.5 ns that the
bridges had carried. The delay cells sg13g2_dlygate4sd2_1 and sd3_1 are kept out of the repair,
because sd3_1 alone put 0.63 ns on MEN at the slow corner.

The longer path eats into the 2 ns setup of MEN and RST_N, which must still cover the RBL restore
after idle. With the flow's paths in the bridges, the macro bench still reads no wrong wake bit
(recorded in the datasheet with its run).

## Control leakage seven times its budget

The routed control on the kit's standard cells draws 181 nA at ff 1.32 V 27 C (0.71 nA a bit)
against 0.1 nA a bit in the plan. The 46 hold pads take about 69 nA, the 46 port buffers 39 nA
and the 22 latches 49 nA. The macro's standby leakage rose from 0.78 to 1.49 nA a bit, still
under the 2 nA limit, and the stretch row at 125 C rose from 19.9 to 36.9 nA a bit and is now
missed. We left it so: fewer pads would break the hold budget at the fast corner.

## Keeper window read away from the trip point

The read bench compared keeper and stack currents at RBL = 0.65 VDD, the plan's trip point, but
the skewed inverter trips at 0.53 to 0.58 VDD. At sf 1.0 V -40 C the keeper is 20.2 % of the
stack at 0.65 VDD and 21.9 % at the real trip (579 mV).

Fix: the stack and keeper are ramped with the trip sweep, and tac8t/read_bench.py takes both
currents where the sweep crosses the measured trip point.

## Model's row term taken at wordline mid-swing

With t_row measured to RWL at VDD/2, the model read 7.7 % fast at tt against the transistor read,
because the stack only conducts strongly once RWL is well above its threshold.

Fix: t_row is measured to the RWL level at which the stack carries half its full current (828 mV
at tt 1.2 V), from the same DC block run as the currents.

## Keeper fault leaves the transistor read unchanged

The planted keeper fault widens the keeper in the schematic cell tac8t_sense. The macro
simulates the drawn column, whose keeper is unchanged, so the transistor read access does not
move (1.567 ns at sf 1.0 V -40 C). The read bench's separate keeper and the model's block runs do
see it: keeper_stack rose to 63.0 % (taken at 0.65 VDD, before the read bench moved to the trip point), the model's keeper current from 5.83 to 18.24 uA and its
access from 1.517 to 2.461 ns (model bench and read bench on a patched copy, `signoff sim
signoff/tac8t.toml model --corner sf --at temp=-40`).

## Timestep too small in the fs macro run after the bridge update

With the flow's tree delay and pin paths in the bridges, the fs macro run of the sign-off stopped
at 756.6 ns, 1.6 ns after a rising edge, with "Timestep too small" and no node named. The same
deck cut to 770 ns stopped at the same point with `xtrtol=7`, and ran through with `xtrtol=5`
(`reltol=5e-4` was tried beside it).

Fix: the macro deck runs with `xtrtol=5`. The other decks keep 7.

## Setup times stated from the hold bridges

The setup and hold sweep had run every case on the macro's bridges, which give ADDR, DIN and WEN
their shortest routed path and OPEN its latest tree branch, and which left out the routed delay
from each latch's Q to its port. A setup case needs the opposite. With the flow's latch-to-port
delays in the bridges (MEN_Q, READ_Q and WRITE_Q 0.403 ns at the slow corner, through a gate and
a buffer; ADDR_Q 0.165 ns; DIN_Q 0.182 ns) and every pin on its longest path, the new setup
bench (one read after idle, two writes and two reads, `signoff sim signoff/tac8t.toml setup
--corner ss,ff,tt,sf,fs`) failed at the stated 0.25 / 0.5 / 2 ns. At 1.0 V the address and data
then reach the decoder and the write drivers after the wordline enables, and at sf and fs a
read of 0x0000 right after idle returned 0xFFFF at a MEN setup of 2.5 ns, because the RBL restore
starts 0.4 ns later than the bridges had shown.

Fix: the control wrapper has three bridge sets (macro, setup, hold), and every set carries the
latch-to-port delays, which the flow bench now reports and checks against the bridges. The
stated setup times are 1.0 ns for ADDR, DIN and WEN and 3.0 ns for MEN and RST_N, which the
setup bench meets at all five corners (0 wrong bits). The macro bench's wake reads moved from
2 ns to the stated 3 ns.

## Co-simulation dropped an address change that came 10 ps after WEN

In the first setup bench the write of word 0 went to word 15 at ff and tt, at a setup of 0.5 ns
that the latch timing easily met. `eprint` of the control's event nodes showed ADDR reaching
the wrapper, then no change of ADDR_Q at all, while DIN_Q changed. WEN, ADDR and DIN had moved
together at the pins and reached d_cosim 10 and 7 ps apart through their unequal setup paths.
A stand-alone deck (the control wrapper alone, `ctrl_bridges=1`, pins moving together at ff)
showed the same loss, and equal delays did not.

Fix: ADDR, DIN and WEN share one bridge delay in each set, the longest of the three in the setup
set, so pins that move together reach d_cosim as one event. This is a limit of the
co-simulation, not of the control.

## Periphery gates resized to the gate row

The drawn periphery puts every gate in a row of 4.2 um, a pair of cell rows, with an N band of at
most 0.9 um and a P band of at most 1.4 um. Two series stacks of the timing block did not fit:
the NMOS of the wordline and sense enable NANDs (1.0 um) and the PMOS of the NOR3 that forms OPEN
(1.8 um). A series stack cannot be split into fingers without changing the schematic.

Fix: the three NANDs take 0.9 um and the NOR3 1.4 um. The NANDs drive 1.5/3.0 um inverters, and
OPEN's rise falls in the low phase; the setup bench met all five corners with the resized gates.
The detector PMOS of the wordline replica (0.15/0.26 um) keeps its size on a wider column pitch
(0.52 um), because its dogbone must stand 0.23 um off the long gate (Act.c).

## Drawing the gate rows

Four faults of the first gate-row script, each found by signoff's DRC or LVS of the leaf:
- The fingers of one inverter input had a pad each and only the first was wired, so LVS saw two
  inverters. Fingers of one input are now joined in poly below the N band.
- An output pin between a NAND's two inputs put the M1 jog to the next gate across an input pad.
  The pin now sits on the gate's rightmost output column.
- The pSD of each gate ended 0.2 um from its neighbour's (pSD.b 0.31 um); it is now one strip a
  row.
- A gate input held at a supply reached its rail with M2 that stopped 0.09 um from a stub of the
  mirrored row beside it (M2.b). The via now sits on an M1 tab inside the row.

## Core straps landed on moved tracks

The first assembly of the core matched LVS, and a later rebuild of the same scripts did not: the
core's straps shorted CLK to a gate input and the replica's NOR lost its wordline enables. The
track router of the gate rows took nets in the order of a Python set, so each run of a leaf
script could give its nets other tracks, while the core script had the leaves' pin heights
typed in from one earlier run.

Fix: the router takes nets in sorted order, so a leaf script draws the same layout every time,
and the core script reads every pin height and leaf width from the leaf's own texts and rails.

## Probes lost in the macro's extraction of the core

The core configuration names the nets of its extraction after the schematic, because signoff
matches it with LVS there. The macro's configuration, of kind models, extracts the core again
without that match and keeps Magic's net names, so the benches' initial conditions and probes
inside the core (`xmacro.xcore.xcol0_xcell0_q`, `rbl0`, `sen` and the rest) found no net, and
ngspice stopped on the first `.ic`.

Fix: the core script puts a text on every net that a bench sets or probes (the storage nodes of
all 256 cells, the bitlines, the wordlines, the enables, the sense outputs and the nodes of the
output registers), with the name that the benches use. LVS of the core still matches with them.

## Read rows labelled schematic with the core drawn

With the core's extraction in the macro, the read rows still came out "on the schematic". The
run held two listed cells from their schematics: the fifteen leaking cells that the read bench
kept beside the macro for the keeper's leakage figure, and the control's co-simulation wrapper.

Fix: the leaking cells moved into the DC current bench that the read bench's post step runs, and
the control wrapper, which holds only bridges and d_cosim now that its buffers are drawn in the
core, is included by the benches' DUT file instead of being a listed cell. The read rows of the
macro are now judged on the extracted core.

## The strap fault crashed the read bench instead of failing it

The first sign-off run with the core's strap fault (RWL15 cut off from its driver) gave no figure
at all: the name rwl15 sat on the missing strap, so the probe found no net, and with the name
moved onto the wordline the measure of CLK to RWL found no crossing and voided the run. A crash
is no catch.

Fix: every wordline is named at its far end over the last column, and the read bench treats the
CLK-to-RWL measure like the access and DOUT measures, printing it only when it is found. On a
copy with the fault the bench now prints the sense window as the access (12.86 ns at tt -40 C),
which fails read_access.

## OPEN latency of the flow's constraints predates the drawn timing chain

The control's flow takes OPEN's source latency L from the read bench (0.104, 0.064 and 0.052 ns
for the slow, typical and fast Liberty corners). The drawn timing chain is slower: CLK to OPEN is
0.166, 0.097 and 0.074 ns on the core's extraction. A flow run with the new figures repaired hold
with 22 more pads, which would move every pin path in the bridges, so it was not taken into this
revision. By hand, the longer L takes 62, 33 and 22 ps off the flow's hold slack, which leaves at
least 0.34 ns (fast) and 0.36 ns (slow) against 0. The macro benches do not depend on the
figure, because they simulate the drawn chain with the flow's own paths in the bridges.

The setup and hold sweep on the drawn core (`make setup_hold`, 2026-12-25) shows what the later
OPEN costs: ADDR, DIN and WEN now need 0.09 ns of hold at ss 1.0 V -40 C (0.06 ns at sf, 0 at
fs and ff), where the schematic periphery needed none. The datasheet and README state 0.1 ns of
hold for them until the flow is run with the drawn chain's latency and its hold pads, and the
gate netlist, the bridges and the benches follow it.

## The 64-row column's supply floated in simulation

The first run of the drawn 64-row column passed DRC and LVS and held the stored 0 in the 40 MHz
window, but after the read held 2.5 us both bitlines had fallen to VSS, and so had every node at
VDD inside the column, WBL and the cells' q included. A DC operating point of the bench put all
of them near 0 V while the supply source stood at 1.32 V. The extraction was right: the same
netlist alone, with only a supply, held them at VDD. Cutting the bench down element by element
left one line, the `.param signoff_spare0=0 ...` that signoff appends to every deck; with any
second .param line, ngspice's listing of the expanded column showed each device's VDD terminal as
the parameter `{vdd}`, a node of its own. The column's subcircuit had 145 ports, VDD the 144th:
past some count ngspice's parameter pass reads a port that is named like a parameter as that
parameter.

Fix: the supplies lead the port list of tac8t_column64 (cells/gen_levels.py) and its bench's
instance. The same run then held both bitlines at 571 mV above the trip after 2.5 us
(`make column64 CORNER=mos_ff`, extracted column). The 16-word cells have at most 43 ports.

## The column bench never counted an unresolved cell

The column bench counted unresolved cells with `let unresolved = unresolved + (abs(...) < 0.8 *
vsup)`. In a let, ngspice reads `<` as a redirection of the input: each of the sixteen lines
failed with "0.8: No such file or directory" in the run log and the count stayed 0, so the row
unresolved_column could not fail. The macro benches test the same thing in an `if`, which works.

Fix: the column bench, and the 64-row column bench generated after it, test each cell in an `if`.

## The global stage is slower than its budget

The architecture gives the global stage about 0.6 ns at ss 1.0 V -40 C. On the extracted 64-row
column (`make column64 CORNER=mos_ss`) a read of a 1 takes 0.862 ns from the wordline's
mid-swing to the local sense output's and 1.736 ns to the global sense output's: 0.87 ns for the
pull-down, the global bitline and the global inverter. Most of it is the local sense output
rising far enough to turn the pull-down on, since its NMOS pull-down pair is sized for leakage
(0.9 um each) and the local inverter's PMOS is the 16-word column's. Against 6 ns the read
access still has room (about 2.0 + 0.2 + 0.9 ns); the pull-down and the global inverter can be
widened if the macro's access at ss asks for it.

## The global keeper does not hold the global bitline

Design review R37 expected a 64-row column without its global keeper to read a stored 0 as a 1
once a read is held open, and asked for a planted copy without it to fail the global
static-margin row. On the extracted column it did not: after a read held 2.5 us the global
bitline stood 476 mV above the trip (about 100 mV of droop), and after 50 us still 454.7 mV at ff
1.32 V 125 C, 533.2 mV at sf 1.32 V 125 C and 399.0 mV at sf 1.0 V 125 C (`signoff sim` of the
column64 bench on a copy with tests/faults/global_keeper_missing.patch, with an sf corner added
to the copy's configuration). The footers of the unselected blocks stack their pull-downs'
leakage, and the 2 um global precharge, off, leaks more from VDD than the footed pull-downs take,
so the global bitline settles high on its own. The held read was lengthened from 2.5 us to 50 us
(a step of up to 10 ns keeps the run at about two minutes), which did not change that.

The keeper stays, as the global sense's own hold of its input; no bench here measures what
coupling or noise it rides out, and the design is not made weaker so that the case is caught. The case stays in as a listed miss in
signoff/pending, and a second planted case in the global path, the local pull-down gated from
the local bitline instead of the sense output, is caught by column64_rbl_margin (-745.3 mV).

## A flat 64-cell read bitline: why the hierarchy

Before the hierarchy was drawn, one flat read bitline of sixty-four schematic cells was tried,
with the 16-cell column's precharge and skewed inverter and four times its extracted RBL wire
(44 fF), for four keepers: today's 0.15/0.7 um, and two, four and eight times as wide
(benches/study, `make flat64`; schematic cells).

| Keeper width | Static margin, ff 1.32 V 125 C, 63 cells holding 1, read held 2.5 us | Keeper to stack at the trip, sf 1.0 V -40 C | Access, ss 1.0 V -40 C, RWL to sense output |
|---|---|---|---|
| 0.15 um | 561.3 mV | 22.2 % | 2.32 ns |
| 0.30 um | 567.7 mV | 38.3 % | 2.78 ns |
| 0.60 um | 571.0 mV | 69.4 % | 4.31 ns |
| 1.20 um | 572.8 mV | 128.5 % | no read of the 1 in the window |

The figures did not fall as the plan expected. Today's keeper already holds a stored 0 against
sixty-three leaking cells at ff 1.32 V 125 C: the stacks leak tens of nA in all, the keeper
gives microamps, so no wider keeper is needed and the keeper window at sf -40 C stays at 22.2 %.
What the flat bitline costs is access: four times the bitline capacitance on one cell's stack
takes 2.32 ns from RWL to the sense output at ss, against 0.82 ns for the 16-cell column in the
same deck. The drawn hierarchy reads a 1 from the far block's far row in 0.862 ns to the local
sense and 1.736 ns to the global sense at ss (extracted 64-row column), so it is faster than the
flat bitline by about 0.6 ns, keeps each local bitline's leakage and keeper window those of the
16-word column, and keeps the 64-row read within the 16-word macro's read path plus one stage.

## The latch fault stopped applying when the control gained its address width

The clean-clone CI run of 45d50ff ended SIGNOFF FAIL on the macro: its spec group passed 30 of
30, but the planted case latch_polarity could not be applied, because its first hunk still
carried the control's old header line, which the address width parameter had changed. A patch
that does not apply is a fault not tested.

Fix: the patch was written again against the parameterised control; on a copy it turns the
logic bench's failures from 0 to 409,051. Every patch under tests/faults was then tried against
the tree (`patch --dry-run`), and all apply.

## The global keeper is needed at fs, not at ff

The note "The global keeper does not hold the global bitline" above found no corner where a
64-row column without its global keeper lost a held 0, but it looked at ff, sf 1.32 V and sf
1.0 V, the corners that favour the PMOS: there the off 2 x 1.0 um global precharge leaks more
from VDD than the footed pull-downs take. At fs (fast NMOS, slow PMOS) the balance turns: the
selected block's footed pull-down and the idle clamp outleak the off global precharge, and only
the keeper holds the global bitline (design review R38). Without it, at fs 1.32 V 125 C, the
global bitline of a stored 0 crosses the trip 9.9 us after the read is held open and ends at
about 82 mV, 610.9 mV below the trip (693.0 mV at fs), when the 50 us window closes. The static and hold rows ran at ff
alone, so no row saw it.

Fix: the locked limits of the column gained the fs corner (fs, 1.32 V, 125 C); the local and
global static and hold rows and unresolved_column64 run at ff and at fs, 1.32 V 125 C. The
planted case global_keeper_missing now fails column64_global_hold_margin at fs and is caught,
and its row left signoff/pending. Figures of `signoff run signoff/tac8t_column64.toml`,
2026-12-26, extracted 64-row column, all at 1.32 V 125 C:

| Row | ff | fs | ff, keeper left out | fs, keeper left out |
|---|---|---|---|---|
| column64_local_static_margin, read held 2.5 us | 571.5 mV | 625.2 mV | 571.5 mV | 625.2 mV |
| column64_global_static_margin, read held 2.5 us | 574.2 mV | 626.6 mV | 476.0 mV | 433.8 mV |
| column64_local_hold_margin, read held 50 us | 571.5 mV | 625.2 mV | 571.5 mV | 625.2 mV |
| column64_global_hold_margin, read held 50 us | 573.4 mV | 625.8 mV | 454.7 mV | -610.9 mV |
| unresolved_column64 | 0 | 0 | | |

The sense trip reads 745.1 mV at ff and 693.0 mV at fs. The keeper-less copy is caught by the
hold row alone: after 2.5 us its global bitline still stands 433.8 mV above the trip at fs. The
locked column64_rbl_margin stays at ff (570.9 mV): the 40 MHz window is too short for the
leakage balance to matter, and the same bench at fs reads 624.4 mV, and 630.8 mV on the global
bitline without the keeper.

## The six-bit control's gate netlist lost two address bits

The converter from the routed netlist to SPICE (flow/gates_to_spice.py) had a fixed port list of
four address bits. For the six-bit control it wrote a subcircuit named tac8t_ctrl_gates with
ports a3 to a0, and ADDR[5:4] and their latch outputs became internal nets. Nothing used the
file until the 64-word leakage bench, which needs the routed control in the control's seat.

Fix: the converter takes the address width and the subcircuit name, and fails when the module's
ports are not the subcircuit's bit for bit. cells/tac8t_ctrl64_gates.spice now defines
tac8t_ctrl64_gates with the ports of tac8t_ctrl64_io. `make flow64` gives the same slack and
netlist as before, and the 16-word netlist comes out byte for byte as it was.

## A missing cell counted as resolved

The unresolved-cell count of every macro-level bench started at 0 and added a cell whose nodes
were less than 0.8 VDD apart. A cell whose nodes were not in the run, or a run that ended early,
left the count at 0. We saw it on a 64-word leakage run that stopped at its first time point: it
printed unresolved_cells = 0 beside no leakage figure.

Fix: the count starts at the number of cells and drops by one for each cell whose saved nodes
show it settled, so a missing cell counts as unresolved. The 16-word, core and 64-word includes
are generated by benches/gen_includes.py in this form.

## The whole 64-word macro spent its time in the operating point

The first power run of the whole tac8t_64 (sixteen extracted 64-row columns, about 10,000
devices and 57,000 extracted capacitors) had not left dynamic gmin stepping after more than ten
minutes, and the first leakage runs the same. The critical-column level, a third of the size,
finds its operating point in well under a minute.

Fix: the function, power and leakage benches of the whole macro set every cell, output register
and bitline by .ic and start the transient from those conditions (`uic`); the rest of the
periphery settles within the first nanosecond, before the first clock edge at 5 ns. The 155 ns
power run then took 6 CPU-minutes at tt. The leakage bench stopped at its first time point with
`uic` and a 10 ns step ("timestep too small", node clk), because the standard cells of the routed
control start from 0 V, so it now starts with a 0.1 ns step and a 10 ns step limit
(`.tran 0.1n 6u 0 10n uic`).

## Critical-column benches of tac8t_64

The read, wake, walking-address and setup benches of tac8t_64 hold two of the sixteen 64-row
columns as transistors (design review R34): column 0, which holds a 0 against sixty-three leaking
cells, and column 15, which reads the 1. The other fourteen are cells/tac8t_column64_load.spice,
which puts on every shared line the gates that a column hangs on it and its extracted wire inside
the column, and holds one real cell on the critical row 63. cells/gen_levels.py writes both the
whole core and this one. The read bench then takes about 1.3 CPU-minutes a run against more than
five minutes for the whole macro. The function, power and leakage rows run the whole macro.

## Setup and hold of tac8t_64

The sixth design review asked for the ADDR setup of tac8t_64 to be swept again, because its
decoder adds a stage and four times the predecode load while RWL_EN keeps its fixed delay. We ran
the fifteen cases of the 16-word sweep on tac8t_64 with `make setup_hold64` (`signoff sim
benches/setup_hold64.toml setup_hold --corner ss,ff -j 1 --out build/setup_hold64`, which runs
`python3 -m tac8t.setup_hold --words 64`) on 2026-12-26, at ss 1.0 V -40 C and ff 1.32 V 125 C.
The run is on the critical-column level, extracted 64-row columns, schematic periphery. Columns 0
and 15 are extracted 64-row columns and the other fourteen are loads, so only DOUT bits 0 and 15
and the cells of those two columns are judged.

Word 63, the far row of the block farthest from the global sense, takes the place of word 15.
The address hold write stores 0x00FF instead of 0x5A5A, because bits 0 and 15 of 0x5A5A equal
those of word 0 and a lost write would not show. The ranges and final steps are those of the
16-word sweep (0.16 ns for setup, 0.03 ns for hold). Every setup case runs on bridge set 1 of the
six-bit control (each pin's longest routed path, the earliest branch of OPEN's tree) and every
hold case on set 2 (shortest paths, the latest branch):

| Bridge set | MEN, RST_N ss / ff | ADDR, DIN, WEN ss / ff | OPEN ss / ff |
|---|---|---|---|
| 1, setup | 1.255 / 0.425 ns | 0.814 / 0.282 ns | 0.397 / 0.153 ns |
| 2, hold | 0.726 / 0.302 ns | 0.567 / 0.240 ns | 0.404 / 0.155 ns |

A figure below is the smallest offset at which the access was right, in ns before the rising
edge for setup and after it for hold. -0.50 means that the case passed at the end of the range.
The 16-word figures are those of the tac8t datasheet, section Setup and hold, the worst case of
each pin on the drawn core's extraction.

| Case | Pin moved | Bridge set | tac8t_64 ss | tac8t_64 ff | 16-word ss | 16-word ff |
|---|---|---|---|---|---|---|
| addr_setup_word0 | ADDR | 1, setup | 0.09 | 0.09 | -0.06 | 0.25 |
| addr_setup_word63 | ADDR | 1, setup | 0.09 | 0.09 | -0.06 | 0.25 |
| addr_hold_word0 | ADDR | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| addr_hold_word63 | ADDR | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| addr_hold_write | ADDR | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| din_setup_ones | DIN | 1, setup | 0.09 | 0.09 | -0.06 | 0.09 |
| din_setup_zeros | DIN | 1, setup | 0.09 | 0.09 | -0.06 | 0.09 |
| din_hold_ones | DIN | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| din_hold_zeros | DIN | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| wen_setup_write | WEN | 1, setup | 0.09 | 0.09 | 0.41 | 0.25 |
| wen_setup_read | WEN | 1, setup | 0.41 | 0.25 | 0.41 | 0.25 |
| wen_hold_write | WEN | 2, hold | -0.28 | -0.19 | 0.09 | 0.00 |
| wen_hold_read | WEN | 2, hold | -0.03 | -0.03 | 0.09 | 0.00 |
| men_setup_wake | MEN | 1, setup | 2.59 | 1.03 | 2.13 | 0.72 |
| men_hold_read | MEN | 2, hold | -0.50 | -0.50 | -0.50 | -0.44 |

Every time stated for the 16-word macro also holds for tac8t_64 at ss and ff, and no case failed
over its whole range. The worst setups are 0.41 ns for WEN (a write turned into a read) and
2.59 ns for MEN (the wake read), both at ss, against the stated 1.0 and 3.0 ns. The hold of
ADDR, DIN and WEN is -0.03 ns at both corners against the stated 0.1 ns.

- MEN's wake read moved most, from 2.13 to 2.59 ns at ss and from 0.72 to 1.03 ns at ff. After
  idle the global bitline must also be restored from VSS (design review R33), and MEN's setup
  path is 58 ps longer at ss in the six-bit flow. The sweep does not separate the two. The margin
  to the stated 3.0 ns falls from 0.88 to 0.41 ns at ss, less than three setup steps.
- ADDR's setup is 0.09 ns at both corners, one step above the 16-word figure at ss and one below
  it at ff. The extra decoder stage leaves ADDR far inside its stated 1.0 ns.
- The hold figures are lower than the 16-word ones, which we put down to the level rather than
  the variant. The 16-word figures were taken on the drawn timing chain, which brings OPEN later
  (see "OPEN latency of the flow's constraints predates the drawn timing chain"), and the 16-word
  hold was 0 ns on its schematic periphery. tac8t_64's hold should be swept again once its
  periphery is drawn.
- The failing address hold writes stored 0x00FF into word 0 and also cleared bit 15 of word 63,
  so a late address change writes both words.

sf and fs were not swept. The 16-word sweep found MEN's setup there equal to ss, and there the
stated times of tac8t_64 rest on the own row setup_read_write, which runs at every corner. The sweep ran 100
simulations at each corner and took 164 CPU-minutes (89 minutes of wall time on two cores).
