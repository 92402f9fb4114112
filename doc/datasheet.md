# tac8t datasheet

tac8t is a 16 x 16 SRAM macro of decoupled-read 8T cells on IHP SG13G2 sg13_lv devices, for 1.0
to 1.32 V and -40 to 125 C. The column (sixteen cells, precharge and clamp, write driver, keeper
and sense inverter) is drawn, and every macro-level figure below is simulated with the column's
extraction in the macro. The cell benches (SNM, write margin) and the periphery (control
interface, timing, decoder, output registers) are schematic, with estimated wire loads between
the blocks. Each figure names the run that made it.

Most figures come from the whole sign-off run that `make test` ends with, `signoff run
signoff/tac8t.toml`, run in a clean clone on 2026-12-25 and called the sign-off run below.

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
through PG and PD at tt 1.2 V 27 C (+0.5%), and +0.4 to +4.0% at the other corners. Had the stack
been matched to PD alone with lambda-rule sizes, RA at 8/2 would already carry PD's resistance and
RD would have to be a short circuit.

Junction areas are given for a mirrored pair that shares its bitline and supply contacts.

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
stretch goal. It is 0.28 ns longer than on the schematic column with estimated bitline loads
(1.75 ns), mostly from the drawn RBL and wordline capacitance. The DOUT dip between two reads
of the same 1 stays under 2 mV at every corner.

Inputs must be stable from the setup time before the rising edge to 0.3 ns after it. MEN and
RST_N need 2 ns of setup, which covers the RBL restore from VSS (0.38 ns at ss). A read of a
stored 0x0000 right after RST_N release and right after MEN rises from idle, each 2 ns before
the edge, returns no wrong bit at any corner.

CLK may stay high for any time. The keeper holds the RBL of a stored 0 at VDD against fifteen
leaking cells, so a read held open for 2.5 us at ff 1.32 V 125 C still leaves 569 mV above the
sense trip on the extracted column (`signoff run signoff/tac8t_column.toml`, row
column_rbl_static_margin). The low phase must be long enough for the precharge and the latch
opening, which the macro bench shows at 40 MHz.

## Hold budget of the input paths

The control latches close when OPEN falls, which reaches them through the routed clock tree of
the control (estimated 0.3 ns at 1.0 V and 0.15 ns at 1.2 V and above). Every input pin must
therefore reach its latch no sooner than the tree delay plus 50 ps. The co-simulation gives
ADDR, DIN and WEN exactly that shortest path (0.35 ns at ss, sf and fs, 0.2 ns at tt and ff),
and MEN and RST_N a longest path of 0.5 ns at 1.0 V and 0.35 ns at tt and ff. The control's
flow must pad the pin paths to this budget, and it is not built yet. With these paths the macro
bench writes and reads 512 of 512 bits, and reads no wrong bit after reset, after idle or in
the walking-address pass, at all five corners (rows function, wake_read and address_read).

## Margins

SNM and write margin are from the cell on the schematic, the RBL margins from the extracted
column, all from the sign-off run unless the text says otherwise.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| Hold SNM, noise-source insertion in 10 mV steps | 320 mV | ff 1.0 V 125 C, sample 6 of 20 | at least 150 mV |
| SNM with RWL high | 320 mV | ff 1.0 V 125 C, sample 6 of 20 | at least 150 mV |
| Write margin | 300 mV | sf 1.0 V -40 C | at least 200 mV |
| RBL margin above the sense trip, fifteen leaking cells, in the macro | 568 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone at the end of the sense window | 569 mV | ff 1.32 V 125 C | at least 100 mV |
| The same, column alone after a read held open for 2.5 us | 569 mV | ff 1.32 V 125 C | at least 100 mV (own row) |
| Keeper current against stack current | 20.2 % | sf 1.0 V -40 C | at most 25 % (own row) |
| Keeper current against fifteen cells' leakage | 110 times | ff 1.32 V 125 C | at least 10 times (own row) |

The SNM with RWL high equals the hold SNM at every point, because the read stack only loads Q
with a gate. The largest square in the butterfly agrees with the noise-source figure within one
10 mV step. With WWL high and both WBLs at VDD the SNM falls to 90 mV at ff 1.0 V 125 C (schematic,
worst of a three-sample run of the snm bench, `signoff sim signoff/tac8t.toml snm --samples 3`),
which is why the write bitline precharge must wait for the far-end wordline replica. The far end
of the written wordline is at most 5.4 mV when the restored WBL starts to rise (ff, row
wwl_off_at_precharge).

Keeper and stack currents are taken with RBL at 0.65 VDD and the keeper fully on, from separate
schematic cells and a keeper in the read bench. The column figures are from
`signoff run signoff/tac8t_column.toml`.

The write margin was also run with 20 fixed-seed mismatch samples at the skewed corners
(`make write_samples`, schematic). It is not a row of its own.

| Corner | Nominal | 20 samples, lowest to highest | Sigma |
|---|---|---|---|
| sf 1.0 V -40 C | 300 mV | 260 to 310 mV | 15.0 mV |
| sf 1.0 V 125 C | 380 mV | 350 to 390 mV | 14.2 mV |
| fs 1.0 V -40 C | 380 mV | 340 to 390 mV | 14.7 mV |
| fs 1.0 V 125 C | 470 mV | 430 to 480 mV | 15.4 mV |

## Power and leakage

Sign-off run, with the extracted column in the macro.

| Figure | Value | Where | Limit |
|---|---|---|---|
| Supply power, writes and reads alternating at 40 MHz | 54.3 uW (1.36 pJ a cycle) | tt 1.2 V | at most 250 uW |
| Standby leakage per bit, worse of all ones and all zeros | 0.78 nA | ff 1.32 V 27 C | at most 2 nA |
| Standby leakage per bit | 19.9 nA | ff 1.32 V 125 C | at most 20 nA (stretch) |

The control logic is co-simulated and draws nothing, so both figures leave out its standard
cells until the synthesised control replaces it. The power figure holds the transistor buffers
that stand for the control's output drivers. The drawn bitlines add about 6 uW against the
schematic with estimated loads (48 uW).

## Drawn column

![Drawn column, cell 15 at the top, periphery at the bottom](column_layout.png)

The column is drawn by layout/tac8t_column.py with plain klayout.db shapes, and
layout/plot_column.py draws the picture. Cells are mirrored in pairs, so each pair shares its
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

![Read of a 1 at ss 1.0 V -40 C, schematic column](read.png)

![Hold butterfly at tt 1.0 V 27 C, schematic](butterfly_tt.png)

Both plots were drawn by doc/plots.py before the column was drawn, from the run folders of
`signoff sim signoff/tac8t.toml read --corner ss` and `signoff sim signoff/tac8t.toml snm
--corner tt --samples 0 --at vdd=1.0 --at temp=27`. The read plot therefore shows the schematic
column with estimated bitline loads, 0.28 ns faster than the extracted column.

## Crossings

Each block's shortest bench also ran where the ranges cross (slow and cold at both supplies,
fast and hot at 1.0 V, the skewed corners at their other temperature, and the extracted column
with the wiring corner set against the devices). No block stopped working or missed a row.
doc/crossings.md holds every figure with its command.

## Not characterised yet

The read-path model, the control's testbench and flow, the setup and hold sweep around both
edges, the leakage of the synthesised control, and the keeper and logic faults are not built
yet. Each stands in the pending list.
