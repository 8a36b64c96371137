# SOLWAY-LADDER
#   make        build the logic and run the whole-circuit function bench at typical
#   make test   what CI runs: build, the measurement scripts' tests, signoff, the pending list
#   make sim BENCH=gm CORNER=slow     one bench at one corner while designing (the extracted cell)
#   make crossings                    the benches at the crossings of the ranges (outside CI)
#   make layout                       draws the transconductor (build/layout/transconductor.gds)
#   make model                        builds the real-number model's benches (Verilator)
#   make records                      the model's records too long for CI (build/records)
#   make plots                        the datasheet's plots from a run and the records
SHELL  := /bin/bash
CONFIG := signoff/solway.toml
VENV   := build/venv
BENCH  ?= func
CORNER ?= tt

# The command benches run `python3`: take the pinned one.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all test unit signoff pending sim venv logic clean records plots

all: venv logic layout
	@echo "start tt func"
	@signoff sim $(CONFIG) func --corner tt && echo "end   tt func: done" || { echo "end   tt func: FAILED"; exit 1; }

venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	touch $@

# The test-mode counter as a d_cosim library (target `logic`).
include mk/logic.mk
include mk/crossings.mk

# The real-number model's benches (target `model`).
include mk/model.mk

# The drawn transconductor (targets `layout`, `layout-plot`).
include mk/layout.mk

unit: venv model logic
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# The drawn transconductor's own configuration runs as well, even when the filter's fails.
CELL_CONFIG := signoff/transconductor.toml

signoff: venv logic layout model
	@status=0; signoff run $(CELL_CONFIG) || status=1; signoff run $(CONFIG) || status=1; exit $$status

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

test: venv logic model unit signoff pending

sim: venv logic layout model
	@echo "start $(CORNER) $(BENCH)"
	@signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) && echo "end   $(CORNER) $(BENCH): done" \
	  || { echo "end   $(CORNER) $(BENCH): FAILED"; exit 1; }

clean:
	rm -rf build

# Records on the model, outside CI (README and the datasheet give their results).
PARAMS  ?= model/solway_model_tt.params
RECORDS := build/records
records: venv model
	$(VENV)/bin/python scripts/model_records.py $(PARAMS) $(RECORDS)

# The datasheet's plots: SPEC is a signoff run's spec folder, the records from `make records`.
SPEC ?= build/signoff/solway/spec
plots: venv layout-plot
	$(VENV)/bin/python scripts/plots.py $(SPEC) $(RECORDS) docs
