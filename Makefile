SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
VDD ?= 1.2
CORNER ?= mos_tt
TEMP ?= 27
PYTHON ?= python3
RUN = $(PYTHON) -m tac8t.rundeck --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

.PHONY: all ctrl generate snm write read macro leakage power column write_samples crossings pytest signoff test clean

all: ctrl

# CONTROL FOR D_COSIM
ctrl: build/rtl/tac8t_ctrl

build/rtl/tac8t_ctrl: rtl/tac8t_ctrl.sv rtl/tac8t_ctrl_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/tac8t_ctrl_cosim.sv rtl/tac8t_ctrl.sv

# GENERATED NETLISTS AND STIMULI
generate:
	$(PYTHON) cells/gen_levels.py
	$(PYTHON) benches/gen_includes.py
	$(PYTHON) benches/gen_macro.py

# BENCHES AT ONE CORNER
snm: ctrl
	$(RUN) snm | grep -E '^(hold_mv|read_mv|unresolved_cells) ='

write read macro leakage power column: ctrl
	$(RUN) $@

# Mismatch on the write margin at the skewed corners, recorded in the datasheet
write_samples:
	signoff sim signoff/tac8t.toml write --corner sf,fs --at temp=-40,125 --samples 20 --out build/write_samples

# Shortest bench of each block where the ranges cross, outside CI
crossings: ctrl
	signoff sim benches/crossings.toml snm --out build/crossings/snm
	signoff sim benches/crossings.toml write --out build/crossings/write
	signoff sim benches/crossings.toml column --out build/crossings/column
	signoff sim benches/crossings.toml write_timing --out build/crossings/write_timing

# CHECKS THAT CI RUNS
pytest: ctrl
	$(PYTHON) -m pytest -q

signoff: ctrl
	signoff run signoff/tac8t.toml

test: pytest signoff

clean:
	rm -rf build
