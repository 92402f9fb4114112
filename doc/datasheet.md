# tac8t datasheet

tac8t is a 16 x 16 SRAM macro of decoupled-read 8T cells on IHP SG13G2 sg13_lv devices, for 1.0
to 1.32 V and -40 to 125 C. Every figure here is from the schematic with estimated wire loads,
and names the run that made it. No figure is from an extracted layout yet.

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

Schematic, from the read and write_timing benches of the whole sign-off run. Access runs from
the CLK pin at mid-swing to the skewed sense inverter at mid-swing while reading a 1 from word
15, with every other cell of the column holding 0. DOUT delay runs from the falling CLK edge to
DOUT at mid-swing into 10 fF. The RBL restore runs from PRE_R_N at mid-swing to RBL at 0.9 VDD,
starting from VSS. The write time runs from the rising CLK edge to the written cell's node
crossing VDD/2.

| Corner | Access (ns), -40 / 125 C | CLK to RWL (ns) | DOUT delay (ns) | RBL restore (ns) | Write time (ns) |
|---|---|---|---|---|---|
| tt 1.2 V | 0.77 / 0.79 | 0.49 / 0.51 | 0.39 / 0.41 | 0.15 / 0.16 | 0.65 (27 C) |
| ss 1.0 V | 1.75 / 1.54 | 1.02 / 0.95 | 0.80 / 0.74 | 0.30 / 0.30 | 1.43 (-40 C) |
| ff 1.32 V | 0.51 / 0.56 | 0.33 / 0.36 | 0.27 / 0.29 | 0.10 / 0.12 | 0.48 (125 C) |
| sf 1.0 V | 1.33 / 1.18 | 0.79 / 0.73 | 0.61 / 0.57 | 0.23 / 0.22 | 1.33 (125 C) |
| fs 1.0 V | 1.23 / 1.16 | 0.78 / 0.74 | 0.63 / 0.60 | 0.25 / 0.25 | 1.29 (-40 C) |

The worst access, 1.75 ns at ss -40 C, leaves more than 4 ns to the 6 ns limit and meets the
4 ns stretch goal. The DOUT dip between two reads of the same 1 stays under 2 mV at every
corner.

Inputs must be stable from the setup time before the rising edge to 0.3 ns after it. MEN and
RST_N need 2 ns of setup, which covers the RBL restore from VSS (0.30 ns at ss). A read of a
stored 0x0000 right after RST_N release and right after MEN rises from idle, each 2 ns before
the edge, returns no wrong bit at tt and ff.

## Hold race at 1.0 V

At ss, sf and fs the macro misses its hold time with the present estimates. OPEN reaches the
control latches through an estimated 0.3 ns clock tree on top of the 0.1 ns from the CLK pin,
while ADDR, DIN and WEN, changing 0.3 ns after the edge, reach their latches with no delay. The
latches then take the next cycle's inputs. This gives 264, 240 and 240 of 512 correct bits at
ss, sf and fs, 32 wrong bits in the wake reads, and a far-end WWL still at VDD when the WBL
precharge turns on after the last write before an idle cycle. The fix is in the control's flow,
which pads the pin paths against OPEN's latency and tree (not built yet). 

As a check outside CI, the macro bench was also run at ss, sf and fs with the ADDR, DIN and
WEN paths set to 0.35 ns, as hold padding would make them, through a scratch copy of the
configuration whose tac8t_ctrl_io differs in that one parameter (`signoff sim ... macro
--corner ss,sf,fs`). All three corners then gave 512 correct bits and no wrong bit in the wake
reads, so the race is the only failure found at 1.0 V.

## Margins

Schematic, from the whole sign-off run unless the text says otherwise.

| Figure | Worst | Where | Limit |
|---|---|---|---|
| Hold SNM, noise-source insertion in 10 mV steps | 320 mV | ff 1.0 V 125 C, sample 6 of 20 | at least 150 mV |
| SNM with RWL high | 320 mV | ff 1.0 V 125 C, sample 6 of 20 | at least 150 mV |
| Write margin | 300 mV | sf 1.0 V -40 C | at least 200 mV |
| RBL margin above the sense trip, fifteen leaking cells | 568 mV | ff 1.32 V 125 C | at least 100 mV |
| Keeper current against stack current | 20 % | sf 1.0 V -40 C | at most 25 % (plan) |
| Keeper current against fifteen cells' leakage | 110 times | ff 1.32 V 125 C | at least 10 times (plan) |

The SNM with RWL high equals the hold SNM at every point, because the read stack only loads Q
with a gate. The largest square in the butterfly agrees with the noise-source figure within one
10 mV step. With WWL high and both WBLs at VDD the SNM falls to 90 mV at ff 1.0 V 125 C (schematic,
worst of a three-sample run of the snm bench, `signoff sim signoff/tac8t.toml snm --samples 3`),
which is why the write bitline precharge must wait for the far-end wordline replica.
Keeper and stack currents are taken with RBL at 0.65 VDD and the keeper fully on.

## Power and leakage

Schematic, from the whole sign-off run.

| Figure | Value | Where | Limit |
|---|---|---|---|
| Supply power, writes and reads alternating at 40 MHz | 48 uW (1.2 pJ a cycle) | tt 1.2 V | at most 250 uW |
| Standby leakage per bit, worse of all ones and all zeros | 0.78 nA | ff 1.32 V 27 C | at most 2 nA |
| Standby leakage per bit | 19.8 nA | ff 1.32 V 125 C | at most 20 nA (stretch) |

The control logic is co-simulated and draws nothing, so both figures leave out its standard
cells until the synthesised control replaces it. The power figure holds the transistor buffers
that stand for the control's output drivers.

## Plots

![Read of a 1 at ss 1.0 V -40 C, schematic](read.png)

![Hold butterfly at tt 1.0 V 27 C, schematic](butterfly_tt.png)

Both plots are drawn by doc/plots.py from the run folders of `signoff sim signoff/tac8t.toml
read --corner ss` and `signoff sim signoff/tac8t.toml snm --corner tt --samples 0 --at vdd=1.0
--at temp=27`.

## Not characterised yet

The drawn column and its extraction, the read-path model, the control's testbench and flow, the
setup and hold sweep around both edges, the runs at the crossings of the ranges, and the four
planted faults are not built yet. Each stands in the pending list.
