SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/strobe_dll.toml
CORNER ?= tt_0p70v_25c
BENCH ?= line
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup whole-lock relock loop loop-direct flow bench test pytest signoff plots interp-plot noise-plot model-plot wire-loads \
	tuning-curves crossings logic-cases margins clean

all: setup whole-lock

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

# the whole loop on transistors at tt and 3.2 GHz from reset to the lock flag, and through standby and a
# 2 % WCK step to relock, each with its plot
whole-lock: setup
	signoff sim $(CONFIG) whole_lock --corner tt_0p70v_25c --out build/signoff/whole_lock
	$(PYTHON) -m strobe_dll.plots --whole build/signoff/whole_lock doc/plots

relock: setup
	signoff sim $(CONFIG) whole_relock --corner tt_0p70v_25c --out build/signoff/whole_relock
	$(PYTHON) -m strobe_dll.plots --whole build/signoff/whole_relock doc/plots

loop-direct: setup
	signoff sim $(CONFIG) loop_direct --corner $(CORNER) --out build/signoff/loop_direct

flow: setup
	signoff sim $(CONFIG) flow --corner tt_0p70v_25c --out build/signoff/flow

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: setup
	$(PYTHON) -m strobe_dll.plots build/signoff/loop_direct doc/plots

interp-plot: setup
	signoff sim $(CONFIG) interp --corner $(CORNER) --out build/signoff/interp
	$(PYTHON) -m strobe_dll.plots --interp build/signoff/interp doc/plots

noise-plot: setup
	signoff sim $(CONFIG) noise --corner tt_0p70v_25c --out build/signoff/noise
	$(PYTHON) -m strobe_dll.plots --noise build/signoff/noise doc/plots

# the model's lock from reset at 2.4 GHz (model bench) and at 3.2 GHz (the loop bench's model runs)
model-plot: setup
	signoff sim $(CONFIG) model loop --corner $(CORNER) --out build/signoff/model
	$(PYTHON) -m strobe_dll.plots --model build/signoff/model doc/plots

# every row's bench at every corner with the estimated wire loads alone and with the doubled ones
ROW_BENCHES := acquisition loop model line_mismatch line interp bbpd div8 code_reg slave_reset ripple insertion
WIRE_RUN := build/signoff/wire-loads
REVISION = $(shell git describe --always --dirty)

wire-loads: setup
	signoff sim $(CONFIG) $(ROW_BENCHES) --at wire_factor=1,2 --out $(WIRE_RUN) | tee $(WIRE_RUN).log
	$(PYTHON) -m strobe_dll.wire_table $(CONFIG) $(WIRE_RUN)/spec/values.csv \
	  "make wire-loads at $(REVISION) (signoff sim of every row's bench, --at wire_factor=1,2)" $(ROW_BENCHES) > $(WIRE_RUN).rst
	mv $(WIRE_RUN).rst doc/wire_loads.rst
	$(PYTHON) -m strobe_dll.plots --interp-steps $(WIRE_RUN) doc/plots

tuning-curves: setup
	signoff sim $(CONFIG) logic_blocks --corner tt_0p70v_25c,ss_0p665v_110c,ff_0p735v_m40c \
	  --at wire_factor=1,2 --out build/signoff/tuning
	$(PYTHON) -m strobe_dll.plots --tuning build/signoff/tuning doc/plots

# block data of every band at the three corners for the logic bench, stamped with the hash of the cells,
# decks, table builder and code map they came from
LOGIC_CORNERS := tt_0p70v_25c,ss_0p665v_110c,ff_0p735v_m40c
LOGIC_RUN := build/signoff/logic-blocks

logic-cases: setup
	mkdir -p build/signoff; set -o pipefail; signoff sim $(CONFIG) logic_blocks --corner $(LOGIC_CORNERS) -j 3 --out $(LOGIC_RUN) \
	  | tee $(LOGIC_RUN).log
	$(PYTHON) tests/gen_logic_cases.py $(LOGIC_RUN) "make logic-cases at $(REVISION)"

# each block's shortest bench at the crossings of the ranges, outside CI; the strobe buffer runs inside line and interp
CROSSING_BENCHES := line interp bbpd div8 code_reg insertion
CROSSINGS := slow_cold fast_hot_low_supply slow_light_passives fast_heavy_passives
CROSSING_slow_cold := --corner ss_0p665v_110c --at temp=-40
CROSSING_fast_hot_low_supply := --corner ff_0p735v_m40c --at vdd=0.665 --at temp=110
CROSSING_slow_light_passives := --corner ss_0p665v_110c --at cscale=0.8
CROSSING_fast_heavy_passives := --corner ff_0p735v_m40c --at cscale=1.2

crossings: setup
	$(foreach name,$(CROSSINGS),signoff sim $(CONFIG) $(CROSSING_BENCHES) $(CROSSING_$(name)) \
	  --out build/signoff/crossings/$(name) > build/signoff/crossings-$(name).log 2>&1; \
	  mv build/signoff/crossings-$(name).log build/signoff/crossings/$(name)/sim.log;)
	$(PYTHON) -m strobe_dll.crossing_table $(CONFIG) \
	  "make crossings at $(REVISION) (signoff sim of $(CROSSING_BENCHES))" \
	  $(foreach name,$(CROSSINGS),$(name)=build/signoff/crossings/$(name)) > build/signoff/crossings.rst
	mv build/signoff/crossings.rst doc/crossings.rst

pytest: setup
	$(PYTHON) -m pytest -q tests

# every row's figure and margin, the characteristics and both strobe edges over the sweep from the last
# signoff run, for the datasheet
margins: setup
	$(PYTHON) -m strobe_dll.margin_table $(CONFIG) build/signoff/strobe_dll/spec/values.csv \
	  "signoff run in the CI run at $(REVISION) (make test)" > build/signoff/margins.rst
	mv build/signoff/margins.rst doc/margins.rst
	$(PYTHON) -m strobe_dll.characteristics $(CONFIG) build/signoff/strobe_dll/spec \
	  "signoff run in the CI run at $(REVISION) (make test)" > build/signoff/characteristics.rst
	mv build/signoff/characteristics.rst doc/characteristics.rst
	$(PYTHON) -m strobe_dll.sweep_table build/signoff/strobe_dll/spec/logic/tt_0p70v_25c/logic_bench/sweep.jsonl \
	  "logic bench in the CI run at $(REVISION) (make test)" > build/signoff/sweep_edges.rst
	mv build/signoff/sweep_edges.rst doc/sweep_edges.rst

signoff: setup
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@echo "CPU of each run (the cpu_s figure that each command bench prints):"
	@$(PYTHON) -m strobe_dll.cpu_table build/signoff/strobe_dll

test: pytest signoff

clean:
	rm -rf build
