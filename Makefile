# DOLEM
# `make` characterises, fits, gates, writes and merges under build/, for every library; `make check`
# runs the tests, `make`, signoff and the project's own checks, and prints signoff/pending.
# `make LIB=sg13g2_stdcell CORNERS=typ_1p20V_25C gates` narrows a step to one library and corner.
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
.DEFAULT_GOAL := all

# one ngspice thread per run, as many runs as cores; a library's own make shares its caller's slots
ifeq ($(MAKELEVEL),0)
MAKEFLAGS += -j$(shell nproc)
endif
PYTHON311 ?= $(shell command -v python3.11 2>/dev/null)
VENV := .venv
PY ?= $(VENV)/bin/python
export PDK_ROOT ?= /opt/pdk
export TMPDIR := /tmp
# one BLAS and OpenMP thread per Python step, because make runs several side by side
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1
export MKL_NUM_THREADS := 1

# what this release builds, per library and variant (the rest stands in signoff/pending)
BUILDS := sky130_fd_sc_hd.plain sky130_fd_sc_hd.extracted sg13g2_stdcell.plain
# paths run on the plain netlists only; the extracted variant holds the brief's cells alone
PATH_BUILDS := $(filter %.plain,$(BUILDS))
VARIANT := plain
PREFIX_sky130_fd_sc_hd := sky130_fd_sc_hd__
CORNERS_sky130_fd_sc_hd := tt_025C_1v80 ff_n40C_1v95 ss_100C_1v60 ss_125C_1v60
CELLS_sky130_fd_sc_hd := inv_1 nand3_1 a21oi_2 inv_8 o211ai_1 mux2i_1 xnor2_1
SAMPLE_CORNER_sky130_fd_sc_hd := tt_025C_1v80
CONFIG_sky130_fd_sc_hd.plain := signoff/sky130hd.toml
CI_SAMPLE_sky130_fd_sc_hd.plain := tt_025C_1v80/inv_1 ff_n40C_1v95/mux2i_1 ss_100C_1v60/xnor2_1 ss_125C_1v60/a21oi_2
CONFIG_sky130_fd_sc_hd.extracted := signoff/sky130hd_extracted.toml
CI_SAMPLE_sky130_fd_sc_hd.extracted := tt_025C_1v80/a21oi_2 ff_n40C_1v95/xnor2_1 ss_100C_1v60/inv_1 ss_125C_1v60/mux2i_1
PREFIX_sg13g2_stdcell := sg13g2_
CORNERS_sg13g2_stdcell := typ_1p20V_25C fast_1p32V_m40C slow_1p08V_125C
CELLS_sg13g2_stdcell := inv_1 a21oi_1 nor3_1 mux2_1 xnor2_1 buf_8
SAMPLE_CORNER_sg13g2_stdcell := typ_1p20V_25C
CONFIG_sg13g2_stdcell.plain := signoff/sg13g2.toml
CI_SAMPLE_sg13g2_stdcell.plain := typ_1p20V_25C/buf_8 fast_1p32V_m40C/mux2_1 slow_1p08V_125C/a21oi_1

# what a simulation depends on (the probe pass chooses its points from a fit of the first pass's rows
# against the specification's bound); the fit, gates and Liberty depend on all of dolem/
SIM_SOURCES := $(addprefix dolem/,kits.py cell.py header.py netlist.py logic.py lef.py decks.py spice.py \
	measure.py points.py table.py runs.py liberty.py fit.py mle.py) decks/arc.sp.j2 decks/spiceinit.j2 \
	$(wildcard signoff/*.limits.toml) \
	spec/acceptance.toml
SOURCES := $(wildcard dolem/*.py) $(wildcard decks/*.j2) spec/acceptance.toml

$(VENV)/done: pyproject.toml
	test -n "$(PYTHON311)" || { echo "make: python3.11 is not installed"; exit 1; }
	$(PYTHON311) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e .
	touch $@

test: $(VENV)/done
	$(PY) -m pytest -q

clean:
	rm -rf build

.PHONY: all check test gates signoff rebuilt pending-check samples reports histograms clean forms sweeps bench \
	sample-compare freeze lib-check paths

ifeq ($(LIB),)
# Every library and variant: each goal runs a make of its own per build (LIB=... VARIANT=...), side
# by side. The extracted variant's reports set its figures beside the plain ones, so its report
# goals wait for the plain build's.
ifneq ($(CORNERS)$(CELLS),)
$(error CORNERS and CELLS name one library's corners and cells; give LIB= too)
endif
LIB_GOALS := all gates signoff rebuilt sample-compare samples reports histograms freeze lib-check
define per_build
$(1): $(foreach b,$(BUILDS),$(1)@$(b))
$(foreach b,$(BUILDS),$(1)@$(b)): $(1)@%: $(VENV)/done
	+$$(MAKE) --no-print-directory LIB=$$(basename $$*) VARIANT=$$(subst .,,$$(suffix $$*)) $(1)
endef
$(foreach g,$(LIB_GOALS),$(eval $(call per_build,$(g))))
$(foreach g,all reports rebuilt lib-check,$(eval $(g)@sky130_fd_sc_hd.extracted: $(g)@sky130_fd_sc_hd.plain))

# the paths read every corner's library, so they start once lib-check has built them all
check: test lib-check
	+$(MAKE) --no-print-directory paths
	+$(MAKE) --no-print-directory pending-check

# no accuracy gate on the list, no key twice
pending-check: $(VENV)/done
	$(PY) -m dolem.cli pending signoff/pending

paths: $(addprefix paths@,$(PATH_BUILDS))
$(addprefix paths@,$(PATH_BUILDS)): paths@%: $(VENV)/done
	+$(MAKE) --no-print-directory LIB=$(basename $*) VARIANT=plain paths

# the form study sweeps both libraries' plain netlists and one extracted cell, and the bench is
# sky130_fd_sc_hd's
STUDY_BUILDS := sky130_fd_sc_hd.plain sky130_fd_sc_hd.extracted sg13g2_stdcell.plain
forms: $(addprefix sweeps@,$(STUDY_BUILDS))
	$(PY) -m dolem.study report

$(addprefix sweeps@,$(STUDY_BUILDS)): sweeps@%: $(VENV)/done
	+$(MAKE) --no-print-directory LIB=$(basename $*) VARIANT=$(subst .,,$(suffix $*)) sweeps

bench: $(VENV)/done paths
	+$(MAKE) --no-print-directory LIB=sky130_fd_sc_hd VARIANT=plain $@

else
# One library and variant.
ifeq ($(filter $(LIB).$(VARIANT),$(BUILDS)),)
$(error LIB=$(LIB) VARIANT=$(VARIANT) is not one of the builds $(BUILDS))
endif
CORNERS := $(CORNERS_$(LIB))
CELLS := $(CELLS_$(LIB))
CONFIG := $(CONFIG_$(LIB).$(VARIANT))
SAMPLE_CORNER := $(SAMPLE_CORNER_$(LIB))
CI_SAMPLE := $(CI_SAMPLE_$(LIB).$(VARIANT))
PREFIX := $(PREFIX_$(LIB))

RUNS := build/runs/$(LIB)/$(VARIANT)
MODELS := build/models/$(LIB)/$(VARIANT)
# each corner's merge: its library, or at a corner left out of sign-off a note that none was written
merged = $(MODELS)/$(1)/merged.txt
MERGED := $(foreach k,$(CORNERS),$(call merged,$(k)))
REPORT_DIR := build/reports/$(LIB)/$(VARIANT)
REPORTS := $(foreach k,$(CORNERS),$(REPORT_DIR)/$(k).md)
COMMITTED_DIR := reports/$(LIB)/$(VARIANT)
SIGNOFF_OUT := build/signoff-$(notdir $(CONFIG:.toml=)).txt
SAMPLES := liberty/$(LIB)/$(VARIANT)/$(SAMPLE_CORNER)

comma := ,
# Each step removes its outputs first and fails when it wrote none, so a stale file is never judged.
fresh = rm -f $(1)
written = for f in $(1); do test -s "$$f" || { echo "make: $$f was not written"; exit 1; }; done

all: $(REPORTS)

# The extracted variant's netlists: signoff extract writes each cell's flat Magic extraction (C only),
# the netlist signoff itself simulates, under build/. Every run of the variant reads the reference
# inverter's too, so each depends on all of them.
ifeq ($(VARIANT),extracted)
EXTRACTED := build/extracted/$(LIB)
NETLISTS := $(foreach c,$(CELLS),$(EXTRACTED)/$(PREFIX)$(c).spice)
$(EXTRACTED)/%.spice: $(CONFIG) $(CONFIG:.toml=.limits.toml)
	@$(call fresh,$@)
	signoff extract $(CONFIG) $* --to $(EXTRACTED) --out build/extract/$*
	@$(call written,$@)
else
NETLISTS :=
endif

# one ngspice process per cell and corner, each its own run folder (the stem is CORNER/CELL)
$(RUNS)/%/measure.csv: $(VENV)/done $(SIM_SOURCES) $(NETLISTS)
	@$(call fresh,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)
	$(PY) -m dolem.cli simulate $(LIB) $(VARIANT) $(*D) $(*F)
	@$(call written,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)

# `make check` (CI) simulates a fixed sample afresh and compares it with the committed measurement
# files, and takes every other cell and corner from those files once their stamps match the code,
# kit and ngspice of now; `make` simulates everything. `make freeze` rewrites the committed files.
FROZEN := measurements/$(LIB)/$(VARIANT)
STEMS := $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(k)/$(c)))
THAWED := $(filter-out $(CI_SAMPLE),$(STEMS))
ifneq ($(filter lib-check,$(MAKECMDGOALS)),)
$(foreach s,$(THAWED),$(RUNS)/$(s)/measure.csv): $(RUNS)/%/measure.csv: $(VENV)/done $(SIM_SOURCES) $(NETLISTS) \
		$(FROZEN)/%/stamp.json
	@$(call fresh,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)
	$(PY) -m dolem.stamp thaw $(LIB) $(VARIANT) $(*D) $(*F)
	@$(call written,$(RUNS)/$*/measure.csv $(RUNS)/$*/caps.csv $(RUNS)/$*/plan.json)
endif

# keep every built file: the pattern rules' chain would otherwise remove the corner summaries as
# intermediate files
.SECONDARY:

# alpha, tau and p_inv need every cell of the corner; the fit itself takes seconds
.SECONDEXPANSION:
$(MODELS)/%/corner.json: $$(foreach c,$$(CELLS),$(RUNS)/$$*/$$(c)/measure.csv) $(SOURCES)
	@$(call fresh,$@ $(foreach c,$(CELLS),$(MODELS)/$*/$(c).json build/lib/$(LIB)/$(VARIANT)/$*/$(c).lib))
	$(PY) -m dolem.cli fit $(LIB) $(VARIANT) $* $(CELLS)
	@$(call written,$@ $(foreach c,$(CELLS),$(MODELS)/$*/$(c).json))

$(call merged,%): $(MODELS)/%/corner.json
	@$(call fresh,$@ build/liberty/dolem_$(LIB)_$(VARIANT)__$*.lib)
	$(PY) -m dolem.cli merge $(LIB) $(VARIANT) $* $(CELLS)
	@$(call written,$@)

# signoff judges every corner of the configuration in one run; the reports quote its kit medians
$(SIGNOFF_OUT): $(MERGED)
	@$(call fresh,$@ $@.tmp)
	signoff run $(CONFIG) | tee $@.tmp
	tail -n 1 $@.tmp | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	mv $@.tmp $@

# an extracted report sets its figures beside the plain build's, which must be built first; a
# corner left out of sign-off quotes its signoff/pending row
PLAIN_SIGNOFF := $(if $(filter extracted,$(VARIANT)),build/signoff-$(notdir $(CONFIG_$(LIB).plain:.toml=)).txt)
$(REPORT_DIR)/%.md: $(call merged,%) $(SIGNOFF_OUT) $(PLAIN_SIGNOFF) dolem/report.py dolem/histogram.py \
		signoff/pending
	@$(call fresh,$@)
	mkdir -p $(dir $@)
	$(PY) -m dolem.report render $(LIB) $(VARIANT) $* $(CELLS) > $@.tmp
	mv $@.tmp $@
	@$(call written,$@)

signoff: $(SIGNOFF_OUT)

# Paths: per corner, the calculator on every path, load and edge of paths/LIB/, then one ngspice
# process for all of them; the report sets every corner side by side, and the gate holds each path
# to the specification's bound
PATH_DIR := build/paths/$(LIB)/plain
PATH_RESULTS := $(foreach k,$(CORNERS),$(PATH_DIR)/$(k)/results.json)
PATH_REPORT := build/reports/paths/$(LIB).md
PATH_SOURCES := $(wildcard dolem/path/*.py) decks/path.sp.j2 $(wildcard paths/$(LIB)/*) spec/acceptance.toml
ifeq ($(VARIANT),plain)
$(PATH_DIR)/%/results.json: $(call merged,%) $(PATH_SOURCES)
	@$(call fresh,$@)
	$(PY) -m dolem.path.flow corner $(LIB) $*
	@$(call written,$@)

$(PATH_REPORT): $(PATH_RESULTS)
	@$(call fresh,$@)
	mkdir -p $(dir $@)
	$(PY) -m dolem.path.flow report $(LIB) $(CORNERS) > $@.tmp
	mv $@.tmp $@

paths: $(PATH_REPORT)
	$(PY) -m dolem.path.flow gate $(LIB) $(CORNERS)
	$(PY) -m dolem.report compare reports/paths/$(LIB).md $(PATH_REPORT)
else
paths:
	@echo "paths: $(LIB) $(VARIANT) is not timed; paths run on the plain netlists"
endif

# the committed reports and Liberty samples, rewritten by these targets only
reports: $(REPORTS) $(if $(filter plain,$(VARIANT)),$(PATH_REPORT))
	mkdir -p $(COMMITTED_DIR)
	cp $(REPORTS) $(COMMITTED_DIR)/
	$(if $(filter plain,$(VARIANT)),mkdir -p reports/paths && cp $(PATH_REPORT) reports/paths/)

# error histograms per corner, against the kit's tables (signoff's comparison) and against ngspice at
# the held-out points
histograms: $(SIGNOFF_OUT)
	mkdir -p $(COMMITTED_DIR)
	for k in $(CORNERS); do $(PY) -m dolem.histogram plot $(LIB) $(VARIANT) $$k $(COMMITTED_DIR)/$$k.errors.png; done

samples: $(call merged,$(SAMPLE_CORNER))
	mkdir -p $(SAMPLES)
	rm -f $(SAMPLES)/*.lib
	cp build/lib/$(LIB)/$(VARIANT)/$(SAMPLE_CORNER)/*.lib $(SAMPLES)/

# the project's own gates at every corner: a cell that missed stands in signoff/pending with its
# error, a cell in the library passed, and no pending row names an accuracy gate
gates: $(MERGED)
	failed=0; for k in $(CORNERS); do $(PY) -m dolem.cli gates $(LIB) $(VARIANT) $$k $(CELLS) || failed=1; done; \
	exit $$failed

# the committed reports held to the build (signoff's [[rebuilt]] holds the Liberty samples)
rebuilt: $(REPORTS)
	failed=0; for k in $(CORNERS); do \
	  $(PY) -m dolem.report compare $(COMMITTED_DIR)/$$k.md $(REPORT_DIR)/$$k.md || failed=1; done; \
	exit $$failed

# the sample's fresh runs against the committed files
sample-compare: $(foreach s,$(filter $(STEMS),$(CI_SAMPLE)),$(RUNS)/$(s)/measure.csv)
	failed=0; for s in $(filter $(STEMS),$(CI_SAMPLE)); do \
	  $(PY) -m dolem.stamp compare $(LIB) $(VARIANT) $${s%/*} $${s#*/} || failed=1; done; exit $$failed

freeze: $(foreach s,$(STEMS),$(RUNS)/$(s)/measure.csv)
	failed=0; for k in $(CORNERS); do $(PY) -m dolem.stamp freeze $(LIB) $(VARIANT) $$k $(CELLS) || failed=1; done; \
	exit $$failed

lib-check: all gates rebuilt sample-compare

# The form study: dense sweeps of the cells and corners the forms in dolem/mle.py and the fit
# design in dolem/points.py were chosen on, of the two-stage arcs at each library's slowest and
# fastest corner, and of the extracted o211ai_1 at tt_025C_1v80, whose A2 rise chose the fitted
# knee of the transition, then reports/forms.md. Not part of `make` or `make check`; run it when the
# forms, the stage fit or the design change (half a minute to seven minutes per sky130_fd_sc_hd
# sweep, half an hour for sg13g2 mux2_1 at slow_1p08V_125C).
STUDY := build/study/$(LIB)$(addprefix .,$(filter-out plain,$(VARIANT)))
STUDY_SWEEPS_sky130_fd_sc_hd.plain := $(foreach k,tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95,$(foreach c,inv_1 nand3_1 a21oi_2,$(STUDY)/$(k)/$(c)/sweep.csv)) \
	$(STUDY)/tt_025C_1v80/inv_8/sweep.csv \
	$(foreach k,ss_100C_1v60 ff_n40C_1v95,$(STUDY)/$(k)/xnor2_1/sweep.csv)
STUDY_SWEEPS_sky130_fd_sc_hd.extracted := $(STUDY)/tt_025C_1v80/o211ai_1/sweep.csv
STUDY_SWEEPS_sg13g2_stdcell.plain := $(foreach k,slow_1p08V_125C fast_1p32V_m40C,$(foreach c,mux2_1 buf_8,$(STUDY)/$(k)/$(c)/sweep.csv))
STUDY_SWEEPS := $(STUDY_SWEEPS_$(LIB).$(VARIANT))
# the pins a sweep is restricted to, where it is (B of xnor2_1 runs through the inner NAND)
STUDY_PINS_sky130_fd_sc_hd.xnor2_1 := B
STUDY_PINS_sg13g2_stdcell.mux2_1 := A0,S
study_pins = $(if $(STUDY_PINS_$(LIB).$(1)),--pins $(STUDY_PINS_$(LIB).$(1)))

# a sweep's runs do not read the fit, which only the probe pass of a cell's runs does
$(STUDY)/%/sweep.csv: $(VENV)/done $(filter-out dolem/fit.py dolem/mle.py spec/acceptance.toml,$(SIM_SOURCES)) \
		dolem/study.py $(NETLISTS)
	@$(call fresh,$@)
	$(PY) -m dolem.study sweep $(LIB) $(*D) $(*F) $(call study_pins,$(*F)) --variant $(VARIANT)
	@$(call written,$@)

sweeps: $(STUDY_SWEEPS)

forms: sweeps
	$(PY) -m dolem.study report

# The bench: transients, ngspice CPU and model load of the corner's cells, .ci/run on a clean clone of
# HEAD under taskset -c 0,1 and on all cores, and the projection to the release. Not part of `make
# check`; run it unpinned on an otherwise idle machine, after committing what it should measure.
bench: $(foreach k,$(CORNERS),$(foreach c,$(CELLS),$(RUNS)/$(k)/$(c)/measure.csv))
	mkdir -p reports
	$(PY) -m dolem.bench run $(LIB) $(VARIANT) $(subst $(eval) ,$(comma),$(CORNERS)) $(CELLS) \
	  --paths $(subst $(eval) ,$(comma),$(basename $(PATH_BUILDS))) > reports/bench.md.tmp
	mv reports/bench.md.tmp reports/bench.md
endif
