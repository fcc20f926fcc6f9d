# ----------------------------------------------------------------------------
# Makefile    build, lane run and tests of the DQ slice
# ----------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)

CORNER  ?= tt
BUILD   := build

.PHONY: setup lane channel test unit signoff clean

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
# Generated channel netlists and loss plot
# ----------------------------------------------------------------------------
channel: setup
	$(PYTHON) -m model.channel --write benches/channel
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/lane.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
