SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CORNER ?= mos_tt
VDD ?=
TEMP ?=
PYTHON ?= python3

# CORNER=mos_ss VDD=1.0 TEMP=-40 becomes --corner ss --at vdd=1.0 --at temp=-40. Without VDD or
# TEMP the corner's own supply and temperature stand.
SIM_CORNER = $(patsubst mos_%,%,$(CORNER))
AT = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
SIM = signoff sim signoff/tac8t.toml

.PHONY: all ctrl ctrl64 logic64 flow64 decoder64 function64 checkerboard64 gds extracted generate snm write read macro leakage power column column64 flat64 write_samples layout rules crossings logic model stack_match setup_hold setup_hold64 clock pytest signoff test clean

all: ctrl

# CONTROL FOR D_COSIM
ctrl: build/rtl/tac8t_ctrl

build/rtl/tac8t_ctrl: rtl/tac8t_ctrl.sv rtl/tac8t_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tac8t_ctrl_cosim.sv rtl/tac8t_ctrl.sv

# The control of tac8t_64, with six address bits
ctrl64: build/rtl/tac8t_ctrl64

build/rtl/tac8t_ctrl64: rtl/tac8t_ctrl.sv rtl/tac8t_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -Ptac8t_ctrl_cosim.ADDR_BITS=6 -o $@ rtl/tac8t_ctrl_cosim.sv rtl/tac8t_ctrl.sv

# DRAWN COLUMN AND PERIPHERY
LEAVES = tac8t_row_driver tac8t_predecoder tac8t_ctrl_buffer tac8t_out_reg tac8t_timing
gds: build/gds/tac8t_core.gds build/gds/tac8t_column64.gds

build/gds/tac8t_column.gds: layout/tac8t_column.py
	$(PYTHON) layout/tac8t_column.py

build/gds/%.gds: layout/%.py layout/rows.py
	cd layout && $(PYTHON) $*.py

build/gds/tac8t_column64.gds: layout/tac8t_column64.py layout/rows.py build/gds/tac8t_column.gds
	cd layout && $(PYTHON) tac8t_column64.py

build/gds/tac8t_core.gds: layout/tac8t_core.py build/gds/tac8t_column.gds $(LEAVES:%=build/gds/%.gds)
	cd layout && $(PYTHON) tac8t_core.py

extracted: build/extracted/tac8t_column.spice

build/extracted/tac8t_column.spice: build/gds/tac8t_column.gds cells/tac8t_column.spice
	signoff extract signoff/tac8t_column.toml tac8t_column

# GENERATED NETLISTS AND STIMULI
generate:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) benches/gen_includes.py
	$(PYTHON) benches/gen_column64.py
	$(PYTHON) benches/gen_decoder64.py
	$(PYTHON) benches/study/gen_flat64.py
	$(PYTHON) benches/gen_macro.py

# BENCHES AT ONE CORNER
snm write: ctrl
	$(SIM) $@ --corner $(SIM_CORNER) $(AT) --out build/make/$@

read macro leakage power: ctrl gds
	$(SIM) $@ --corner $(SIM_CORNER) $(AT) --out build/make/$@

column: ctrl gds
	signoff sim signoff/tac8t_column.toml column --corner $(SIM_CORNER) $(AT) --out build/make/column

column64: gds
	signoff sim signoff/tac8t_column64.toml column64 --corner $(SIM_CORNER) $(AT) --out build/make/column64

# One flat 64-cell read bitline against the hierarchy, a scratch study recorded in the design notes:
# the keeper ratio at every corner of the study, the hold at ff and the access at ss
flat64:
	signoff sim benches/study/flat64.toml flat64_dc --corner ff,ss,sf_cold --out build/flat64_dc
	signoff sim benches/study/flat64.toml flat64 --corner ff,ss --out build/flat64

# Mismatch on the write margin at the skewed corners, recorded in the datasheet
write_samples:
	signoff sim signoff/tac8t.toml write --corner sf,fs --at temp=-40,125 --samples 20 --out build/write_samples

# Column and core drawn, each judged on its own, then read in the macro from the core's extraction
layout: ctrl gds
	signoff run signoff/tac8t_column.toml
	signoff run signoff/tac8t_core.toml
	$(PYTHON) -m tac8t.layout_rules build/gds/tac8t_column.gds tac8t_column
	$(PYTHON) layout/plot_layout.py tac8t_core
	signoff sim signoff/tac8t.toml read --corner tt --out build/layout_read

rules: gds
	$(PYTHON) -m tac8t.layout_rules build/gds/tac8t_column.gds tac8t_column

# Shortest bench of each block where the ranges cross, outside CI
DIAGONAL_OFF = ss_cold_low,ss_cold_high,ff_hot_low,sf_cold,fs_hot
crossings: ctrl ctrl64 gds
	signoff sim benches/crossings.toml snm --corner $(DIAGONAL_OFF) --out build/crossings/snm
	signoff sim benches/crossings.toml write --corner $(DIAGONAL_OFF) --out build/crossings/write
	signoff sim benches/crossings.toml column --out build/crossings/column
	signoff sim benches/crossings.toml column64 --corner $(DIAGONAL_OFF) --out build/crossings/column64
	signoff sim benches/crossings.toml write_timing --corner $(DIAGONAL_OFF) --out build/crossings/write_timing
	signoff sim benches/crossings.toml read --corner ff_wcs,ss_bcs --out build/crossings/read
	signoff sim benches/crossings.toml decoder64 --corner $(DIAGONAL_OFF) --out build/crossings/decoder64 -j 1
	signoff sim benches/crossings.toml read64 --corner $(DIAGONAL_OFF),ff_wcs,ss_bcs --out build/crossings/read64 -j 1

# CONTROL TESTBENCH AND RESET TEST IN ICARUS
logic:
	signoff sim signoff/tac8t.toml logic --out build/logic

# The six-bit control's flow with the 16-word control's derates, its gate netlist and bridges
# checked against cells/tac8t_ctrl64_gates.spice and cells/tac8t_ctrl64_io.spice
flow64:
	mkdir -p build/flow64run
	SIGNOFF_DIR=build/flow64run $(PYTHON) -m tac8t.flow_bench --addr-bits 6

# The row decoder of tac8t_64 over all sixty-four addresses at every corner (design review R36)
decoder64:
	signoff sim benches/decoder64.toml decoder64 --corner tt,ss,ff,sf,fs --out build/decoder64

# TAC8T_64 FUNCTION OUTSIDE CI
# The function pattern of tac8t_64 (both ends of every local block) and its walking address at
# every corner, and the checkerboard over all sixty-four words at the typical corner
function64: ctrl64 gds
	signoff sim signoff/tac8t_64.toml macro --corner tt,ss,ff,sf,fs --out build/function64
	signoff sim signoff/tac8t_64.toml address --corner tt,ss,ff,sf,fs --out build/address64

checkerboard64: ctrl64 gds
	for block in 0 1 2 3; do \
	  signoff sim benches/checkerboard64.toml checkerboard_block$$block --corner tt --out build/checkerboard64/block$$block & \
	done; \
	status=0; for job in $$(jobs -p); do wait $$job || status=1; done; exit $$status

# The same testbench and reset test on the six-bit control of tac8t_64
logic64:
	mkdir -p build/logic64
	SIGNOFF_DIR=build/logic64 $(PYTHON) -m tac8t.logic_bench --addr-bits 6

# READ-PATH MODEL AT ONE CORNER, THEN ITS FIT OVER SUPPLY, TEMPERATURE AND SNM SPREAD
model: ctrl gds
	$(SIM) model --corner $(SIM_CORNER) $(AT) --out build/make/model
	$(PYTHON) -m model.fit

# READ STACK AGAINST THE 6T READ PATH AT EVERY CORNER, OUTSIDE CI
stack_match:
	signoff sim benches/stack_match.toml stack_match --corner tt,ss,ff,sf,fs --out build/stack_match

# SETUP AND HOLD OF ADDR, DIN, WEN AND MEN AT SS, SF, FS AND FF, OUTSIDE CI
setup_hold: ctrl gds
	SETUP_HOLD_JOBS=2 signoff sim benches/setup_hold.toml setup_hold --corner ss,sf,fs,ff --out build/setup_hold

# The same sweep on tac8t_64's critical-column level at ss and ff. signoff takes one corner at a
# time (-j 1), so the two ngspice runs of each corner are the only ones.
setup_hold64: ctrl64 gds
	SETUP_HOLD_JOBS=2 signoff sim benches/setup_hold64.toml setup_hold --corner ss,ff -j 1 --out build/setup_hold64

# SHORTEST CLK HIGH AND LOW TIMES ON THE DRAWN CORE AT SS 1.0 V -40 C, TT AND FF, OUTSIDE CI
clock: ctrl gds
	signoff sim benches/clock.toml clock --corner ss,tt,ff --out build/clock

# CHECKS THAT CI RUNS
pytest: ctrl
	$(PYTHON) -m pytest -q

# tac8t_64 runs beside the others on three cores, since its function run is the longest single
# job; its report follows theirs. Each run ends with its wall and CPU time.
signoff: ctrl ctrl64 gds
	@mkdir -p build; \
	TIMEFORMAT="cpu: %R s wall, %U s user, %S s system"; \
	{ time signoff run signoff/tac8t_64.toml -j 3; } > build/signoff_tac8t_64.log 2>&1 & wide=$$!; \
	status=0; \
	for config in tac8t_column tac8t_core tac8t_column64 tac8t; do \
	  time signoff run signoff/$$config.toml -j 5 || status=1; \
	done; \
	wait $$wide || status=1; \
	cat build/signoff_tac8t_64.log; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
