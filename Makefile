# Build of the first pipeline stage

SHELL := /bin/bash
NGSPICE ?= ngspice

LOGIC_RTL := rtl/mdac_logic.sv rtl/mdac_cosim.sv
COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/mdac_cosim.so
STAGE_RUN := build/signoff/mdac.sim.stage/spec/stage/tt

.PHONY: all logic stage trim flow test once crossings clean python-packages

all: logic layout stage

# Python packages of the measurement code and the tests, installed once per checkout
PYTHON_STAMP := build/python-packages.stamp
python-packages: $(PYTHON_STAMP)

$(PYTHON_STAMP): requirements.txt
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

# Logic for d_cosim
logic: $(COSIM_LIB)

# vlnggen names the library after a .v argument, and with .sv sources alone it writes .so and _obj_dir/ into the
# current folder, so we run it in a fresh build/cosim and rename the result. A fresh folder also keeps out a
# stale inputs.h, which makes vlnggen refuse to run. It exits with 0 even when Verilator fails, so the mv is
# what stops make. The library does not depend on this Makefile: a rebuild under a running stage deck voids it.
$(COSIM_LIB): $(LOGIC_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -j 2 --top-module mdac_cosim $(abspath $(LOGIC_RTL))
	mv $(COSIM_DIR)/.so $@

# Drawn blocks and their pictures, one klayout.db script each on layout/primitives.py
PYTHON_EXE ?= python3
DRAWN := core sampler comparator ladder
CORE_GDS := build/layout/core.gds

# The scripts take seconds, so they run every time: a patched copy must never keep a stale GDS.
.PHONY: layout layout-picture
layout:
	mkdir -p build/layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/$$block.py build/layout/$$block.gds || exit 1; done

layout-picture: layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/render.py build/layout/$$block.gds doc/$${block}_layout.png 500 || exit 1; done

# Datasheet plots, drawn from the tt runs that these leave under build/signoff:
#   signoff sim signoff/mdac.toml ota_ac --corner tt -j 2   (and settling, noise, stage, each -j 1)
# The script stops without drawing when a run is missing. It needs doc/requirements.txt.
.PHONY: plots
plots: python-packages
	python3 doc/plots.py

# Whole stage at tt: one line a conversion (index, input, code, residue, Vref at the pins)
stage: python-packages logic layout
	signoff sim signoff/mdac.toml stage --corner tt
	grep '^conversion ' $(STAGE_RUN)/run.log

# Trim table for the three process corners
trim: python-packages layout
	python3 -m mdac.trim write

# Logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	bash flow/run.sh build/flow

# Runs kept in the design notes, outside CI
once: logic layout
	signoff sim benches/once.toml dac_timing --corner tt

# Single runs at the crossings of process, supply, temperature and passives, outside CI
CROSSING_BENCHES := ota_ac settling stage stage_overrange trim_sweep
crossings: python-packages logic layout
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) -j 3 --out build/signoff/crossings
	grep '^conversion ' build/signoff/crossings/spec/stage_overrange/*/run.log

# What CI runs: the measurement code's tests, then sign-off of each drawn block on its own (three corners side
# by side) and of the whole stage
test: python-packages logic layout
	python3 -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run -j 3 signoff/core.toml
	signoff run -j 3 signoff/sampler.toml
	signoff run -j 3 signoff/comparator.toml
	signoff run -j 3 signoff/ladder.toml
	signoff run signoff/mdac.toml

clean:
	rm -rf build
