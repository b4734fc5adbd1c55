# Central block: OpenROAD place and route of the row cells
PYTHON ?= .venv/bin/python
OPENROAD ?= openroad
BLOCK_CELLS := CML_BIAS CML_BUF_1 CML_BUF_2
BLOCK_VIEWS := $(foreach cell,$(BLOCK_CELLS),lef/$(cell).lef build/gds/$(cell).gds)
BLOCK_SOURCES := block/central.v block/central.tcl block/gds.py

.PHONY: block block-stress block-test block-probe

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

# A larger block (28 CML buffers and 60 kit cells at 65%) to probe routing, never a gate;
# only the router's violation count is read here (doc/block.rst gives a routed check of it)
block-probe: $(BLOCK_VIEWS) block/central.tcl block/central.py
	@mkdir -p build/block-probe
	$(PYTHON) block/central.py --out build/block-probe/probe.v --tree one:CML_BUF_1:2:4 --tree two:CML_BUF_2:3:3 --kit-pairs 30
	@start=$$(date +%s); BLOCK_OUT=build/block-probe BLOCK_VERILOG=build/block-probe/probe.v BLOCK_UTILISATION=0.65 \
		BLOCK_DENSITY=0.75 $(OPENROAD) -exit block/central.tcl > build/block-probe/openroad.log 2>&1; status=$$?; \
	grep -E "^core |^instances |^detailed route violations |ERROR" build/block-probe/openroad.log; \
	echo "=== block-probe: openroad ended with status $$status after $$(( $$(date +%s) - start )) s"
