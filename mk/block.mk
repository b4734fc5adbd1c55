# Central block: OpenROAD place and route of the row cells
PYTHON ?= .venv/bin/python
OPENROAD ?= openroad
BLOCK_CELLS := CML_BIAS CML_BUF_1 CML_BUF_2
BLOCK_VIEWS := $(foreach cell,$(BLOCK_CELLS),lef/$(cell).lef build/gds/$(cell).gds)
BLOCK_SOURCES := block/central.v block/central.tcl block/gds.py

.PHONY: block block-stress block-test

# Regenerate the committed netlist when its generator changes
block/central.v: block/central.py
	$(PYTHON) block/central.py --out $@

# Place and route at 55% utilisation, then write the GDS
build/block/central.gds: $(BLOCK_VIEWS) $(BLOCK_SOURCES) | setup
	@mkdir -p build/block
	@start=$$(date +%s); echo "=== block: place and route in build/block"; \
	BLOCK_OUT=build/block $(OPENROAD) -exit block/central.tcl > build/block/openroad.log 2>&1 \
		|| { tail -20 build/block/openroad.log; echo "openroad failed; see build/block/openroad.log"; exit 1; }; \
	grep -E "^=== block|^core |^instances |^detailed route violations " build/block/openroad.log; \
	echo "=== block: place and route took $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); PYTHONPATH=$(CURDIR) $(PYTHON) block/gds.py --def build/block/central.def --out $@ && \
	echo "=== block: GDS took $$(( $$(date +%s) - start )) s"

# Fail on a routing violation or a changed netlist
block: build/block/central.gds
	PYTHONPATH=$(CURDIR) $(PYTHON) -m swingport.netcompare block/central.v build/block/central.v
	PYTHONPATH=$(CURDIR) $(PYTHON) -m swingport.netcompare block/central.v build/block/central.def
	@count=$$(sed -n 's/^detailed route violations //p' build/block/openroad.log); \
	if [ "$$count" != "0" ]; then echo "block: $${count:-an unknown number of} routing violations, listed in build/block/central.drc"; exit 1; fi; \
	echo "block: no routing violation"

# The netlist test on the routed block, after make block
block-test: block
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -m block tests/test_netcompare.py

# The same block at 80% utilisation, kept for the record and never a gate
block-stress: $(BLOCK_VIEWS) $(BLOCK_SOURCES) | setup
	@mkdir -p build/block-stress
	@start=$$(date +%s); echo "=== block-stress: place and route in build/block-stress"; \
	BLOCK_OUT=build/block-stress BLOCK_UTILISATION=0.80 BLOCK_DENSITY=0.85 \
		$(OPENROAD) -exit block/central.tcl > build/block-stress/openroad.log 2>&1; status=$$?; \
	grep -E "^=== block|^core |^instances |^detailed route violations |ERROR" build/block-stress/openroad.log; \
	echo "=== block-stress: openroad ended with status $$status after $$(( $$(date +%s) - start )) s"
	-PYTHONPATH=$(CURDIR) $(PYTHON) -m swingport.netcompare block/central.v build/block-stress/central.def
