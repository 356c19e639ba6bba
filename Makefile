SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/strobe_dll.toml
CORNER ?= tt_0p70v_25c
BENCH ?= line
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup loop loop-direct bench test pytest signoff plots interp-plot model-plot clean

all: setup loop-direct plots

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop-$(CORNER)

loop-direct: setup
	signoff sim $(CONFIG) loop_direct --corner $(CORNER) --out build/signoff/loop_direct

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots: setup
	$(PYTHON) -m strobe_dll.plots build/signoff/loop_direct doc/plots

interp-plot: setup
	signoff sim $(CONFIG) interp --corner $(CORNER) --out build/signoff/interp
	$(PYTHON) -m strobe_dll.plots --interp build/signoff/interp doc/plots

model-plot: setup
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/signoff/model
	$(PYTHON) -m strobe_dll.plots --model build/signoff/model doc/plots

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	@echo "CPU of each run (the cpu_s figure that each command bench prints):"
	@$(PYTHON) -m strobe_dll.cpu_table build/signoff/strobe_dll

test: pytest signoff

clean:
	rm -rf build
