# tac8t datasheet

tac8t is a 16-word by 16-bit SRAM hard macro of decoupled-read 8T cells on IHP SG13G2 sg13_lv
devices, for 1.0 to 1.32 V and -40 to 125 C. It holds the sequencer and fault-log registers of a
power-management chip's always-on domain. Each cell keeps a 6T write core and adds a read stack
on its own read wordline and read bitline, so a read never disturbs the stored bit. In idle
cycles and in standby every read bitline is clamped to VSS, which takes the read stacks out of
the leakage.

The column (sixteen cells, precharge and idle clamp, write driver, keeper and skewed sense
inverter) is drawn, and every macro-level figure below is simulated with the column's extraction
in the macro. The periphery (control interface, timing, decoder, output registers) is schematic
with estimated wire loads between the blocks, and the cell benches (SNM, write margin) use the
schematic cell. The control latches are SystemVerilog, co-simulated through d_cosim in the
transistor benches, and routed with the kit's stock OpenROAD flow.

Each figure names the run that made it and says whether it comes from the model, the schematic
or the extracted column. "The sign-off run" is the whole run that `make test` ends with
(`signoff run signoff/tac8t_column.toml`, then `signoff run signoff/tac8t.toml`), on a clean
clone on 2026-12-25.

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

Extracted column in the macro, from the read and write_timing benches of the sign-off run.
Access runs from the CLK pin at mid-swing to the skewed sense inverter at mid-swing while reading
a 1 from word 15, the cell farthest from the sense in the drawing, with every other cell of the
column holding 0. DOUT delay runs from the falling CLK edge to DOUT at mid-swing into 10 fF. The
RBL restore runs from PRE_R_N at mid-swing to RBL at 0.9 VDD, starting from VSS. The write time
runs from the rising CLK edge to the written cell's node crossing VDD/2.

| Corner | Access (ns), -40 / 125 C | CLK to RWL (ns) | DOUT delay (ns) | RBL restore (ns) | Write time (ns) |
|---|---|---|---|---|---|
| tt 1.2 V | 0.91 / 0.94 | 0.53 / 0.56 | 0.39 / 0.41 | 0.18 / 0.21 | 0.76 (27 C) |
| ss 1.0 V | 2.03 / 1.84 | 1.10 / 1.03 | 0.80 / 0.74 | 0.38 / 0.37 | 1.55 (-40 C) |
| ff 1.32 V | 0.60 / 0.66 | 0.36 / 0.40 | 0.27 / 0.29 | 0.13 / 0.14 | 0.55 (125 C) |
| sf 1.0 V | 1.57 / 1.40 | 0.84 / 0.79 | 0.61 / 0.57 | 0.27 / 0.26 | 1.12 (125 C) |
| fs 1.0 V | 1.49 / 1.40 | 0.86 / 0.81 | 0.63 / 0.60 | 0.31 / 0.31 | 1.21 (-40 C) |

The worst access, 2.03 ns at ss -40 C, leaves about 4 ns to the 6 ns limit and meets the 4 ns
stretch goal. The DOUT dip between two reads of the same 1 stays under 2 mV at every corner.

CLK may stay high for any time. The keeper holds the RBL of a stored 0 at VDD against fifteen
leaking cells, so a read held open for 2.5 us at ff 1.32 V 125 C still leaves 569 mV above the
sense trip (extracted column, `signoff run signoff/tac8t_column.toml`, row
column_rbl_static_margin). The low phase must be long enough for the precharge and the latch
opening, which the macro bench shows at 40 MHz.

### Setup and hold

Inputs must be stable from the setup time before the rising CLK edge to the hold time after it.
The figures come from `make setup_hold` (tac8t/setup_hold.py through `signoff sim
benches/setup_hold.toml setup_hold --corner ss,ff`, 2026-12-25, extracted column in the macro
with the flow's paths in the bridges). Each case is one access at the first edge from set cell
and register states, with one pin moving at the offset and all other pins steady, and passes
when DOUT and the written words are right just before the next edge. The offset was bisected
from -1 to 3 ns for setup (0.25 ns resolution) and from -0.5 to 0.5 ns for hold (62 ps), and the
smallest passing offset is given beside the largest failing one.

| Case | ss 1.0 V -40 C, pass / fail | ff 1.32 V 125 C, pass / fail |
|---|---|---|
| ADDR setup, read word 0 after word 15 | 0.25 / 0 ns | 0.25 / 0 ns |
| ADDR setup, read word 15 after word 0 | 0.25 / 0 ns | 0.25 / 0 ns |
| ADDR hold, read of word 0 | 0 / -0.06 ns | 0 / -0.06 ns |
| ADDR hold, read of word 15 | 0 / -0.06 ns | -0.06 / -0.13 ns |
| ADDR hold, write of word 0 (word 15 must keep its data) | 0 / -0.06 ns | 0 / -0.06 ns |
| DIN setup, ones into word 0 | 0.25 / 0 ns | 0.25 / 0 ns |
| DIN setup, zeros into word 15 | 0.25 / 0 ns | 0.25 / 0 ns |
| DIN hold, ones | 0 / -0.06 ns | 0 / -0.06 ns |
| DIN hold, zeros | 0 / -0.06 ns | 0 / -0.06 ns |
| WEN setup, read to write | 0.25 / 0 ns | 0.25 / 0 ns |
| WEN setup, write to read (nothing written, DOUT right) | 0.5 / 0.25 ns | 0.25 / 0 ns |
| WEN hold, write | -0.25 / -0.31 ns | -0.13 / -0.19 ns |
| WEN hold, read | 0 / -0.06 ns | 0 / -0.06 ns |
| MEN setup, read of 0x0000 from idle (RBL restore) | 2.0 / 1.75 ns | 0.75 / 0.5 ns |
| MEN hold, read of 0x0000 | -0.5 ns, no failure in the range | -0.44 / -0.5 ns |

No case failed at the easy end of its range. The stated times follow, each the worst case
rounded up:

| Pin | Setup | Hold |
|---|---|---|
| ADDR, DIN | 0.25 ns | 0 ns |
| WEN | 0.5 ns | 0 ns |
| MEN, RST_N | 2 ns | 0 ns |

A hold failure at a negative offset is the new value arriving before the latch closes, so the
hold time of 0 ns leaves the 0.3 ns at which the macro bench changes its inputs with 0.3 ns to
spare. MEN's setup at ss, between 1.75 and 2.0 ns, takes the whole of the 2 ns that the
interface allows, because the flow's hold padding made MEN's path 1.2 ns at 1.0 V (see the
input paths below). RST_N was not swept; its longest path (0.92 ns at the slow corner) is shorter
than MEN's, and the wake reads after reset in the macro bench hold at 2 ns at every corner.

### Input paths of the control

The control latches close when OPEN falls, which reaches them through the routed clock tree.
Every input pin must therefore reach its latch no sooner than the tree delay plus 50 ps, and the
flow's hold repair pads the pin paths to that. The co-simulation's bridges carry the flow's
figures: OPEN the latest tree delay, ADDR, DIN and WEN the shortest pin path (the hold race), and
MEN and RST_N the longest (the restore after idle). Figures from the flow bench of the sign-off
run, routed netlist with the flow's parasitics; the slow corner is the 1.08 V Liberty with the
1.0 V derate below.

| Liberty corner, used for | OPEN latency L | Tree delay | ADDR, DIN, WEN shortest / longest | MEN, RST_N shortest / longest | Hold slack |
|---|---|---|---|---|---|
| slow, ss sf fs at 1.0 V | 0.104 ns | 0.403 ns | 0.569 / 0.840 ns | 0.681 / 1.197 ns | 0.423 ns |
| typical, tt | 0.064 ns | 0.219 ns | 0.354 / 0.427 ns | 0.421 / 0.604 ns | 0.408 ns |
| fast, ff | 0.052 ns | 0.155 ns | 0.241 / 0.289 ns | 0.286 / 0.408 ns | 0.362 ns |

With these paths the macro bench writes and reads 512 of 512 bits and reads no wrong bit after
reset, after idle or in the walking-address pass, at all five corners (rows function, wake_read
and address_read, extracted column, sign-off run).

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
column, all from the sign-off run unless the text says otherwise.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| Hold SNM, noise-source insertion in 10 mV steps, 20 mismatch samples | 320 mV | ff 1.0 V 125 C, sample 6 | at least 150 mV |
| SNM with RWL high, 20 mismatch samples | 320 mV | ff 1.0 V 125 C, sample 6 | at least 150 mV |
| Write margin | 300 mV | sf 1.0 V -40 C | at least 200 mV |
| RBL margin above the sense trip, fifteen leaking cells, in the macro | 568 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone at the end of the sense window | 569 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone after a read held open for 2.5 us | 569 mV | ff 1.32 V 125 C | at least 100 mV (own row) |
| Keeper current against stack current at the sense trip | 21.9 % | sf 1.0 V -40 C | at most 25 % (own row) |
| Keeper current at the trip against fifteen cells' leakage | 125 times | ff 1.32 V 125 C | at least 10 times (own row) |

The SNM with RWL high equals the hold SNM at every point, because the read stack only loads Q
with a gate. The largest square in the butterfly agrees with the noise-source figure within one
10 mV step. With WWL high and both WBLs at VDD the SNM falls to 90 mV at ff 1.0 V 125 C (schematic,
worst of a three-sample run of the snm bench, `signoff sim signoff/tac8t.toml snm --samples 3`),
which is why the write bitline precharge must wait for the far-end wordline replica. The far end
of the written wordline is at most 5.4 mV when the restored WBL starts to rise (ff, row
wwl_off_at_precharge).

Keeper and stack currents are swept with the sense trip and taken where it crosses the measured
trip point (0.50 to 0.60 VDD), with the keeper fully on, from separate schematic cells and a
keeper in the read bench.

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

Extracted column in the macro and the routed control on the kit's standard-cell SPICE in the
leakage bench. The leakage is the worse of all ones and all zeros, with MEN low and CLK held low,
averaged over the last 2 us of a 6 us hold. The power is the supply power with reads and writes
alternating at 40 MHz. The rows' figures come from the sign-off run; the others from `signoff sim
signoff/tac8t.toml leakage --corner C --at vdd=V --at temp=T` at each corner's own supply and
temperature, and `signoff sim signoff/tac8t.toml power --corner ss,sf,fs --at vdd=1.0` and
`--corner ff --at vdd=1.32`, run on 2026-12-25.

| Corner | Supply | Temperature | Standby leakage a bit | Power at 40 MHz |
|---|---|---|---|---|
| tt | 1.2 V | 27 C | 0.17 nA | 54.3 uW, 1.36 pJ a cycle (row power, at most 250 uW) |
| ss | 1.0 V | -40 C | 0.005 nA | 37.1 uW, 0.93 pJ |
| ff | 1.32 V | 27 C | 1.49 nA (row leakage, at most 2 nA) | |
| ff | 1.32 V | 125 C | 36.9 nA (row leakage_hot, stretch 20 nA, missed) | 77.1 uW, 1.93 pJ |
| sf | 1.0 V | 125 C | 9.94 nA | 39.1 uW, 0.98 pJ |
| fs | 1.0 V | -40 C | 0.023 nA | 37.2 uW, 0.93 pJ |

The leakage bench holds the routed control (cells/tac8t_ctrl_gates.spice, generated from the
flow's netlist by flow/gates_to_spice.py) in place of the co-simulated one. It draws 181 nA at
ff 1.32 V 27 C, 0.71 nA a bit, against 0.1 nA a bit in the plan: the 46 hold pads, the 46 port
buffers and the 22 latches. That is why the stretch row at 125 C is missed. The power bench still
co-simulates the control, which draws nothing there; the logic power is the flow's figure in the
control section.

## Read-path model

The model (model/read_path.py) reads

t_access = t_timing + t_row + C_RBL (VDD - V_trip) / (I_stack - I_keeper) + t_sense

Every parameter comes from a block deck under benches/model/ at the same corner, never from the
read run that it is compared with: the timing chain from CLK to RWL_EN into its row-driver load,
one row driver into sixteen RA gates and the drawn wordline to the RWL level at which the stack
carries half its current, the stack and keeper currents at the trip point, the RBL capacitance
of the extracted column from the charge of a ramp, and the skewed inverter from the trip to its
output mid-swing. Model bench of the sign-off run (`model`, rows model_agreement), at each
corner's own supply and temperature.

| Corner | t_timing | t_row | C_RBL | V_trip | I_stack | I_keeper | t_sense | Model | Transistors | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.356 ns | 0.197 ns | 21.2 fF | 647 mV | 58.4 uA | 7.13 uA | 0.097 ns | 0.879 ns | 0.913 ns | 3.7 % |
| ss 1.0 V -40 C | 0.706 ns | 0.419 ns | 20.0 fF | 528 mV | 22.3 uA | 4.40 uA | 0.307 ns | 1.959 ns | 2.028 ns | 3.4 % |
| ff 1.32 V 125 C | 0.265 ns | 0.136 ns | 21.2 fF | 745 mV | 79.4 uA | 7.53 uA | 0.061 ns | 0.631 ns | 0.657 ns | 3.9 % |
| sf 1.0 V 125 C | 0.518 ns | 0.277 ns | 21.1 fF | 593 mV | 27.0 uA | 3.65 uA | 0.163 ns | 1.327 ns | 1.405 ns | 5.6 % |
| fs 1.0 V -40 C | 0.550 ns | 0.335 ns | 20.4 fF | 489 mV | 35.0 uA | 4.96 uA | 0.172 ns | 1.405 ns | 1.490 ns | 5.7 % |

The model is 3 to 6 % fast at every corner (limit 15 %). `make model` also fits access and RBL
margin over supply and temperature at tt from seven model runs, with the model within 2.5 to
6.5 % of the transistor read at each point:

![Read access at tt against supply, model fit and transistor read](model_access.png)

The planted keeper fault (four times too wide) moves the model's keeper current at sf 1.0 V
-40 C from 5.83 to 18.24 uA and its access from 1.517 to 2.461 ns (model bench on a patched copy).
The transistor read does not move, because the macro simulates the drawn column, whose keeper the
patch does not touch. The keeper window row catches it at 67.8 % (sign-off run, fault
keeper_wide).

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

## Plots

![Read of a 1 at ss 1.0 V -40 C, extracted column](read.png)

![Hold butterfly at tt 1.0 V 27 C, schematic](butterfly_tt.png)

doc/plots.py draws both from the run folders of `signoff sim signoff/tac8t.toml read --corner ss
--at temp=-40` (extracted column in the macro) and `signoff sim signoff/tac8t.toml snm --corner tt
--samples 0 --at vdd=1.0 --at temp=27` (schematic cell).

## Crossings

Each block's shortest bench also ran where the ranges cross (slow and cold at both supplies,
fast and hot at 1.0 V, the skewed corners at their other temperature, and the extracted column
with the wiring corner set against the devices). No block stopped working or missed a row.
doc/crossings.md holds every figure with its command. Those runs predate the routed control's
paths in the bridges.

## Open items

Everything that is not met stands in signoff/pending, which CI prints.

- signoff's own table labels every macro row "schematic", because the periphery has no layout.
  The column in those runs is its extraction, which the layout fault rbl_via shows by failing
  read_access. This stands as a tool item.
- The stretch row leakage_hot is missed (36.9 nA a bit against 20 nA) since the routed control
  leaks in the bench. It gates nothing.
- The periphery is not drawn, so its wiring stays estimated, and the control's layout is the
  flow's and is not joined to the macro.
