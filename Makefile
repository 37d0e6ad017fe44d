# nepheline-clock: 3.2 GHz sub-sampling PLL on SKY130.
#
#   make loop [CORNER=tt]            the whole transistor loop, ten reference cycles in lock
#   make doubler [DUTY=0.5] [CORNER=tt] [SAMPLES=0]   SAMPLES=20: the mismatch row's samples too
#   make settle [CORNER=tt]          handover to lock, transistor blocks, behavioural oscillator
#   make bench B=vco [CORNER=tt]     any bench of signoff/pll.toml at one corner
#   make model-loop                  the behavioural loop of model/ alone (tt)
#   make model-sweep [JOBS=3]        the same from 12 starting phases and frequency errors
#   make check                       the tests: signoff run signoff/pll.toml (what .ci/run calls)
#
# CORNER takes the limits file's names (tt ss_hot ff_cold sf_hot fs_cold) or the short ss, ff,
# sf, fs. Only SIGNOFF PASS on `make check` is signed off.

SHELL := /bin/bash
CORNER ?= tt
DUTY ?= 0.5
B ?= vco
HOLD ?= 128
JOBS ?= 3
SAMPLES ?= 0
VENV := build/venv
PY := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

corner_ss := ss_hot
corner_ff := ff_cold
corner_sf := sf_hot
corner_fs := fs_cold
C := $(or $(corner_$(CORNER)),$(CORNER))

.PHONY: check loop doubler settle bench model-loop model-sweep venv budget layout datasheet clean pending

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

check: venv
	signoff run signoff/pll.toml

loop: venv
	signoff sim signoff/pll.toml loop --corner $(C)

settle: venv
	signoff sim signoff/pll.toml settle --corner $(C)

doubler: venv
	signoff sim signoff/pll.toml doubler --corner $(C) --at duty=$(DUTY) --samples $(SAMPLES)

bench: venv
	signoff sim signoff/pll.toml $(B) --corner $(C)

# The behavioural loop of model/ at tt: the handover bench module, FLL then sampling loop.
model-loop: venv
	mkdir -p build/model
	openvaf model/vco_ph.va -o build/model/vco_ph.osdi
	iverilog -P handover.HOLD=$(HOLD) -o build/model/handover.vvp benches/handover.v
	cd build/model && ngspice -b ../../model/settle_bhv.sp > settle_bhv.log
	$(PY) benches/pllmeas.py build/model/settle_bhv.raw

# the same loop from 12 starting states (crystal phase x frequency error at VPRE), JOBS at a time
model-sweep: venv
	mkdir -p build/model
	openvaf model/vco_ph.va -o build/model/vco_ph.osdi
	iverilog -P handover.HOLD=$(HOLD) -o build/model/handover.vvp benches/handover.v
	JOBS=$(JOBS) $(PY) benches/model_sweep.py

pending:
	@cat signoff/pending

# Targets of the specification that are not built yet (each is on signoff/pending).
budget layout datasheet:
	@echo "make $@: not built yet (signoff/pending lists it)"; exit 1

clean:
	rm -rf build
