# ==============================================================================
# Makefile -- Riolt tripler: environment, tests and sign-off
# ==============================================================================
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
MODEL     := build/model/riolt_ilft.osdi
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# No more simulators at once than cores. A command bench of POOLED runs up to
# RIOLT_JOBS simulators of its own, so signoff run takes fewer jobs there.
CORES     := $(shell nproc)
export RIOLT_JOBS := $(shell n=$(CORES); echo $$(( n < 4 ? n : 4 )))
POOLED    := signoff/riolt.toml

.PHONY: all venv layout wires schematic model lock24 unit centroid signoff check crossings lockpower rccheck plots cputable clean

all: venv

# ------------------------------------------------------------------------------
# Python environment of the measurement package
# ------------------------------------------------------------------------------
$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# ------------------------------------------------------------------------------
# Layout of the four HBT blocks, GDS under build/gds
# ------------------------------------------------------------------------------
layout:
	$(PYTHON_EXE) layout/riolt_core.py

# ------------------------------------------------------------------------------
# Wire loads of the drawn blocks, and their schematics with them
# ------------------------------------------------------------------------------
# design/wires holds the loads that schematic runs use. signoff/riolt_schematic.toml
# checks them against build/wires, which this rewrites from the extraction.
wires: venv layout
	rm -rf build/extracted build/wires
	signoff extract signoff/riolt.toml
	$(PYTHON) layout/wire_loads.py extract build/extracted build/wires

schematic: venv
	$(PYTHON) layout/wire_loads.py splice design/wires build/schematic

# ------------------------------------------------------------------------------
# Verilog-A model, compiled for ngspice
# ------------------------------------------------------------------------------
$(MODEL): model/riolt_ilft.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(MODEL)

# ------------------------------------------------------------------------------
# Main job: locked at 24.0 GHz, typical corner
# ------------------------------------------------------------------------------
lock24: venv model
	signoff sim signoff/riolt.toml lock24 --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit: venv layout model
	$(PYTHON) -m pytest -q tests

centroid: venv
	$(PYTHON) -m pytest -q tests/test_centroid.py

signoff: venv layout wires schematic model
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  jobs=$(CORES); \
	  case " $(POOLED) " in *" $$config "*) jobs=$$(( $(CORES) / $(RIOLT_JOBS) ));; esac; \
	  echo "signoff run -j $$jobs $$config"; \
	  signoff run -j $$jobs $$config || exit 1; \
	done

check: unit signoff

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
crossings: venv layout model
	$(PYTHON) doc/crossings.py

# ------------------------------------------------------------------------------
# Lock range against input power, model and transistors, outside CI
# ------------------------------------------------------------------------------
lockpower: venv layout model
	$(PYTHON) doc/lockpower.py

# ------------------------------------------------------------------------------
# Whole-core figures on capacitance against RC extraction, outside CI
# ------------------------------------------------------------------------------
rccheck: venv layout model
	$(PYTHON) doc/rc_check.py

# ------------------------------------------------------------------------------
# Datasheet plots from a whole sign-off run and the lock range table
# ------------------------------------------------------------------------------
# RUN names the sign-off run in the plots' footers, e.g. RUN="commit 13bcda9"
plots: venv
	$(PYTHON) doc/plots.py --run-name "$(RUN)"

# ------------------------------------------------------------------------------
# CPU time of one run of each bench, kept in doc/cpu_table.csv
# ------------------------------------------------------------------------------
cputable: venv layout schematic model
	$(PYTHON) doc/cpu_table.py

clean:
	rm -rf build
