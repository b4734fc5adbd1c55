# Slice-based cell layouts: lclayout slices arrayed and finished by klayout.db
PYTHON ?= .venv/bin/python
LCLAYOUT ?= .venv-lclayout/bin/lclayout
LCLAYOUT_TIME_LIMIT ?= 300
LAYOUT_RUN := PYTHONPATH=$(CURDIR)

SLICE_CELLS := CML_BUF_1 CML_BUF_2
SLICE_GDS := $(foreach cell,$(SLICE_CELLS),build/gds/$(cell).gds)
SLICE_NETLISTS := $(foreach cell,$(SLICE_CELLS),build/lclayout/$(cell)_slice.sp)
SLICE_LAYOUTS := $(foreach cell,$(SLICE_CELLS),build/lclayout/$(cell)_slice.gds)
LCLAYOUT_TECH := tech/lclayout_sg13g2.py
FALLBACK_LIST := build/fallback.txt
PCELL_DIR := build/lclayout/pcell

.PHONY: layout fallback layout-test

layout: $(SLICE_GDS) fallback

# Generate the lclayout technology file from the rule table
$(LCLAYOUT_TECH): tech/rules.toml tech/sizing.toml swingport/techgen.py swingport/rules.py swingport/template.py
	$(LAYOUT_RUN) $(PYTHON) -m swingport.techgen

# Write each unit slice netlist and check lclayout reads it as the schematic
$(SLICE_NETLISTS): build/lclayout/%_slice.sp: cells/%.spice tech/sizing.toml swingport/slicenet.py
	$(LAYOUT_RUN) $(PYTHON) -m swingport.slicenet $*

# Lay out each slice, reusing the committed placement in cells/placements
$(SLICE_LAYOUTS): build/lclayout/%_slice.gds: build/lclayout/%_slice.sp $(LCLAYOUT_TECH) swingport/slice.py
	$(LAYOUT_RUN) $(PYTHON) -m swingport.slice $* --lclayout $(LCLAYOUT) --time-limit $(LCLAYOUT_TIME_LIMIT)

# Array the slices and finish the cells, drawing the load resistors from the kit's PCell
$(SLICE_GDS): build/gds/%.gds: build/lclayout/%_slice.gds cells/%.spice swingport/finish.py swingport/draw.py swingport/techgen.py swingport/template.py tech/rules.toml tech/sizing.toml
	$(LAYOUT_RUN) $(PYTHON) -m swingport.finish $* --pcell-dir $(PCELL_DIR)

# Write the list of cells that klayout.db draws whole
fallback:
	$(LAYOUT_RUN) $(PYTHON) -m swingport.finish --fallback-list $(FALLBACK_LIST) \
		$(foreach cell,$(FALLBACK),--fallback "$(cell)=$(FALLBACK_REASON_$(cell))")

layout-test:
	$(LAYOUT_RUN) $(PYTHON) -m pytest -q tests/test_rules.py tests/test_techgen.py tests/test_slicenet.py tests/test_slice.py tests/test_finish.py
