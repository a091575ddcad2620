# DOLEM
# `make` characterises, fits, gates, writes and merges under build/; `make check` runs the tests,
# `make`, signoff and the project's own checks, and prints signoff/pending.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

# one ngspice thread per run, as many runs as cores
MAKEFLAGS += -j$(shell nproc)
PYTHON311 ?= $(shell command -v python3.11 2>/dev/null)
VENV := .venv
PY ?= $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp

# what this release builds (the rest stands in signoff/pending)
LIB := sky130_fd_sc_hd
VARIANT := plain
CORNER := tt_025C_1v80
CELLS := inv_1 nand3_1 a21oi_2 inv_8 o211ai_1 mux2i_1 xnor2_1
CONFIG := signoff/sky130hd.toml

RUNS := build/runs/$(LIB)/$(VARIANT)/$(CORNER)
MODELS := build/models/$(LIB)/$(VARIANT)/$(CORNER)
MERGED := build/liberty/dolem_$(LIB)_$(VARIANT)__$(CORNER).lib
REPORT := build/reports/$(LIB)/$(VARIANT)/$(CORNER).md
COMMITTED_REPORT := reports/$(LIB)/$(VARIANT)/$(CORNER).md
SAMPLES := liberty/$(LIB)/$(VARIANT)/$(CORNER)
# what a simulation depends on; the fit, gates and Liberty depend on all of dolem/
SIM_SOURCES := $(addprefix dolem/,kits.py cell.py header.py netlist.py logic.py lef.py decks.py spice.py \
	measure.py points.py table.py flow.py liberty.py) $(wildcard decks/*.j2) signoff/sky130hd.limits.toml
SOURCES := $(wildcard dolem/*.py) $(wildcard decks/*.j2) spec/acceptance.toml

# Each step removes its outputs first and fails when it wrote none, so a stale file is never judged.
fresh = rm -f $(1)
written = for f in $(1); do test -s "$$f" || { echo "make: $$f was not written"; exit 1; }; done

.PHONY: all check test gates signoff rebuilt pending-check samples reports clean forms bench
all: $(MERGED) $(REPORT)

$(VENV)/done: pyproject.toml
	test -n "$(PYTHON311)" || { echo "make: python3.11 is not installed"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e .
	touch $@

# one ngspice process per cell and corner, each cell its own run folder
$(RUNS)/%/measure.csv: $(VENV)/done $(SIM_SOURCES)
	@$(call fresh,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)
	$(PY) -m dolem.cli simulate $(LIB) $(VARIANT) $(CORNER) $*
	@$(call written,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)

# alpha, tau and p_inv need every cell of the corner; the fit itself takes seconds
$(MODELS)/corner.json: $(foreach c,$(CELLS),$(RUNS)/$(c)/measure.csv) $(SOURCES)
	@$(call fresh,$@ $(foreach c,$(CELLS),$(MODELS)/$(c).json build/lib/$(LIB)/$(VARIANT)/$(CORNER)/$(c).lib))
	$(PY) -m dolem.cli fit $(LIB) $(VARIANT) $(CORNER) $(CELLS)
	@$(call written,$@ $(foreach c,$(CELLS),$(MODELS)/$(c).json))

$(MERGED): $(MODELS)/corner.json
	@$(call fresh,$@)
	$(PY) -m dolem.cli merge $(LIB) $(VARIANT) $(CORNER) $(CELLS)
	@$(call written,$@)

$(REPORT): $(MERGED) dolem/report.py
	@$(call fresh,$@)
	mkdir -p $(dir $@)
	$(PY) -m dolem.report render $(LIB) $(VARIANT) $(CORNER) $(CELLS) > $@.tmp
	mv $@.tmp $@
	@$(call written,$@)

# the committed report and Liberty samples, rewritten by these targets only
reports: $(REPORT)
	mkdir -p $(dir $(COMMITTED_REPORT))
	cp $(REPORT) $(COMMITTED_REPORT)

samples: $(MERGED)
	mkdir -p $(SAMPLES)
	rm -f $(SAMPLES)/*.lib
	cp build/lib/$(LIB)/$(VARIANT)/$(CORNER)/*.lib $(SAMPLES)/

test: $(VENV)/done
	$(PY) -m pytest -q

# the project's own gates: a cell that missed stands in signoff/pending with its error, a cell in
# the library passed, and no pending row names an accuracy gate
gates: $(MERGED)
	$(PY) -m dolem.cli gates $(LIB) $(VARIANT) $(CORNER) $(CELLS)

# the committed report held to the build (signoff's [[rebuilt]] holds the Liberty samples)
rebuilt: $(REPORT)
	$(PY) -m dolem.report compare $(COMMITTED_REPORT) $(REPORT)

signoff: $(MERGED)
	@$(call fresh,build/signoff-$(notdir $(CONFIG:.toml=)).txt)
	signoff run $(CONFIG) | tee build/signoff-$(notdir $(CONFIG:.toml=)).txt
	tail -n 1 build/signoff-$(notdir $(CONFIG:.toml=)).txt | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

pending-check: $(VENV)/done
	echo "signoff/pending:"
	cat signoff/pending
	$(PY) -m dolem.cli pending signoff/pending

check: test all gates rebuilt signoff pending-check

clean:
	rm -rf build

# The form study: dense sweeps of the cells and corners the forms in dolem/mle.py and the fit
# design in dolem/points.py were chosen on, then reports/forms.md. Not part of `make` or
# `make check`; run it when the forms or the design change (about a minute per sweep).
STUDY := build/study/$(LIB)
STUDY_SWEEPS := $(foreach k,tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95,$(foreach c,inv_1 nand3_1 a21oi_2,$(STUDY)/$(k)/$(c)/sweep.csv)) \
	$(STUDY)/tt_025C_1v80/inv_8/sweep.csv

$(STUDY)/%/sweep.csv: $(VENV)/done $(SIM_SOURCES) dolem/study.py
	@$(call fresh,$@)
	$(PY) -m dolem.study sweep $(LIB) $(*D) $(*F)
	@$(call written,$@)

forms: $(STUDY_SWEEPS)
	$(PY) -m dolem.study report

# The bench: transients, ngspice CPU and model load of the corner's cells, .ci/run on a clean clone of
# HEAD under taskset -c 0,1 and on all cores, and the projection to the release. Not part of `make
# check`; run it unpinned on an otherwise idle machine, after committing what it should measure.
bench: $(foreach c,$(CELLS),$(RUNS)/$(c)/measure.csv)
	mkdir -p reports
	$(PY) -m dolem.bench run $(LIB) $(VARIANT) $(CORNER) $(CELLS) > reports/bench.md.tmp
	mv reports/bench.md.tmp reports/bench.md
