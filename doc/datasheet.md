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

DATASHEET_BODY
