# swing-port library build
SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := .venv
LCLAYOUT_VENV := .venv-lclayout
PYTHON := $(VENV)/bin/python
LCLAYOUT := $(LCLAYOUT_VENV)/bin/lclayout
export PYTHONPATH := $(CURDIR)
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := CML_BIAS CML_BUF_1 CML_BUF_2

.PHONY: all setup library lef views layout-scan test pytest signoff clean
all: library

# Create the two Python environments
setup: $(VENV)/.done $(LCLAYOUT_VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(LCLAYOUT_VENV)/.done: requirements-lclayout.txt
	$(PYTHON_BASE) -m venv $(LCLAYOUT_VENV)
	$(LCLAYOUT_VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements-lclayout.txt
	touch $@

include $(wildcard mk/*.mk)

# Build every cell and its abstract
library: setup $(foreach cell,$(CELLS),build/gds/$(cell).gds) lef fallback

lef: $(foreach cell,$(CELLS),build/lef/$(cell).lef)

build/lef/%.lef: build/gds/%.gds cells/%.spice swingport/lef.py | setup
	$(PYTHON) -m swingport.lef $< $* $@

# Scan every layout and committed abstract for the row and pin conventions
layout-scan: $(foreach cell,$(CELLS),build/gds/$(cell).gds) | setup
	$(PYTHON) -m swingport.layoutscan $^ $(foreach cell,$(CELLS),lef/$(cell).lef)

# Copy the rebuilt abstracts over the committed ones
views: lef
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/

# Time one stage of the test run
define stage
	@start=$$(date +%s); echo "=== stage $(1)"; $(2) && echo "=== stage $(1) took $$(( $$(date +%s) - start )) s"
endef

# Build the library and the routed block, run the project's tests, then the sign-off
test: setup
	$(call stage,library,$(MAKE) --no-print-directory library)
	$(call stage,block,$(MAKE) --no-print-directory block)
	$(call stage,pytest,$(MAKE) --no-print-directory pytest)
	$(call stage,signoff,$(MAKE) --no-print-directory signoff)

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: library block
	signoff run signoff/cml.toml

clean:
	rm -rf build
