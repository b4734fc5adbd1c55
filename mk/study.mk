# Device study: two-port sweeps and buffer chains beside the kit's buffer
PYTHON ?= .venv/bin/python
STUDY_JOBS ?= $(shell nproc)
STUDY_RUN := PYTHONPATH=$(CURDIR)

.PHONY: study study-plots study-test

# Extract CML_BUF_1 for its wiring, run every sweep, then plot; about half an hour on 8 cores
study: library
	signoff extract signoff/cml.toml CML_BUF_1
	$(STUDY_RUN) $(PYTHON) -m swingport.study --jobs $(STUDY_JOBS)
	$(STUDY_RUN) $(PYTHON) -m swingport.studyplot

study-plots:
	$(STUDY_RUN) $(PYTHON) -m swingport.studyplot

study-test:
	$(STUDY_RUN) $(PYTHON) -m pytest -q tests/test_twoport.py tests/test_eye.py tests/test_study.py
