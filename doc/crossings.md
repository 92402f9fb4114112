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
the schematic column. The window margin is RBL above the trip at the end of a 12.4 ns sense
window, the static margin the same after a released read of 2.5 us.

| Crossing | Sense trip (mV) | Window margin (mV) | Static margin (mV) |
|---|---|---|---|
| ss_cold_low | 530.1 | 467.7 | 467.7 |
| ss_cold_high | 704.2 | 613.0 | 613.0 |
| ff_hot_low | 556.4 | 437.5 | 437.5 |
| sf_cold | 565.5 | 432.1 | 432.1 |
| fs_hot | 512.1 | 483.9 | 484.0 |

The keeper holds the unselected RBL at VDD at every crossing, so both margins are VDD less the
trip point.
