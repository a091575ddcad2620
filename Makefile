# DOLEM: `make` characterises, fits, writes and merges; `make check` runs the tests, `make`,
# signoff and the project's own gates, and prints signoff/pending.
SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# One ngspice thread per run, as many runs as cores.
MAKEFLAGS += -j$(shell nproc) --output-sync=target
PYTHON311 ?= $(shell command -v python3.11 2>/dev/null)
VENV := .venv
PY := $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

# What this release builds (the rest stands in signoff/pending).
LIB := sky130_fd_sc_hd
VARIANT := plain
CORNER := tt_025C_1v80
CELLS := inv_1 nand3_1 a21oi_2 inv_8
CONFIG := signoff/sky130hd.toml

RUNS := build/runs/$(LIB)/$(VARIANT)/$(CORNER)
MODELS := build/models/$(LIB)/$(VARIANT)/$(CORNER)
MERGED := build/liberty/dolem_$(LIB)_$(VARIANT)__$(CORNER).lib
REPORT := reports/$(LIB)/$(VARIANT)/$(CORNER).md
SAMPLES := liberty/$(LIB)/$(VARIANT)/$(CORNER)
# What a simulation depends on; the fit, gates and Liberty depend on all of dolem/.
SIM_SOURCES := $(addprefix dolem/,kits.py header.py netlist.py logic.py lef.py decks.py spice.py measure.py points.py table.py flow.py) \
	$(wildcard decks/*.j2) signoff/sky130hd.limits.toml
SOURCES := $(wildcard dolem/*.py) $(wildcard decks/*.j2) spec/acceptance.toml

.PHONY: all check test gates signoff pending-check samples report clean
all: $(MERGED) $(REPORT)

$(VENV)/done: pyproject.toml
	test -n "$(PYTHON311)" || { echo "make: python3.11 is not installed"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e .
	touch $@

# One ngspice process per cell and corner; each cell its own run folder.
$(RUNS)/%/measure.csv: $(VENV)/done $(SIM_SOURCES)
	$(PY) -m dolem.cli simulate $(LIB) $(VARIANT) $(CORNER) $*

# alpha, tau and p_inv need every cell of the corner; the fit itself is seconds.
$(MODELS)/corner.json: $(foreach c,$(CELLS),$(RUNS)/$(c)/measure.csv) $(SOURCES)
	$(PY) -m dolem.cli fit $(LIB) $(VARIANT) $(CORNER) $(CELLS)

$(MERGED): $(MODELS)/corner.json
	$(PY) -m dolem.cli merge $(LIB) $(VARIANT) $(CORNER) $(CELLS)

$(REPORT): $(MERGED) dolem/report.py
	mkdir -p $(dir $@)
	$(PY) -m dolem.report $(LIB) $(VARIANT) $(CORNER) $(CELLS) > $@.tmp
	mv $@.tmp $@

# Committed Liberty samples, held to the build by signoff's [[rebuilt]].
samples: $(MERGED)
	mkdir -p $(SAMPLES)
	rm -f $(SAMPLES)/*.lib
	cp build/lib/$(LIB)/$(VARIANT)/$(CORNER)/*.lib $(SAMPLES)/

test: $(VENV)/done
	$(PY) -m pytest -q

# The project's own gates: a cell that missed stands in signoff/pending with its error,
# a cell in the library passed, and no pending row names an accuracy gate.
gates: $(MERGED)
	$(PY) -m dolem.cli gates $(LIB) $(VARIANT) $(CORNER) $(CELLS)

signoff: $(MERGED)
	signoff run $(CONFIG) | tee build/signoff-$(notdir $(CONFIG:.toml=)).txt
	tail -n 1 build/signoff-$(notdir $(CONFIG:.toml=)).txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending-check: $(VENV)/done
	echo "signoff/pending:"
	cat signoff/pending
	$(PY) -m dolem.cli pending signoff/pending

check: test all gates signoff pending-check

clean:
	rm -rf build

# The form study (review R1, reports/forms.md): dense sweeps of the cells and corners the
# forms in dolem/mle.py and the fit design in dolem/points.py were chosen on, then the
# evidence. Not part of `make` or `make check`: run `make -j4 forms` when the forms or the
# design change (one ngspice thread per sweep, about a minute each).
STUDY := build/study/$(LIB)
STUDY_SWEEPS := $(foreach k,tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95,$(foreach c,inv_1 nand3_1 a21oi_2,$(STUDY)/$(k)/$(c)/sweep.csv)) \
	$(STUDY)/tt_025C_1v80/inv_8/sweep.csv

$(STUDY)/%/sweep.csv: $(VENV)/done $(SIM_SOURCES) dolem/study.py
	$(PY) -m dolem.study sweep $(LIB) $(*D) $(*F)

.PHONY: forms
forms: $(STUDY_SWEEPS)
	$(PY) -m dolem.study report
