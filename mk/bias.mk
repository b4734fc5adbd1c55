# CML_BIAS layout, drawn by klayout.db
PYTHON ?= .venv/bin/python
KLAYOUT ?= klayout
BIAS_WORK ?= build/bias

FALLBACK += CML_BIAS
FALLBACK_REASON_CML_BIAS := it holds a kit rppd resistor, which lclayout cannot draw

BIAS_SOURCES := swingport/draw.py swingport/bias_layout.py swingport/template.py swingport/rules.py tech/rules.toml

.PHONY: bias-layout bias-test

# Draw the cell from its schematic; the rppd comes from the kit's PCell
build/gds/CML_BIAS.gds: cells/CML_BIAS.spice $(BIAS_SOURCES)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m swingport.bias_layout --netlist $< --out $@ --work $(BIAS_WORK) --klayout $(KLAYOUT)

bias-layout: build/gds/CML_BIAS.gds

bias-test:
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests/test_draw.py
