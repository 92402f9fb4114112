# tac8t

tac8t is a 16-word by 16-bit SRAM hard macro built from decoupled-read 8T cells on IHP SG13G2
sg13_lv devices. It serves the always-on domain of a power-management chip (sequencer and
fault-log registers) and reads in 6 ns or less from 1.0 to 1.32 V and -40 to 125 C. Each cell
keeps a 6T write core and adds a two-transistor read stack on its own read wordline (RWL) and
read bitline (RBL), so a read never disturbs the stored data. In idle cycles and in standby the
read bitlines are clamped to VSS, which takes the read stacks out of the leakage.

Every block is a hand-written SPICE subcircuit on the kit's devices. The control latches are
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
   |              |------------>| driver, keeper, skewed inverter, DOUT|
   +--------------+             +-------------------+------------------+
                                                    | DOUT[15:0]
```

## Results

Every figure below is from the schematic with estimated wire loads (cells/tac8t_wires.spice),
taken from the whole sign-off run `signoff run signoff/tac8t.toml` that `make test` ends with
(run here on 2026-12-25 in a clean clone). The column is not drawn yet, so no figure is from an
extracted layout, and read access and RBL margin stay in the pending list until it is.

The function, wake and address rows were rerun on 2026-12-25 with the hold budget on every pin
path (`signoff sim signoff/tac8t.toml macro --corner tt,ss,ff,sf,fs`, schematic), and
`write_timing` likewise at the five corners.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| read_access | at most 6 ns | 1.75 ns | ss 1.0 V -40 C | schematic column |
| read_access_4ns (stretch) | at most 4 ns | 1.75 ns | ss 1.0 V -40 C | schematic |
| rbl_margin | at least 100 mV | 568 mV | ff 1.32 V 125 C | schematic column |
| hold_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| read_snm | at least 150 mV | 320 mV | ff 1.0 V 125 C, worst of 20 samples | schematic |
| write_margin | at least 200 mV | 300 mV | sf 1.0 V -40 C | schematic |
| leakage | at most 2 nA a bit | 0.78 nA | ff 1.32 V 27 C, all ones | schematic |
| leakage_hot (stretch) | at most 20 nA a bit | 19.8 nA | ff 1.32 V 125 C | schematic |
| power | at most 250 uW | 48 uW (1.2 pJ a cycle) | tt 1.2 V | schematic |
| function_typical | 512 bits | 512 | tt 1.2 V 27 C | schematic |
| function | 512 bits at every corner | 512 | every corner | schematic |
| wake_read (own row) | 0 wrong bits | 0 | every corner | schematic |
| address_read (own row) | 0 wrong bits | 0 | every corner | schematic |
| wwl_off_at_precharge (own row) | at most 100 mV | 7.0 mV | ff 1.32 V 125 C | schematic |
| model_agreement | at most 15 % | not built |  |  |
| logic and flow rows |  | not built |  |  |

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
`PDK_ROOT`, Python 3.11 with numpy and pytest, and `signoff`. The main job writes a checkerboard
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
`make read`, `make write`, `make leakage` and `make power` run their benches the same way. An
unknown corner or a missing kit stops with an error.

## Sign-off

The project needs `signoff`, the sign-off tool of this machine, and `make test` ends with
`signoff run signoff/tac8t.toml`. Only a verdict of SIGNOFF PASS is signed off. Today the verdict
is SIGNOFF OPEN, and everything that is not met or not built yet stands in `signoff/pending`,
which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the generated column and macro levels, wire loads |
| rtl/ | control latches and the d_cosim wrapper |
| benches/ | ngspice decks, one a figure group, and their generated includes |
| tac8t/ | margin extractors, bench post scripts, deck runner for make |
| tests/ | pytest, with hand-made inputs in tests/cases |
| doc/ | design review table, design notes, datasheet and plots |
| signoff/ | configuration, locked limits (a copy), pending list |

numpy and pytest are installed from PyPI by `.ci/run`. matplotlib draws the plots in doc/ and is
not needed by the tests.
