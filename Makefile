# Spremo build

PYTHON ?= python3
CONFIG := signoff/spremo.toml
OSDI := build/osdi/spremo_vco_va.osdi
LOCK_RUN := build/signoff/spremo.sim.loop/spec/loop/tt

.PHONY: all build lock plots test check signoff clean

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
