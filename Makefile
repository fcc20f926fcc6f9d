# ----------------------------------------------------------------------------
# Makefile    build, lane run and tests of the DQ slice
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)

CORNER  ?= tt
BUILD   := build

RTL_MODULES := reset_sync tx_gearbox rx_gearbox rx_fifo prbs zq_cal \
               deskew_search train regs dq_slice
RTL         := $(RTL_MODULES:%=rtl/%.sv)

.PHONY: setup lane channel drift mismatch lint synth test unit signoff clean

# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------
$(BUILD)/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p $(BUILD) && touch $@

setup: $(BUILD)/.setup

# ----------------------------------------------------------------------------
# Lane at one corner, with its eye plot
# ----------------------------------------------------------------------------
lane: setup
	mkdir -p $(BUILD)/lane
	$(PYTHON) benches/lane.py --corner $(CORNER) --workdir $(BUILD)/lane/$(CORNER) \
	    --plot doc/plots/eye_$(CORNER).png | tee $(BUILD)/lane/$(CORNER).figures

# ----------------------------------------------------------------------------
# Held codes at the supply and temperature extremes, then tracking
# ----------------------------------------------------------------------------
DRIFT_PROCESSES ?= ss tt ff

drift: setup
	mkdir -p $(BUILD)/drift
	$(PYTHON) benches/drift.py model --characterise --workdir $(BUILD)/drift \
	    $(DRIFT_PROCESSES:%=--process %) --json $(BUILD)/drift/records.json \
	    | tee $(BUILD)/drift/figures.txt

# ----------------------------------------------------------------------------
# Generated channel netlists and loss plot
# ----------------------------------------------------------------------------
channel: setup
	$(PYTHON) -m model.channel --write benches/channel
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

# ----------------------------------------------------------------------------
# Generated mismatch spreads of the model, at every corner
# ----------------------------------------------------------------------------
MISMATCH_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
MISMATCH_CELLS   := spice/slicer.sp spice/ctle.sp spice/strobe_rx.sp

$(BUILD)/mismatch/%.json: benches/mismatch.py $(MISMATCH_CELLS) | $(BUILD)/.setup
	mkdir -p $(BUILD)/mismatch
	$(PYTHON) benches/mismatch.py --corner $* --workdir $(BUILD)/mismatch/$* \
	    --entry $@ | tee $(BUILD)/mismatch/$*.figures

mismatch: $(MISMATCH_CORNERS:%=$(BUILD)/mismatch/%.json)
	$(PYTHON) benches/mismatch.py --merge $^ --out model/params/mismatch.json

# ----------------------------------------------------------------------------
# Logic lint and synthesis
# ----------------------------------------------------------------------------
lint:
	for module in $(RTL_MODULES); do \
	    verilator --lint-only -Wall --quiet -Irtl --top-module $$module rtl/$$module.sv; \
	done

# abc can hang when TMPDIR points anywhere but /tmp
synth:
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/yosys.log -p "read_slang $(RTL) \
	    --top dq_slice; synth -top dq_slice; tee -q -o $(BUILD)/synth/stat.txt stat"
	grep -E "cells$$" $(BUILD)/synth/stat.txt

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/lane.toml

test: unit lint synth signoff

clean:
	rm -rf $(BUILD)
