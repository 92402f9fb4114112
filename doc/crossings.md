# Crossings

The signed-off corners pair slow devices with the low supply and cold, and fast devices with
the high supply and hot. We also ran each block's shortest bench where the ranges cross, so
that a block that only works along the diagonal shows up. These runs are outside CI. The
corners are defined in benches/crossings.toml, and `make crossings` repeats them.

| Crossing | Devices | Supply | Temperature | Wiring |
|---|---|---|---|---|
| ss_cold_low | ss | 1.0 V | -40 C | wcs |
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.0 V | 125 C | bcs |
| sf_cold | sf | 1.0 V | -40 C | typical |
| fs_hot | fs | 1.0 V | 125 C | typical |

Every figure below is from the schematic at the nominal device (no mismatch), unless the table
says otherwise.

## Cell

`signoff sim benches/crossings.toml snm --out build/crossings/snm` and
`signoff sim benches/crossings.toml write --out build/crossings/write`.

| Crossing | Hold SNM (mV) | SNM, RWL high (mV) | Largest square, hold (mV) | SNM, write port open (mV) | Write margin (mV) |
|---|---|---|---|---|---|
| ss_cold_low | 450 | 450 | 459.1 | 220 | 300 |
| ss_cold_high | 560 | 560 | 562.3 | 240 | 510 |
| ff_hot_low | 340 | 340 | 349.8 | 100 | 470 |
| sf_cold | 430 | 430 | 438.8 | 220 | 300 |
| fs_hot | 350 | 350 | 359.2 | 110 | 470 |

The cell holds and writes at every crossing. The lowest figures are the hold SNM at ff 1.0 V
125 C (340 mV, against 150 mV) and the write margin at sf and ss -40 C (300 mV, against 200 mV).

## Column

`signoff sim benches/crossings.toml column --out build/crossings/column`, the column bench on
the extracted column. The window margin is RBL above the trip at the end of a 12.4 ns sense
window, the static margin the same after a released read of 2.5 us. The two last rows set the
wiring corner against the devices (fast devices with worst-case wiring, slow devices with
best-case wiring).

| Crossing | Sense trip (mV) | Window margin (mV) | Static margin (mV) |
|---|---|---|---|
| ss_cold_low | 530.1 | 468.5 | 468.5 |
| ss_cold_high | 704.2 | 614.0 | 614.0 |
| ff_hot_low | 556.4 | 438.3 | 438.4 |
| sf_cold | 565.5 | 433.0 | 433.0 |
| fs_hot | 512.1 | 484.5 | 484.6 |
| ff_wcs, 1.32 V 125 C | 745.2 | 568.9 | 568.9 |
| ss_bcs, 1.0 V -40 C | 530.1 | 468.5 | 468.5 |

The keeper holds the unselected RBL at VDD at every crossing, so both margins are VDD less the
trip point.

The two rows of passives against transistors show nothing about the wiring. The column's
extraction is capacitance at nominal wiring, taken once from the drawing, and the periphery's
wires are fixed capacitors in cells/tac8t_wires.spice, so no wiring corner reaches the circuit:
ff_wcs repeats ff and ss_bcs repeats ss_cold_low to the 0.1 mV. This crossing is therefore not
covered, and it stands in signoff/pending (crossing_passives) until the extraction follows the
wiring corner.

An earlier run of the same bench on the schematic column gave margins within 1 mV of these.


## 64-row column of tac8t_64

`signoff sim benches/crossings.toml column64 --corner ss_cold_low,ss_cold_high,ff_hot_low,sf_cold,fs_hot
--out build/crossings/column64` (in `make crossings`), the 64-row column bench on the extracted
64-row column: a stored 0 in the far row of the far block against sixty-three cells holding 1,
margins above the trip at the end of the 12.4 ns window, after a read held 2.5 us and at the end
of a read held 50 us, then a read of a 1 timed from the wordline to the local and the global
sense output.

| Crossing | Sense trip (mV) | Worse window margin (mV) | Local, global hold margin at 50 us (mV) | Wordline to local, global sense (ns) |
|---|---|---|---|---|
| ss_cold_low | 527.9 | 471.6 | 472.1, 471.6 | 0.863, 1.736 |
| ss_cold_high | 704.1 | 615.1 | 615.9, 615.3 | 0.328, 0.692 |
| ff_hot_low | 556.3 | 438.9 | 439.9, 442.4 | 0.398, 0.807 |
| sf_cold | 565.1 | 434.4 | 434.9, 434.4 | 0.624, 1.305 |
| fs_hot | 512.0 | 484.5 | 485.9, 487.2 | 0.492, 1.049 |

Both keepers hold at every crossing, and the slowest read through the global stage is the
signed-off ss 1.0 V -40 C corner's.

## Read path

`signoff sim benches/crossings.toml read --corner ff_wcs,ss_bcs --out build/crossings/read`,
the read bench with the extracted column in the macro.

| Crossing | Access (ns) | CLK to RWL (ns) | RBL margin (mV) | Keeper against stack | Keeper against leakage |
|---|---|---|---|---|---|
| ff_wcs, 1.32 V 125 C | 0.66 | 0.40 | 568.1 | 8.1 % | 110 times |
| ss_bcs, 1.0 V -40 C | 2.03 | 1.10 | 427.2 | 18.2 % | beyond 10^6 times |

Both stay well inside the read rows and the keeper window.

## Timing block

`signoff sim benches/crossings.toml write_timing --corner
ss_cold_low,ss_cold_high,ff_hot_low,sf_cold,fs_hot --out build/crossings/write_timing`, rerun on
2026-12-25 with the drawn core's extraction in the macro and the control's routed paths, latch
and latch-to-port delays in the bridges. The write time runs from the rising CLK edge to the
written cell's node at VDD/2, and the wordline figure is the far end of the written WWL where the
restored WBL starts to rise.

| Crossing | Write time (ns) | Far-end WWL at the WBL precharge (mV) |
|---|---|---|
| ss_cold_low | 2.09 | 4.6 |
| ss_cold_high | 0.93 | 5.8 |
| ff_hot_low | 1.11 | 3.3 |
| sf_cold | 1.55 | 4.1 |
| fs_hot | 1.49 | 4.0 |

The timing block orders the wordline off before the WBL precharge at every crossing, against
the 100 mV bound of the own row wwl_off_at_precharge. The write times are 0.3 to 0.5 ns longer
than with the schematic periphery, from the drawn wordline enables and wordlines. No block
stopped working or missed a row at any crossing, so no new row was added. The read crossings
above predate the drawn core and were not rerun.


## 64-word decoder and read path

We ran the shortest benches of the new blocks of tac8t_64 at the crossings on 2026-12-26. The
decoder figures are from the decoder's schematic with its estimated wires. The read figures are
from the schematic periphery (timing drivers, decoder, block enables and output registers, with
the wires estimated in cells/tac8t_wires64.spice) with the extracted 64-row columns in the macro.
Both runs are in `make crossings`.

`signoff sim benches/crossings.toml decoder64 --corner ss_cold_low,ss_cold_high,ff_hot_low,sf_cold,fs_hot
--out build/crossings/decoder64 -j 1` walks all sixty-four addresses. A wrong line is an
addressed wordline or block enable that is not driven high, and an extra line is one driven high
without its address.

| Crossing | Wrong lines | Extra lines |
|---|---|---|
| ss_cold_low | 0 | 0 |
| ss_cold_high | 0 | 0 |
| ff_hot_low | 0 | 0 |
| sf_cold | 0 | 0 |
| fs_hot | 0 | 0 |

`signoff sim benches/crossings.toml read64 --corner
ss_cold_low,ss_cold_high,ff_hot_low,sf_cold,fs_hot,ff_wcs,ss_bcs --out build/crossings/read64 -j 1`
reads word 63, the far row of block 3. Column 15 reads a 1, timed from the rising CLK to its
global sense output, and column 0 holds a 0 against sixty-three leaking cells on its local and
global bitlines. The keeper ratios come from the bench's DC decks at the same corner.

| Crossing | Access (ns) | Local margin (mV) | Global margin (mV) | Local keeper against stack | Global keeper against pull-down | Local keeper against leakage | Global keeper against leakage | Unresolved cells |
|---|---|---|---|---|---|---|---|---|
| ss_cold_low | 3.24 | 472.2 | 472.6 | 19.7 % | 6.2 % | 6.8 x 10^6 times | 1.8 x 10^7 times | 0 |
| ss_cold_high | 1.38 | 615.9 | 615.8 | 15.6 % | 5.0 % | 4.7 x 10^6 times | 1.2 x 10^7 times | 0 |
| ff_hot_low | 1.67 | 439.8 | 444.0 | 10.7 % | 3.7 % | 82 times | 448 times | 0 |
| sf_cold | 2.50 | 434.9 | 435.1 | 22.2 % | 7.2 % | 3.7 x 10^6 times | 1.1 x 10^7 times | 0 |
| fs_hot | 2.13 | 485.7 | 489.2 | 9.4 % | 3.2 % | 135 times | 717 times | 0 |
| ff_wcs, 1.32 V 125 C | 1.03 | 571.4 | 574.6 | 9.5 % | 3.2 % | 125 times | 717 times | 0 |
| ss_bcs, 1.0 V -40 C | 3.24 | 472.2 | 472.6 | 19.7 % | 6.2 % | 6.8 x 10^6 times | 1.8 x 10^7 times | 0 |

No block stopped working or missed a row at any crossing, so no row was added. The decoder
drives exactly the addressed lines everywhere, and every cell of the read bench settles. The
closest figure to its bound is the local keeper at sf -40 C, 22.2 % of the read stack against
25 %. The keepers hold least against leakage at ff 1.0 V 125 C (82 times against 10), the
slowest read is 3.24 ns at ss 1.0 V -40 C against 6 ns, and the lowest RBL margin is 434.9 mV
at sf -40 C against 100 mV.

As on the 16-word column, ss_bcs repeats ss_cold_low in every printed digit. The 64-row
columns are extracted as capacitance at nominal wiring and the periphery's wires are fixed
capacitors, so the wiring corner reaches nothing in this bench either, and crossing_passives
stays in signoff/pending.

The decoder bench took about 7.5 CPU-minutes a corner and the read bench about 1 CPU-minute.
