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
SystemVerilog, co-simulated in ngspice through d_cosim and Icarus.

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
then `signoff run signoff/tac8t.toml`), run in a clean clone on 2026-12-25. It took 25 minutes
on 8 cores. signoff's own table labels every macro row
"schematic", because the periphery has no layout; that label stands in the pending list.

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
| leakage | at most 2 nA a bit | 0.78 nA | ff 1.32 V 27 C, all ones | extracted column |
| leakage_hot (stretch) | at most 20 nA a bit | 19.9 nA | ff 1.32 V 125 C | extracted column |
| power | at most 250 uW | 54.3 uW (1.36 pJ a cycle) | tt 1.2 V | extracted column |
| function_typical | 512 bits | 512 | tt 1.2 V 27 C | extracted column |
| function | 512 bits at every corner | 512 | every corner | extracted column |
| wake_read (own row) | 0 wrong bits | 0 | every corner | extracted column |
| address_read (own row) | 0 wrong bits | 0 | every corner | extracted column |
| wwl_off_at_precharge (own row) | at most 100 mV | 5.4 mV | ff 1.32 V 125 C | extracted column |
| keeper_stack (own row) | at most 25 % | 20.2 % | sf 1.0 V -40 C | schematic devices |
| keeper_leak (own row) | at least 10 times | 110 times | ff 1.32 V 125 C | schematic devices |
| model_agreement | at most 15 % | not built |  |  |
| logic and flow rows |  | not built |  |  |

The planted faults PU and PG exchanged (write_margin 140 mV at sf 125 C) and the RBL via left
out at the far pair (read_access at least 12.7 ns, and LVS of the column) are caught.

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

Inputs are sampled at the rising edge. The hold time is 0.3 ns. MEN and RST_N have a setup time
of 2 ns, which covers the restore of every RBL from VSS after an idle or reset cycle.

## Use

The tools are those of the machine: ngspice 45, Icarus Verilog, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3.11 with numpy, pytest and the klayout module, and `signoff`. The main job writes a checkerboard
and its inverse to the whole transistor-level macro at 40 MHz and reads them back:

```
make macro CORNER=mos_tt VDD=1.2 TEMP=27
```

The tests, as CI runs them (pytest on the extractors and the control interface, then the whole
sign-off):

```
make test
```

`make snm VDD=1.0 CORNER=mos_ss TEMP=-40` prints the hold SNM and the SNM with RWL high, and
`make write` and `make column` run their benches the same way on the schematic. The benches that
hold the whole macro probe the drawn column's cells under their extracted names, so they run
through signoff, which puts the extraction in: for example `signoff sim signoff/tac8t.toml read
--corner ss`. An unknown corner or a missing kit stops with an error.

`make layout` draws the column into build/gds, runs `signoff run signoff/tac8t_column.toml`
(DRC, LVS, extraction and the column bench), measures LU.b and the wide-metal spacing with
tac8t/layout_rules.py, and reads word 15 in the macro from the extraction. `make crossings`
runs each block's shortest bench where the ranges cross (doc/crossings.md), and `make
write_samples` the write margin with mismatch.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and `make test` ends with
`signoff run signoff/tac8t_column.toml` (the drawn column, kind analog) and `signoff run
signoff/tac8t.toml` (the macro, kind models). Only a verdict of SIGNOFF PASS is signed off. Today the column reads SIGNOFF PASS and the macro SIGNOFF OPEN, and everything that is not met or not built yet stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the generated column and macro levels, wire loads |
| layout/ | the klayout.db script of the column and its picture |
| rtl/ | control latches and the d_cosim wrapper |
| benches/ | ngspice decks, one a figure group, and their generated includes |
| tac8t/ | margin extractors, bench post scripts, layout rule measure, deck runner for make |
| tests/ | pytest, with hand-made inputs in tests/cases and the planted faults in tests/faults |
| doc/ | design review table, design notes, datasheet and plots |
| signoff/ | configuration, locked limits (a copy), pending list |

numpy and pytest are installed from PyPI by `.ci/run`, and klayout too where python3 lacks it.
matplotlib draws the plots of doc/plots.py and is not needed by the tests.
