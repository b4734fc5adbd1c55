# ngspice benches of the bias and the buffers
PYTHON ?= .venv/bin/python
BENCH_RUN := PYTHONPATH=$(CURDIR)

.PHONY: bias-dc review-cases bench-test

# DC test of CML_BIAS driving CML_BUF_1, at tt and ss
bias-dc:
	$(BENCH_RUN) $(PYTHON) -m swingport.bias_dc tt ss

# Runs behind doc/notes/review_cases.md, about two minutes
review-cases:
	$(BENCH_RUN) $(PYTHON) -m swingport.sim benches/review_cases.toml

bench-test:
	$(BENCH_RUN) $(PYTHON) -m pytest -q tests/test_sim.py tests/test_bias_dc.py tests/test_netlists.py
