# Spremo build

PYTHON ?= python3
CONFIG := signoff/spremo.toml
OSDI := build/osdi/spremo_vco_va.osdi
LOCK_RUN := build/signoff/spremo.sim.loop/spec/loop/tt

.PHONY: all build lock plots swaps test check signoff clean

all: build

# behavioural oscillator
build: $(OSDI)

$(OSDI): behavioural/spremo_vco_va.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# typical-corner lock runs and their plots
lock: build
	signoff sim $(CONFIG) loop --corner tt
	$(MAKE) plots

plots:
	$(PYTHON) scripts/plots.py $(LOCK_RUN) doc/plots

# the loop with one behavioural block at a time swapped for transistors, on the models of the last lock run
swaps: build
	SPICE_USERINIT_DIR=build/signoff/spremo.sim.loop/spice $(PYTHON) scripts/characterise.py swaps --corner tt \
	  --header $(LOCK_RUN)/header.spice --netlist $(LOCK_RUN)/cells.spice --dir build/swaps --vdd 1.2

# unit tests of the measurement code and the model
test:
	$(PYTHON) -m pytest -q tests

# what continuous integration runs
check: build test signoff

signoff: build
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
