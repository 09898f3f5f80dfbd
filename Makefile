# ==============================================================================
# Makefile -- Riolt tripler: environment, tests and sign-off
# ==============================================================================
VENV      := build/venv
PYTHON    := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv layout lock24 unit centroid signoff check crossings cputable clean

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
# Main job: locked at 24.0 GHz, typical corner
# ------------------------------------------------------------------------------
lock24: venv
	signoff sim signoff/riolt.toml lock24 --corner tt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit: venv layout
	$(PYTHON) -m pytest -q tests

centroid: venv
	$(PYTHON) -m pytest -q tests/test_centroid.py

signoff: venv layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

check: unit signoff

# ------------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ------------------------------------------------------------------------------
crossings: venv layout
	$(PYTHON) doc/crossings.py

# ------------------------------------------------------------------------------
# CPU time of one run of each bench, kept in doc/cpu_table.csv
# ------------------------------------------------------------------------------
cputable: venv layout
	$(PYTHON) doc/cpu_table.py

clean:
	rm -rf build
