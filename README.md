# tac8t

tac8t is a 16-word by 16-bit SRAM hard macro built from decoupled-read 8T cells on IHP SG13G2
sg13_lv devices. It serves the always-on domain of a power-management chip (sequencer and
fault-log registers) and reads in 6 ns or less from 1.0 to 1.32 V and -40 to 125 C. Each cell
keeps a 6T write core and adds a two-transistor read stack on its own read wordline (RWL) and
read bitline (RBL), so a read never disturbs the stored data. In idle cycles and in standby the
read bitlines are clamped to VSS, which takes the read stacks out of the leakage.

Every block is a hand-written SPICE subcircuit on the kit's devices. The column (sixteen cells,
precharge and idle clamp, write driver, keeper and skewed sense inverter) is drawn by a
klayout.db script and simulated in the macro from its extraction. The control latches are
SystemVerilog, co-simulated in ngspice through d_cosim and Icarus, checked by a self-checking
Icarus testbench and routed with the kit's stock OpenROAD flow. A Python read-path model
predicts the access from block simulations and is held within 15 % of the transistors.

## Block diagram

```
   ADDR[3:0] DIN[15:0] MEN WEN RST_N                       CLK
              |                                             |
   +----------v-----------------+  OPEN   +-----------------v--------------+
   | tac8t_ctrl (SV, d_cosim)   |<--------| tac8t_timing                   |
   | latches open while OPEN=1  |-------->| enables, far-end WL replica    |
   +---+---------------+--------+ men_q,  +--+-------+--------+------------+
       | addr_q        | din_q    read_q,    | RWL_EN | PRE_*  | WD_EN, SEN
   +---v----------+    |          write_q    | WWL_EN | CLAMP  |
   | predecoders  |    |                     |        |        |
   +---+----------+    +---------------------|--------v--------v----+
   +---v----------+  RWL[15:0]  +------------v-------------------------+
   | 16 x         |------------>| 16 x tac8t_column                    |
   | row_driver   |  WWL[15:0]  | 16 cells, precharge and clamp, write |
   |              |------------>| driver, keeper, skewed inverter      |
   +--------------+             +-------------------+------------------+
                                                    | sout[15:0]
                                +-------------------v------------------+
                  SEN --------->| 16 x tac8t_out_reg                   |
                                +-------------------+------------------+
                                                    | DOUT[15:0]
```

## Results

The macro-level figures below are simulated with the drawn column's extraction in the macro,
and the periphery as schematic with estimated wire loads between the blocks (cells/tac8t_wires.spice).
The cell figures (SNM, write margin) are from the schematic cell. They come from the whole sign-off
run that `make test` ends with (`signoff run signoff/tac8t_column.toml` for the column alone,
then `signoff run signoff/tac8t.toml`), run in a clean clone on 2026-12-25, which took 27 minutes
on 8 cores. signoff's own table labels every macro row "schematic", because the periphery has no
layout; that label stands in the pending list.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| read_access | at most 6 ns | 2.03 ns | ss 1.0 V -40 C | extracted column |
| read_access_4ns (stretch) | at most 4 ns | 2.03 ns | ss 1.0 V -40 C | extracted column |
| rbl_margin | at least 100 mV | 568 mV | ff 1.32 V 125 C | extracted column |
| column_rbl_margin (column alone) | at least 100 mV | 569 mV | ff 1.32 V 125 C | extracted |
| column_rbl_static_margin (own row) | at least 100 mV | 569 mV | ff 1.32 V 125 C, read held 2.5 us | extracted |
| column DRC and LVS | no error, match | no error, match (144 devices) | | layout |
| hold_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| read_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| write_margin | at least 200 mV | 300 mV | sf 1.0 V -40 C | schematic |
| leakage | at most 2 nA a bit | 1.49 nA | ff 1.32 V 27 C, all ones | extracted column, routed control |
| leakage_hot (stretch) | at most 20 nA a bit | 36.9 nA, missed | ff 1.32 V 125 C | extracted column, routed control |
| power | at most 250 uW | 54.3 uW (1.36 pJ a cycle) | tt 1.2 V | extracted column |
| function_typical | 512 bits | 512 | tt 1.2 V 27 C | extracted column |
| function | 512 bits at every corner | 512 | every corner | extracted column |
| wake_read (own row) | 0 wrong bits | 0 | every corner | extracted column |
| address_read (own row) | 0 wrong bits | 0 | every corner | extracted column |
| wwl_off_at_precharge (own row) | at most 100 mV | 5.4 mV | ff 1.32 V 125 C | extracted column |
| keeper_stack (own row) | at most 25 % | 21.9 % | sf 1.0 V -40 C, at the sense trip | schematic devices |
| keeper_leak (own row) | at least 10 times | 125 times | ff 1.32 V 125 C | schematic devices |
| model_agreement | at most 15 % | 5.7 % | fs 1.0 V -40 C | model against extracted column |
| logic_bench | 0 failures | 0 of 500,059 checks | Icarus | RTL |
| logic_reset | 0 unknown outputs | 0 | Icarus | RTL |
| flow_setup_slack | at least 0 | 1.128 ns | slow Liberty, 1.0 V derate | routed |
| flow_hold_slack | at least 0 | 0.362 ns | fast Liberty | routed |
| flow_violations | 0 | 0 | | routed |
| logic_power (reported) | | 75.1 uW | typical Liberty, 40 MHz | routed |

The four planted faults are caught in the same run: PU and PG exchanged (write_margin 140 mV at
sf 125 C), the RBL via left out at the far pair (read_access 12.9 ns, and LVS of the column),
the keeper four times too wide (keeper_stack 67.8 % at sf -40 C) and the control latches
transparent while OPEN is low (logic_bench, 409,051 mismatches). doc/datasheet.md holds every
figure with its corner and run.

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

Inputs are sampled at the rising edge. From the setup and hold sweep at ss and ff, ADDR and DIN
need 0.25 ns of setup, WEN 0.5 ns, and MEN and RST_N 2 ns, which covers the restore of every RBL
from VSS after an idle or reset cycle. Every input needs 0 ns of hold. CLK may stay high for any
time.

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

`make layout` draws the column into build/gds, runs `signoff run signoff/tac8t_column.toml`
(DRC, LVS, extraction and the column bench), measures LU.b and the wide-metal spacing with
tac8t/layout_rules.py, and reads word 15 in the macro from the extraction. Outside CI, `make
crossings` runs each block's shortest bench where the ranges cross (doc/crossings.md), `make
write_samples` the write margin with mismatch, `make stack_match` the read stack against the 6T
read path, and `make setup_hold` the setup and hold sweep at ss and ff (about an hour on four
cores).

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and `make test` ends with
`signoff run signoff/tac8t_column.toml` (the drawn column, kind analog) and `signoff run
signoff/tac8t.toml` (the macro, kind models). Only a verdict of SIGNOFF PASS is signed off. In
the last run on a clean clone both configurations read SIGNOFF PASS. What is not met stands in
`signoff/pending`, which CI prints: signoff's "schematic" label on the macro rows (a tool item)
and the missed stretch row leakage_hot.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the generated column and macro levels, wire loads |
| layout/ | the klayout.db script of the column and its picture |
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
