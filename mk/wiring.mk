# Strap model and wiring tables of the extracted cells
PYTHON ?= .venv/bin/python
WIRING_RUN := PYTHONPATH=$(CURDIR)
WIRING_CELLS := CML_BUF_1 CML_BUF_2 CML_BIAS

.PHONY: wiring strap-model wiring-test

# Extract the three cells, then write doc/wiring/CELL.rst from their netlists (about 20 s on 2 cores)
wiring: $(foreach cell,$(WIRING_CELLS),build/gds/$(cell).gds) | setup
	signoff extract signoff/cml.toml $(WIRING_CELLS)
	$(WIRING_RUN) $(PYTHON) -m swingport.wiring $(WIRING_CELLS)

# Extract the strap test structures and write study/strap_model.csv and study/pin_budget.csv (about 15 s)
strap-model: build/lclayout/CML_BUF_1_slice.gds build/lclayout/CML_BUF_2_slice.gds | setup
	$(WIRING_RUN) $(PYTHON) -m swingport.strapmodel

wiring-test:
	$(WIRING_RUN) $(PYTHON) -m pytest -q tests/test_strapmodel.py tests/test_wiring.py
