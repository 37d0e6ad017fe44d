# ------------------------------------------------------------------------------------------
# Makefile -- nepheline-clock's benches, model, logic and checks
# ------------------------------------------------------------------------------------------
# CORNER takes the limits file's names (tt ss_hot ff_cold sf_hot fs_cold) or ss, ff, sf, fs.

SHELL := /bin/bash
CORNER ?= tt
DUTY ?= 0.5
B ?= vco
SAMPLES ?= 0
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

corner_ss := ss_hot
corner_ff := ff_cold
corner_sf := sf_hot
corner_fs := fs_cold
C := $(or $(corner_$(CORNER)),$(CORNER))

.PHONY: flow logic-bench unit check loop doubler settle bench model venv budget layout datasheet clean pending

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# ---- checks (what .ci/run calls; only SIGNOFF PASS is signed off) -------------------------

# every configuration in signoff/ (the limits files are included by them), at once, each with its
# own log under build/check/; the cell's short run beside the loop's long one
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
check: venv unit layout
	@mkdir -p build/check; rc=0; pids=(); \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  signoff run $$c > build/check/$$n.log 2>&1 & pids+=($$!); done; \
	for p in "$${pids[@]}"; do wait $$p || rc=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/check/$$n.log; done; exit $$rc

# the measurement code's own tests (tests/test_*.py, unittest)
unit: venv
	$(PY) -m unittest discover -s tests -p 'test_*.py'

# ---- benches at one corner ----------------------------------------------------------------

# the whole transistor loop, ten reference cycles in lock
loop: venv
	signoff sim signoff/pll.toml loop --corner $(C)

# lock from preset codes, and the 20 ps phase step against the model
settle: venv
	signoff sim signoff/pll.toml settle --corner $(C)

# SAMPLES=20: the mismatch row's samples too
doubler: venv
	signoff sim signoff/pll.toml doubler --corner $(C) --at duty=$(DUTY) --samples $(SAMPLES)

# any bench of signoff/pll.toml: make bench B=vco
bench: venv
	signoff sim signoff/pll.toml $(B) --corner $(C)

# The phase-domain loop model at one corner: block fits on transistors, then the loop with the
# logic through d_cosim (model/model.py).
model: venv
	signoff sim signoff/pll.toml model --corner $(C)

# The logic pll_ctrl: its self-checking bench around the loop model (Icarus), then its mapping
# to sky130hd cells (Yosys, read_slang); prints failures, checks, cells and area.
LOGIC_DIR := $(or $(SIGNOFF_DIR),build/logic)
LOGIC_RTL := rtl/sync2.sv rtl/ckdiv_mon.sv rtl/pll_ctrl.sv
LOGIC_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
logic-bench:
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/tb_pll_ctrl.vvp tests/logic/pll_model.sv tests/logic/tb_pll_ctrl.sv \
	  benches/pll_ctrl_cosim.sv $(LOGIC_RTL)
	vvp -n $(LOGIC_DIR)/tb_pll_ctrl.vvp > $(LOGIC_DIR)/bench.log
	grep '^FAIL' $(LOGIC_DIR)/bench.log || true
	grep -E '^failures = [0-9]+$$' $(LOGIC_DIR)/bench.log
	grep -E '^checks = [0-9]+$$' $(LOGIC_DIR)/bench.log
	yosys -q -l $(LOGIC_DIR)/map.log -p "read_liberty -lib $(LOGIC_LIB); \
	  read_slang $(LOGIC_RTL) --top pll_ctrl; hierarchy -check -top pll_ctrl; \
	  synth -top pll_ctrl -flatten; dffunmap; dfflibmap -liberty $(LOGIC_LIB); \
	  abc -liberty $(LOGIC_LIB); opt_clean; check -assert -noinit; \
	  tee -q -o $(LOGIC_DIR)/map.stat stat -liberty $(LOGIC_LIB)" > /dev/null
	awk '/ cells$$/ {print "cells = " $$1} /Chip area for module/ {print "area_um2 = " $$NF}' $(LOGIC_DIR)/map.stat

# The logic through OpenROAD-flow-scripts on sky130hd (flow/, $(FLOW_HOME), two threads): worst
# setup and hold slack, the routed design's DRC count and its power; work under build/flow.
flow: venv
	python3 benches/flow.py

pending:
	@cat signoff/pending

# The jitter budget at tt: model/budget.py's noise runs of the blocks, phase noise by source;
# its plot becomes docs/plots/phase_noise.png.
budget: venv
	signoff sim signoff/pll.toml budget --corner tt --out build/budget
	mkdir -p docs/plots
	cp build/budget/spec/budget/tt/phase_noise.png docs/plots/phase_noise.png

# The drawn detector and pump (layout/sspd_cp.py, klayout.db in $(PYTHON_EXE)): the GDS under
# build/gds (never committed) and its picture, docs/plots/sspd_cp_layout.png.
PYTHON_EXE ?= python3
layout:
	mkdir -p build/gds docs/plots
	$(PYTHON_EXE) layout/sspd_cp.py build/gds/sspd_cp.gds docs/plots/sspd_cp_layout.png

# The datasheet, docs/datasheet.md, from a sign-off run's reports: SIGNOFF_BUILD is that run's
# build/signoff (this tree's by default; for the CI run, its clean clone's), RUN what the
# datasheet calls it; its tuning and lock plots are drawn from the same run first.
SIGNOFF_BUILD ?= build/signoff
RUN ?= CI run
datasheet: venv
	$(PY) docs/plots/bench_plots.py --build $(SIGNOFF_BUILD) --run "$(RUN)"
	$(PY) docs/datasheet.py --build $(SIGNOFF_BUILD) --run "$(RUN)"

clean:
	rm -rf build
