# Design notes

Each design failure met while building the macro, with its cause and fix. Figures are from the
schematic unless a note says otherwise.

## First read bench ran 12 minutes for 57 ns

The first read deck used `.tran 5p`, which also set a 5 ps step limit, and ngspice drops the
transient tolerance (trtol) to 1 whenever XSPICE devices are present. The 3,000-device macro then
took about 80 ms per Newton iteration and several thousand time points a cycle.

Fix: `.tran 0.5n` (0.5 ns step limit), `.option klu xtrtol=7` in every deck that holds the whole
macro. A 57 ns read run now takes about 80 s on one core.

## Access measured negative

`read.access_ns` came out at -4.9 ns. At time zero the control's outputs are low until the first
d_cosim delay, so the idle clamp pulls every RBL down and the sense output rises before any clock
edge. The measure took that first rise.

Fix: the measure starts at the first rising CLK edge (`td=5n`).

## Sense trip at 0.55 VDD

With the skewed inverter at 1.0/0.13 over 0.3/0.13 the trip point was 730 mV at 1.32 V, well
below the intended 0.65 VDD, which wastes RBL margin against leakage.

Fix: NMOS at the minimum 0.15 um width. The trip point only affects the 1 detection through the
PMOS, so the weak NMOS costs no access time.

## Hold race lost at tt

The first macro run at tt read 0xAAAA from word 0 and 0x0000 from word 1, after writing 0x5555
and 0xAAAA. DIN, changing 0.3 ns after the rising edge, was latched with the old address. OPEN was
formed from the buffered clock through a NOR3 and two inverters, 0.19 ns after the CLK pin, and
its bridge adds the 0.15 ns tree estimate, so the latches closed at 0.34 ns.

Fix: OPEN is the NOR3 of the CLK pin itself, the far-end replica and WD_EN, with no buffer. The
latches now close about 0.2 ns after the edge at tt. At 1.0 V the tree estimate alone is 0.3 ns,
so the race is lost there by construction until the flow pads the pin paths (see the function
row in the pending list).

## Standby bench voided by d_cosim after a reset

The first leakage deck held all ones, then reran all zeros after `alterparam` and `reset`. The
reset left d_cosim with no simulator behind it (ngspice warned of 24/0 inputs), and signoff voided
both runs. The figures before the void were 0.79 nA a bit (ones) and 0.77 nA a bit (zeros) at
ff 1.32 V 27 C.

Fix: two macros on their own supplies in one run, one holding all ones and one all zeros.

## Planted fault "PU and PG widths exchanged" is not caught

Exchanging only the widths (PU 0.30/0.30, PG 0.15/0.13) leaves the write margin at 260 mV at
sf -40 C, because PU keeps its 0.30 um length. Exchanging the whole W/L of PU and PG gives 140 mV
at sf 125 C and fails write_margin. The fault has to be written as the exchange of both
dimensions; it is not planted yet.
