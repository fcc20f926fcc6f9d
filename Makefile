# ----------------------------------------------------------------------------
# Makefile    build, lane run and tests of the DQ slice
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)

CORNER  ?= tt
BUILD   := build

comma := ,
space := $(subst ,, )

RTL_MODULES := reset_sync tx_gearbox rx_gearbox rx_fifo prbs zq_cal \
               eye_search train regs dq_slice
RTL         := $(RTL_MODULES:%=rtl/%.sv)

.PHONY: setup lane channel drift mismatch plots blocks area flow flow-tree lint synth test unit signoff clean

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
# Generated bathtub and training plots of the model
# ----------------------------------------------------------------------------
PLOTS := $(BUILD)/plots/$(CORNER)

# Clock path supply sensitivities (ps per 10 mV, pin 0 first) that the model
# bench measured at tt in the CI run of 8283970. The bathtub takes them as its
# supply term; at another corner it has none unless they are given.
SUPPLY_PS_PER_10MV_tt := 5.805,5.799,5.805,5.664,5.372,5.352,5.271,5.664
SUPPLY_PS_PER_10MV    ?= $(SUPPLY_PS_PER_10MV_$(CORNER))

# seed 1 draws the slice of the model bench's first training
plots: setup
	mkdir -p $(PLOTS)
	$(PYTHON) benches/logic/train.py --params model/params/$(CORNER).json --seed 1 \
	    --json $(PLOTS)/training.json --trace $(PLOTS)/training.csv \
	    --workdir $(PLOTS)/logic
	$(PYTHON) benches/plots.py --corner $(CORNER) --training $(PLOTS)/training.json \
	    --trace $(PLOTS)/training.csv --bathtub doc/plots/bathtub_$(CORNER).png \
	    --training-plot doc/plots/training_$(CORNER).png \
	    $(if $(SUPPLY_PS_PER_10MV),--supply-ps-per-10mv $(SUPPLY_PS_PER_10MV)) \
	    | tee $(PLOTS)/figures.txt

# ----------------------------------------------------------------------------
# Block benches against their budgets, at crossed or named corners
# ----------------------------------------------------------------------------
BLOCKS      ?= serialiser driver zq_replica termination vref_dac strobe_rx demux ctle slicer deskew
BLOCK_CASES ?= ss_cold_high ff_hot_low ss_fast_rc ff_slow_rc

blocks: setup
	$(PYTHON) benches/blocks/crossed.py --blocks $(subst $(space),$(comma),$(BLOCKS)) \
	    --cases $(subst $(space),$(comma),$(BLOCK_CASES)) --workdir $(BUILD)/blocks

# ----------------------------------------------------------------------------
# Generated area estimate of the analog blocks
# ----------------------------------------------------------------------------
area:
	$(PYTHON) -m model.area --write doc/area.rst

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
# OpenROAD flow of the logic, with its layout plot
# ----------------------------------------------------------------------------
flow:
	mkdir -p $(BUILD)/flow
	$(PYTHON) benches/flow.py --workdir $(BUILD)/flow --png doc/plots/flow_layout.png \
	    | tee $(BUILD)/flow/figures.txt

# Short run up to the clock tree, for slips in the constraints
flow-tree:
	mkdir -p $(BUILD)/flow-tree
	$(PYTHON) benches/flow.py --tree --workdir $(BUILD)/flow-tree \
	    | tee $(BUILD)/flow-tree/figures.txt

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
