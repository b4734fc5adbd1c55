# Operating-point studies: load, feasibility, bias mismatch, finger count
PYTHON ?= .venv/bin/python
OPPOINT_RUN := PYTHONPATH=$(CURDIR)

.PHONY: oppoint

# Rewrite the operating-point CSV files in study/ (about 35 minutes on 8 cores)
oppoint: setup
	$(OPPOINT_RUN) $(PYTHON) -m swingport.loadstudy --jobs 2
	$(OPPOINT_RUN) $(PYTHON) -m swingport.biasmm --jobs 2
	$(OPPOINT_RUN) $(PYTHON) -m swingport.oppoint --jobs 2
	$(OPPOINT_RUN) $(PYTHON) -m swingport.feasibility --jobs 3
