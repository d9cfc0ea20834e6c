# Spremo build

PYTHON ?= python3
CONFIG := signoff/spremo.toml
OSDI := build/osdi/spremo_vco_va.osdi
CORNER ?= tt
SIM_RUN := build/signoff/spremo.sim.loop/spec/loop
LOCK_RUN ?= $(SIM_RUN)/tt
MODEL_RUN ?= build/signoff/spremo.sim.model/spec/model/tt

.PHONY: all build layout extract layout-plot loop loop-crossing bench blocks sim mode-cold-samples lock plots swaps tail-models tail-noise rail-netlist rail-pullout rail-recovery test lint logic tuning-tables check signoff clean

all: build

# tank switch layout, drawn from the kit's PCells
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_GDS := build/gds/spremo_tank_switch.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/spremo_tank_switch.py
	PDK=ihp-sg13g2 $(LAYOUT_PYTHON) layout/spremo_tank_switch.py --out $@

# picture of the layout for the documents
layout-plot: $(LAYOUT_GDS)
	$(LAYOUT_PYTHON) scripts/plot_layout.py $(LAYOUT_GDS) doc/plots/spremo_tank_switch_layout.png --width 450

# its extraction with the parallel fingers joined, which both configurations simulate
# Magic gives one device a finger, which made the oscillator decks three times slower.
EXTRACTED := build/extracted/spremo_tank_switch.merged.spice

extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_GDS) circuits/spremo_tank_switch.sp scripts/merge_fingers.py
	signoff extract -D extraction= signoff/spremo_tank_switch.toml spremo_tank_switch --to build/extracted/magic
	$(PYTHON) scripts/merge_fingers.py build/extracted/magic/spremo_tank_switch.spice $@

# everything the sign-off simulates
build: $(OSDI) $(EXTRACTED)

# behavioural oscillator
$(OSDI): behavioural/spremo_vco_va.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# the loop bench at one corner, with the models and netlists of CI
loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the loop bench at ff, 1.14 V and 125 C, where the bias block feeds the pump most current
# CI judges the loop rows at the three corners alone, so this crossing runs only here.
loop-crossing: build
	signoff sim $(CONFIG) loop --corner fast --at temp=125 --at vdd=1.14 --out build/loop_crossing

# one block bench alone at one corner, for example make bench BENCH=cp CORNER=slow
# The loop rows go unmeasured, so signoff's verdict is dropped and the run's own log decides.
bench: build
	@test -n "$(BENCH)" || { echo "make bench needs BENCH=name, one of the block benches in scripts/spice.py"; exit 2; }
	mkdir -p build
	-SPREMO_BLOCK=$(BENCH) signoff sim $(CONFIG) loop --corner $(CORNER) > build/bench.log 2>&1
	@cat $(SIM_RUN)/$(CORNER)/command.log
	@! grep -q "simulation failed" $(SIM_RUN)/$(CORNER)/command.log
	@grep -q " = " $(SIM_RUN)/$(CORNER)/command.log

# every block bench whole at one corner, for the plan-target table, for example make blocks CORNER=slow
# The sign-off runs only the benches and scopes that its rows read at each corner, so this target keeps the
# rest: bias, coil_ac, tank_switch_ac, div_sweep and outbuf feed no row. Its log is kept in build/blocks/.
BLOCK_LIST = $(shell $(PYTHON) -c 'from scripts.spice import BLOCK_BENCHES; print(",".join(BLOCK_BENCHES))')
blocks: build
	mkdir -p build/blocks
	$(MAKE) --no-print-directory bench BENCH=$(BLOCK_LIST) CORNER=$(CORNER)
	cp $(SIM_RUN)/$(CORNER)/command.log build/blocks/$(CORNER).log

# one bench of the configuration at one corner, for example make sim BENCH=mode CORNER=fast
sim: build
	@test -n "$(BENCH)" || { echo "make sim needs BENCH=name, one of the benches in $(CONFIG)"; exit 2; }
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the mode bench and its ten mismatch samples at ss, 1.14 V and -40 C, recorded in doc/design_review.rst
# The sign-off runs this crossing's nominal case alone. The log of each run is kept in build/mode_cold/.
mode-cold-samples: build
	mkdir -p build
	-signoff sim $(CONFIG) mode --corner slow --at temp=-40 --samples 10 --out build/mode_cold > build/mode_cold.log 2>&1
	@! grep -h "simulation failed" build/mode_cold/spec/mode/*/command.log build/mode_cold/spec/mode/*/run.log 2>/dev/null
	@test $$(ls -d build/mode_cold/spec/mode/*/ 2>/dev/null | wc -l) -eq 11 || { echo "mode-cold-samples: expected 11 runs in build/mode_cold"; exit 1; }
	@for run in build/mode_cold/spec/mode/*/; do \
	  figures=$$(grep -h '^rejection_db = \|^amplitude_v = ' $$run/run.log 2>/dev/null); \
	  test $$(echo "$$figures" | grep -c ' = ') -eq 2 || { echo "$$run: no rejection or amplitude printed"; exit 1; }; \
	  echo "$$run: $$(echo "$$figures" | tr '\n' ' ')"; \
	done

# typical-corner lock and model runs and their plots
# signoff sim judges every model row at typical, although the model bench runs the decks of the slow-only
# rows at slow alone, so its verdict on the model is dropped and the run's own log decides.
lock: build
	signoff sim $(CONFIG) loop --corner tt
	-signoff sim $(CONFIG) model --corner tt
	@! grep -q "simulation failed" $(MODEL_RUN)/command.log
	@grep -q "^model_wall_s = " $(MODEL_RUN)/command.log
	$(MAKE) plots

# tuning curves, lock transient and phase noise by source, from the last typical-corner runs
# After make signoff, point at its runs: LOCK_RUN=build/signoff/spremo/spec/loop/tt MODEL_RUN=build/signoff/spremo/spec/model/tt
plots:
	$(PYTHON) scripts/plots.py $(LOCK_RUN) $(MODEL_RUN) doc/plots
	$(PYTHON) scripts/plot_noise.py $(MODEL_RUN) --out doc/plots/phase_noise_tt.png

# the loop with one behavioural block at a time swapped for transistors, on the models of the last lock run
swaps: build
	SPICE_USERINIT_DIR=build/signoff/spremo.sim.loop/spice $(PYTHON) scripts/characterise.py swaps --corner tt \
	  --header $(LOCK_RUN)/header.spice --netlist $(LOCK_RUN)/cells.spice --dir build/swaps --vdd 1.2

# the tail-current deck alone at one corner, for example make tail-noise CORNER=slow
# They run on the models and cells that a run of the filter bench (a few seconds) writes for the corner,
# and are kept in build/tail/. It runs in both modes at its own band codes and control
# voltages, near the typical lock point.
TAIL_DIR := build/tail/$(CORNER)
TAIL_MODELS := $(TAIL_DIR)/models/spec/loop/$(CORNER)
TAIL_INIT := $(CURDIR)/$(TAIL_DIR)/models/spice

tail-models: build
	rm -rf $(TAIL_DIR)
	mkdir -p $(TAIL_DIR)
	-SPREMO_BLOCK=lf_ac signoff sim $(CONFIG) loop --corner $(CORNER) --out $(TAIL_DIR)/models > $(TAIL_DIR)/models.log 2>&1
	@test -s $(TAIL_MODELS)/cells.spice || { echo "tail: no models for $(CORNER), see $(TAIL_DIR)/models.log"; exit 1; }

tail-noise: tail-models
	SPICE_USERINIT_DIR=$(TAIL_INIT) $(PYTHON) scripts/noise_runs.py --tail --corner $(CORNER) \
	  --header $(TAIL_MODELS)/header.spice --netlist $(TAIL_MODELS)/cells.spice --dir $(TAIL_DIR)/noise \
	  --vdd $$(sed -n 's/^\.param vdd=//p' $(TAIL_MODELS)/header.spice)

# loop runs from the pump's top at one corner (slow unless RAIL_CORNER says otherwise), logged in build/rail/
# rail-pullout runs the whole PLL at code 0 in even mode from both detector starts. rail-recovery compares
# the model with those runs and with a run at the target code, then runs the model's recovery to lock.
# signoff composes the corner's models and cells; its verdict on the loop rows is dropped.
RAIL_CORNER ?= slow
RAIL_DIR = build/rail/$(RAIL_CORNER)
RAIL_NETLIST = $(RAIL_DIR)/netlist/spec/loop/$(RAIL_CORNER)
RAIL_RUN = SPICE_USERINIT_DIR=$(CURDIR)/$(RAIL_DIR)/netlist/spice SPREMO_WORKERS=2 $(PYTHON) scripts/rail.py $(1) \
  --corner $(RAIL_CORNER) --header $(RAIL_NETLIST)/header.spice --netlist $(RAIL_NETLIST)/cells.spice --dir $(RAIL_DIR)

rail-netlist: build
	mkdir -p $(RAIL_DIR)
	-SPREMO_BLOCK=lf_ac signoff sim $(CONFIG) loop --corner $(RAIL_CORNER) --out $(RAIL_DIR)/netlist > $(RAIL_DIR)/netlist.log 2>&1
	@test -s $(RAIL_NETLIST)/header.spice -a -s $(RAIL_NETLIST)/cells.spice || \
	  { echo "rail-netlist: signoff wrote no header or cells, see $(RAIL_DIR)/netlist.log"; exit 1; }

rail-pullout: rail-netlist
	@$(call RAIL_RUN,pullout) > $(RAIL_DIR)/pullout.log 2>&1; status=$$?; cat $(RAIL_DIR)/pullout.log; exit $$status

rail-recovery: rail-netlist
	@test -s $(RAIL_DIR)/rail_feedback/run.dat -a -s $(RAIL_DIR)/rail_free/run.dat || $(MAKE) --no-print-directory rail-pullout
	@$(call RAIL_RUN,recovery) > $(RAIL_DIR)/recovery.log 2>&1; status=$$?; cat $(RAIL_DIR)/recovery.log; exit $$status

# unit tests of the measurement code and the model
test:
	$(PYTHON) -m pytest -q tests

# lint and synthesis of the control logic
LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
lint:
	verilator --lint-only -Wall --top-module spremo_ctrl rtl/*.sv
	yosys -q -p "read_liberty -lib $(LIBERTY); read_slang rtl/*.sv --top spremo_ctrl; \
	  synth -top spremo_ctrl -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean; check -assert; stat -liberty $(LIBERTY)"

# the logic bench alone
logic:
	$(PYTHON) tests/logic/run.py

# the logic bench's oscillator tables, from the tuning bench at each corner and at the far temperature
# for the drift, with each table's band codes compared with the bench's; make -j2 runs two benches at once
# A bench log is remade when a circuit, the bench or its runner changes, and make -B tuning-tables remakes all.
# The loop rows go unmeasured, so signoff's verdict is dropped and the generator reads the bench's own log.
TUNING_DIR := build/tuning
TUNING_AT_tt := --corner tt
TUNING_AT_slow := --corner slow
TUNING_AT_fast := --corner fast
TUNING_AT_slowcold := --corner slow --at temp=-40
TUNING_AT_fasthot := --corner fast --at temp=125
TUNING_LOGS := $(foreach run,tt slow fast slowcold fasthot,$(TUNING_DIR)/$(run).log)

tuning-tables: $(TUNING_LOGS) scripts/tuning_table.py
	status=0; \
	$(PYTHON) scripts/tuning_table.py $(TUNING_DIR)/tt.log tt || status=1; \
	$(PYTHON) scripts/tuning_table.py $(TUNING_DIR)/slow.log slow \
	  --drift-log $(TUNING_DIR)/slowcold.log --drift-corner slowcold || status=1; \
	$(PYTHON) scripts/tuning_table.py $(TUNING_DIR)/fast.log fast \
	  --drift-log $(TUNING_DIR)/fasthot.log --drift-corner fasthot || status=1; \
	exit $$status

TUNING_INPUTS := $(OSDI) $(EXTRACTED) $(wildcard circuits/*.sp circuits/levels/*.sp) benches/vco_tune.sp \
  scripts/spice.py scripts/characterise.py $(CONFIG)

$(TUNING_DIR)/%.log: $(TUNING_INPUTS)
	mkdir -p $(TUNING_DIR)
	rm -f $@
	-SPREMO_BLOCK=vco_tune signoff sim $(CONFIG) loop $(TUNING_AT_$*) --out $(TUNING_DIR)/$* > $(TUNING_DIR)/$*.signoff.log 2>&1
	@! grep -h "simulation failed" $(TUNING_DIR)/$*/spec/loop/*/command.log
	cp $(TUNING_DIR)/$*/spec/loop/*/vco_tune/run.log $@

# what continuous integration runs
check:
	@for target in build test lint signoff; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$target || exit 1; \
	  echo "check: make $$target took $$(( $$(date +%s) - start )) s"; \
	done

signoff: build
	@for config in signoff/spremo_tank_switch.toml $(CONFIG); do \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "signoff: $$config took $$(( $$(date +%s) - start )) s"; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
