# tac8t

tac8t is a 16-word by 16-bit SRAM hard macro built from decoupled-read 8T cells on IHP SG13G2
sg13_lv devices. It serves the always-on domain of a power-management chip (sequencer and
fault-log registers) and reads in 6 ns or less from 1.0 to 1.32 V and -40 to 125 C. Each cell
keeps a 6T write core and adds a two-transistor read stack on its own read wordline (RWL) and
read bitline (RBL), so a read never disturbs the stored data. In idle cycles and in standby the
read bitlines are clamped to VSS, which takes the read stacks out of the leakage.

Every block is a hand-written SPICE subcircuit on the kit's devices. The whole core is drawn by
klayout.db scripts: the column (sixteen cells, precharge and idle clamp, write driver, keeper and
skewed sense inverter), and the periphery (row drivers, predecoders, timing chain with its
wordline replica, output registers and the buffers that take the control's outputs), which sits
on rows of static gates. One assembly script places them into tac8t_core and joins them with
straight straps, and every macro bench simulates the core's extraction. The control latches are
SystemVerilog, co-simulated in ngspice through d_cosim and Icarus, checked by a self-checking
Icarus testbench and routed with the kit's stock OpenROAD flow. A Python read-path model
predicts the access from block simulations and is held within 15 % of the transistors.

## Block diagram

```
   ADDR[3:0] DIN[15:0] MEN WEN RST_N                        CLK
              |                                              |
   +----------v-----------------+               +------------|--------------------------+
   | tac8t_ctrl (SV, d_cosim)   |     OPEN      | tac8t_core |  (drawn, extracted)      |
   | latches open while OPEN=1  |<--------------|  +---------v--------+                 |
   +---+------------------------+               |  | tac8t_timing     |  far-end        |
       | men_q read_q write_q                   |  | enables, SEN,    |  wordline       |
       | addr_q din_q                           |  | OPEN, replica    |  replica wire   |
       +----------------------------------------|->+--+-----+------+-+                 |
                                                |  23 x ctrl_buffer  |                 |
                                                |  2 x predecoder    |                 |
                                                |  16 x row_driver --|--> RWL/WWL[15:0]|
                                                |  16 x tac8t_column (cells, precharge,|
                                                |       clamp, write driver, sense)    |
                                                |  16 x tac8t_out_reg --> DOUT[15:0]   |
                                                +--------------------------------------+
```

## Results

The macro-level figures below are simulated with the drawn core's extraction in the macro, the
cell figures (SNM, write margin) with the schematic cell. They come from the whole sign-off run
that `make test` ends with (`signoff run` on signoff/tac8t_column.toml, signoff/tac8t_core.toml
and signoff/tac8t.toml), run in a clean clone on 2026-12-25; the 64-row column's from `signoff run
signoff/tac8t_column64.toml` in the working tree on 2026-12-26.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| read_access | at most 6 ns | 2.63 ns | ss 1.0 V -40 C | extracted core |
| read_access_4ns (stretch) | at most 4 ns | 2.63 ns | ss 1.0 V -40 C | extracted core |
| core_read_access (core alone) | at most 6 ns | 2.63 ns | ss 1.0 V -40 C | extracted core |
| rbl_margin | at least 100 mV | 570 mV | ff 1.32 V 125 C | extracted core |
| column_rbl_margin (column alone) | at least 100 mV | 569 mV | ff 1.32 V 125 C | extracted column |
| column_rbl_static_margin (own row) | at least 100 mV | 569 mV | ff 1.32 V 125 C, read held 2.5 us | extracted column |
| column and core DRC and LVS | no error, match | no error, match | | layout |
| hold_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| read_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| write_margin | at least 200 mV | 300 mV | sf 1.0 V -40 C | schematic |
| leakage | at most 2 nA a bit | 1.53 nA | ff 1.32 V 27 C, all ones | extracted core, routed control |
| leakage_hot (stretch) | at most 20 nA a bit | 38.2 nA, missed | ff 1.32 V 125 C | extracted core, routed control |
| power | at most 250 uW | 75.6 uW (1.89 pJ a cycle) | tt 1.2 V | extracted core |
| function_typical | 512 bits | 512 | tt 1.2 V 27 C | extracted core |
| function | 512 bits at every corner | 512 | every corner | extracted core |
| wake_read (own row) | 0 wrong bits | 0 | every corner | extracted core |
| address_read (own row) | 0 wrong bits | 0 | every corner | extracted core |
| setup_read_write (own row) | 0 wrong bits | 0 | every corner, pins at their setup time | extracted core |
| wwl_off_at_precharge (own row) | at most 100 mV | 6.3 mV | ff 1.32 V 125 C | extracted core |
| keeper_stack (own row) | at most 25 % | 22.2 % | sf 1.0 V -40 C, at the DC sense trip | schematic devices |
| keeper_leak (own row) | at least 10 times | 125 times | ff 1.32 V 125 C | schematic devices |
| model_agreement | at most 15 % | 4.7 % | ss 1.0 V -40 C | model against extracted core |
| model_keeper_stack (own row) | at most 25 % | 19.7 % | ss 1.0 V -40 C | model |
| unresolved cells (own rows, every bench) | 0 | 0 | every corner and sample | |
| logic_bench | 0 failures | 0 of 500,059 checks | Icarus | RTL |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL |
| flow_setup_slack | at least 0 | 1.128 ns | slow Liberty, 1.0 V derate | routed |
| flow_hold_slack | at least 0 | 0.362 ns | fast Liberty | routed |
| flow_violations | 0 | 0 | | routed |
| logic_power (reported) | | 75.1 uW | typical Liberty, 40 MHz | routed |

### tac8t_64, the 64-word variant

tac8t_64 holds 64 words of 16 bits on a hierarchical read bitline: each column is four drawn
16-cell columns, each with a footed local pull-down onto a global read bitline (GRBL), and the
global sense, which has its own precharge, clamp, keeper and skewed inverter. ADDR has six bits,
and ADDR[5:4] pick the local block. signoff/tac8t_64.toml judges the variant with its sixteen
64-row columns extracted and its periphery from the schematic with estimated wires, since its
core is not drawn yet (the read, wake, setup and write timing benches on the two critical
columns, the function, leakage and power benches on the whole macro). Figures from `signoff run
signoff/tac8t_64.toml` and its benches, 2026-12-26:

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| read_access | at most 6 ns | 3.24 ns | ss 1.0 V -40 C | extracted columns, schematic periphery |
| read_access_4ns (stretch) | at most 4 ns | 3.24 ns | ss 1.0 V -40 C | extracted columns, schematic periphery |
| rbl_margin | at least 100 mV | 571 mV | ff 1.32 V 125 C, worse of local and global | extracted columns, schematic periphery |
| leakage | at most 2 nA a bit | 0.76 nA | ff 1.32 V 27 C | whole macro, routed control |
| leakage_hot (stretch) | at most 20 nA a bit | 18.8 nA | ff 1.32 V 125 C | whole macro, routed control |
| power | at most 250 uW | 181.5 uW | tt 1.2 V | whole macro |
| function_typical | 256 bits | 256 | tt 1.2 V 27 C | whole macro |
| wake_read, setup_read_write (own rows) | 0 wrong bits | 0 | every corner | critical columns |
| address_read, decoder rows (own rows) | 0 | 0 | tt, every corner | critical columns, schematic decoder |
| keeper windows, local and global (own rows) | at most 25 %, at least 10 times | 22.2 %, 125 times; 7.2 %, 717 times | sf -40 C, ff and fs 125 C | schematic devices |
| six-bit control: logic, reset, flow | 0, 0, no negative slack | 0, 0, 1.063 and 0.360 ns | Icarus, routed | RTL, routed |

Outside CI, `make function64` gave 256 of 256 bits at every corner and `make checkerboard64`
2048 of 2048 bits over the whole array at tt, both on the whole macro.

Its drawn 64-row column has its own configuration, signoff/tac8t_column64.toml:

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| column64_rbl_margin | at least 100 mV | 571 mV | ff 1.32 V 125 C, worse of local and global | extracted 64-row column |
| column64_local_hold_margin (own row) | at least 100 mV | 572 mV | ff 1.32 V 125 C, read held 50 us | extracted 64-row column |
| column64_local_hold_margin (own row) | at least 100 mV | 625 mV | fs 1.32 V 125 C, read held 50 us | extracted 64-row column |
| column64_global_hold_margin (own row) | at least 100 mV | 573 mV | ff 1.32 V 125 C, read held 50 us | extracted 64-row column |
| column64_global_hold_margin (own row) | at least 100 mV | 626 mV | fs 1.32 V 125 C, read held 50 us | extracted 64-row column |
| column64 DRC and LVS | no error, match | no error, match | | layout |

The hold rows run at ff and at fs, fast NMOS against slow PMOS, where the footed pull-down and
the idle clamp outleak the off global precharge and the global keeper alone holds a stored 0.
Both planted cases of the column are caught: a local pull-down gated from its local bitline
(column64_rbl_margin, -745 mV at ff) and the global keeper left out (column64_global_hold_margin,
-611 mV at fs 1.32 V 125 C; at ff the copy still holds 455 mV, so the keeper is needed at fs).

The planted pull-down fault also fails rbl_margin of tac8t_64. One column of tac8t_64, as drawn,
and the periphery around the sixteen of them:

```
   GRBL (Metal4) <----------------------------------------------+
      |                                                         |
   block 3: 16 cells, precharge, clamp, keeper, sense --> pull-down + footer (REN3)
   block 2: 16 cells, precharge, clamp, keeper, sense --> pull-down + footer (REN2)
   block 1: 16 cells, precharge, clamp, keeper, sense --> pull-down + footer (REN1)
   block 0: 16 cells, precharge, clamp, keeper, sense --> pull-down + footer (REN0)
      |                                                         |
   global sense: precharge, clamp, keeper, skewed inverter --> GSOUT --> output register
   WBL/WBLB: one pair through all four blocks, their four write drivers enabled together

   ADDR[5:0] -> tac8t_ctrl (ADDR_BITS = 6) -> 3 x predecoder -> 4 x block enable (REN0..3,
   WWL enables) -> 64 x row driver -> RWL/WWL[63:0]
   CLK -> tac8t_timing64 (tac8t_timing and drivers for PRE_R_N, RBL_CLAMP, PRE_W_N, WD_EN)
   16 x 64-row column -> 16 x output register -> DOUT[15:0]
```

The planted faults are caught in the same run: PU and PG exchanged (write_margin), the RBL via
left out at the far pair (read_access through the core, and LVS of the column), the strap from
row driver 15 to RWL15 left out (read_access, and LVS of the core), the keeper four times too
wide in the drawing and the schematic (keeper_stack, and the model's model_keeper_stack), the
keeper widened in the schematic alone (LVS of the column), and the control latches transparent
while OPEN is low (logic_bench). doc/datasheet.md holds every figure with its corner and run.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | Rising edge starts an access, low phase restores the bitlines |
| MEN | in | 1 | Memory enable, high active. Low is idle, with every RBL held at VSS |
| WEN | in | 1 | With MEN high, 1 writes DIN and 0 reads |
| ADDR | in | 4 | Word address |
| DIN | in | 16 | Write data |
| DOUT | out | 16 | Read data, updated at the falling CLK edge of a read and held until the next read |
| RST_N | in | 1 | Reset, low active and synchronous to CLK. Sampled like MEN, it forces idle from the next low phase |
| VDD, VSS | supply | | 1.0 to 1.32 V, nominal 1.2 V |

Inputs are sampled at the rising edge. ADDR, DIN and WEN need 1.0 ns of setup and 0.1 ns of
hold, and MEN and RST_N 3.0 ns of setup, which covers the restore of every RBL from VSS after an
idle or reset cycle, and 0 ns of hold. The setup and hold sweep on the drawn core (`make
setup_hold` at ss, sf, fs and ff) needed at most 0.72 ns of setup for ADDR, DIN and WEN, 2.13 ns
for MEN, and 0.09 ns of hold for ADDR, DIN and WEN at ss; the own row setup_read_write holds the
stated setup times at every corner with the control's longest routed paths. doc/datasheet.md
gives every figure. CLK may stay
high for any time.

## Use

The tools are those of the machine: ngspice 45, Icarus Verilog, Yosys and OpenROAD with the
OpenROAD flow scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with
numpy, pytest and the klayout module, and `signoff`. The main job writes a checkerboard and its
inverse to the whole transistor-level macro at 40 MHz and reads them back:

```
make macro CORNER=mos_tt VDD=1.2 TEMP=27
```

The tests, as CI runs them (pytest on the extractors, the model and the control interface, then
the whole sign-off):

```
make test
```

`make snm`, `read`, `write`, `macro`, `leakage`, `power` and `model` run their bench through
`signoff sim` at one corner, so that make and CI build each deck alike: `make snm VDD=1.0
CORNER=mos_ss TEMP=-40` becomes `signoff sim signoff/tac8t.toml snm --corner ss --at vdd=1.0 --at
temp=-40`. Without VDD or TEMP the corner's own supply and temperature stand. `make model` then
fits access, RBL margin and the bit-fail estimate over supply and temperature (about 20 minutes).
`make logic` runs the control testbench and reset test.

`make layout` draws the column, the periphery leaves and the core into build/gds, runs `signoff
run` on the column and on the core (DRC, LVS, extraction and their benches), measures LU.b and
the wide-metal spacing with tac8t/layout_rules.py, draws doc/core_layout.png, and reads word 15
in the macro from the core's extraction. Outside CI, `make crossings` runs each block's shortest
bench where the ranges cross (doc/crossings.md), `make write_samples` the write margin with
mismatch, `make stack_match` the read stack against the 6T read path, `make setup_hold` the setup
and hold sweep at ss, sf, fs and ff, and `make clock` the shortest CLK high and low times at ss
1.0 V -40 C, tt and ff.

For tac8t_64, `make function64` runs its function pattern and its walking address at every
corner, `make checkerboard64` the checkerboard and its inverse over all sixty-four words at tt (one
local block a run, four runs side by side of about an hour each), `make decoder64` the decoder walk, `make logic64` and `make flow64`
the six-bit control's testbench and flow, and `make column64` the 64-row column's bench. The
results, failures too, are in doc/datasheet.md.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and `make test` ends with
`signoff run signoff/tac8t_column.toml` (the drawn column, kind analog), `signoff run
signoff/tac8t_core.toml` (the drawn core, kind analog), `signoff run
signoff/tac8t_column64.toml` (the drawn 64-row column of tac8t_64, kind analog) and `signoff run
signoff/tac8t.toml` (the macro, kind models), with `signoff run signoff/tac8t_64.toml` (the
64-word variant, kind models) running beside them on three cores. Only a verdict of SIGNOFF PASS
is signed off. What is not met stands in `signoff/pending`, which CI prints: the missed stretch
row leakage_hot, the crossing of passives against transistors that the capacitance-only
extraction cannot show, the undrawn core of tac8t_64, and the 10T variant, which is not built
yet.

## CI

`.ci/run` installs numpy, pytest and klayout from PyPI where missing, checks that the machine's
tools and the kit are there, and runs `make test`. The last run on a clean clone of main
(commit 12d9d9d, beside ../shared so that each lock is compared, empty HOME, CI=true, 8 cores,
2026-12-26) passed in 91.5 minutes of wall time, every configuration with SIGNOFF PASS. Each
signoff run prints its own wall time and the user and system time of its processes (CPU below):

| Configuration | Cores | Wall | CPU |
|---|---|---|---|
| pytest | 1 | 0.8 min | not timed apart |
| tac8t_column | 5 | 1.0 min | 3.7 min |
| tac8t_core | 5 | 3.6 min | 11.1 min |
| tac8t_column64 | 5 | 4.9 min | 12.5 min |
| tac8t | 5 | 81.2 min | 602.9 min |
| tac8t_64, beside the four above | 3 | 79.2 min | 227.6 min |
| Sum | | 91.5 min | about 858 min |

The CPU sum is more than 8 cores can give in 91.5 minutes (about 732 CPU-minutes), so the
printed user time overstates the work; the cause was not looked into. The same commit run on an
earlier clean clone in /tmp took 85.9 minutes, and commit 01cdf5f, with the same benches, 56.5
minutes with about 510 CPU-minutes. Either way this is far above the 30-minute aim and the 240
CPU-minutes that it takes on 8 cores, and on a machine with 2 cores the run would take several
hours, beyond CI's two-hour limit. Most of the time goes into the 16-word macro's benches and
faults (the macro bench alone is five runs of 32 to 37 minutes of wall time each in this run,
and three faults rerun the read bench at ten corners each) and into tac8t_64's whole-macro
function run at tt, the slowest single bench (59 minutes of wall time in this run).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the generated column, core and macro levels, wire loads |
| layout/ | klayout.db scripts: the column, the gate rows of the periphery, one script a periphery leaf, the core assembly, and the pictures |
| rtl/ | control latches and the d_cosim wrapper |
| tb/ | the control's self-checking testbench and reset test |
| flow/ | the control's OpenROAD flow settings, constraints and the gate-level netlist writer |
| model/ | the read-path model, its command bench and its fit |
| benches/ | ngspice decks, one a figure group, and their generated includes |
| tac8t/ | margin extractors, bench post scripts and command benches, layout rule measure |
| tests/ | pytest, with hand-made inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review table, design notes, datasheet and plots |
| signoff/ | configuration, locked limits (a copy), pending list |

numpy and pytest are installed from PyPI by `.ci/run`, and klayout too where python3 lacks it.
matplotlib draws the plots of doc/plots.py and model/fit.py and is not needed by the tests.
