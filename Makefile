# Obtrace: `make` sets up the environment and builds every cell and view into build/;
# `make test` runs every test.  Sign-off steps run one cell by hand: make drc CELL=ob_inv_1
SHELL := /bin/bash
.DEFAULT_GOAL := all
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
OBTRACE := $(VENV)/bin/obtrace
LIBNAME := obtrace_sc
LIBDIR := lib/$(LIBNAME)
BUILD := build
CELLS_DIR := $(BUILD)/cells
# central cells first: the order CI and the views follow
CELLS := ob_inv_1 ob_dlxtp_1 ob_dlxtn_1 ob_dlclkp_1 ob_tapvpwrvgnd_1 ob_fill_1
# the synthesiser's test inputs (not library cells): make cases builds them beside the cells, but for
# those tests/unmet.toml names as not built (a row "test case <name>", tests/unmet_cases.py)
CASES_MISSED := $(shell $(PYTHON) tests/unmet_cases.py | cut -d: -f1)
CASES_ALL := $(sort $(wildcard tests/cases/ob_*.cdl))
CASES_CDL := $(filter-out $(addprefix tests/cases/,$(addsuffix .cdl,$(CASES_MISSED))),$(CASES_ALL))
CELL ?= ob_inv_1
# one obtrace per cell, so that `make -j` builds them side by side; phony: every call rebuilds every
# cell from its CDL, since the synthesiser may have changed
CELL_BUILDS := $(addprefix build-,$(CELLS))
CASE_BUILDS := $(addprefix build-,$(notdir $(CASES_CDL:.cdl=)))
CELL_LEFS := $(addprefix $(CELLS_DIR)/,$(addsuffix .lef,$(CELLS)))
# the cores this process may use (nproc alone would obey OMP_NUM_THREADS)
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# make digests: every library cell and built case built into a folder of its own (DIGESTS_BUILT), each
# checked against the cell object it came from, then tests/cases/digests.md written from the files
DIGESTS_BUILT ?= $(BUILD)/digests/cells
DIGEST_CDL := $(addprefix cells/,$(addsuffix .cdl,$(CELLS))) $(CASES_CDL)
DIGEST_BUILDS := $(addprefix digest-,$(notdir $(DIGEST_CDL:.cdl=)))

.PHONY: all env cells cases widths area lef update-lib test budget digests $(CELL_BUILDS) $(CASE_BUILDS) \
	$(DIGEST_BUILDS)
all: env cells cases lef lib temp datasheet

env: $(VENV)/.installed

cells: $(CELL_BUILDS)

cases: $(CASE_BUILDS)
	@$(PYTHON) tests/unmet_cases.py | sed 's/^/make cases: left out (tests\/unmet.toml) /'

$(CELL_BUILDS): build-%: $(VENV)/.installed
	$(OBTRACE) build cells/$*.cdl --out $(CELLS_DIR)

$(CASE_BUILDS): build-%: $(VENV)/.installed
	$(OBTRACE) build tests/cases/$*.cdl --out $(CELLS_DIR)

widths: $(VENV)/.installed
	$(PY) -m obtrace.widths $(CASES_ALL) --missed $(CASES_MISSED) --out tests/cases/widths.md

# the digest of each library cell and built case (tests/cases/digests.md, compared by tests/test_digests.py
# with what `make lef cases` built); `make -j digests` builds the cells side by side
$(DIGEST_BUILDS): digest-%: $(VENV)/.installed
	$(PY) -m obtrace.digests $(filter %/$*.cdl,$(DIGEST_CDL)) --build --built $(DIGESTS_BUILT)

digests: $(DIGEST_BUILDS)
	$(PY) -m obtrace.digests $(DIGEST_CDL) --built $(DIGESTS_BUILT) --out tests/cases/digests.md

# the library cells' widths beside the kit's (committed: lib/obtrace_sc/area.md)
area: cells
	$(PY) -m obtrace.widths --area $(addprefix $(CELLS_DIR)/,$(addsuffix .lef,$(CELLS))) \
	    --out $(LIBDIR)/area.md

# The library views are built into build/obtrace_sc/; the committed copies in lib/obtrace_sc/ are
# what a release ships, and `make test` regenerates each view and compares it with them.  The library
# LEF is made of the cells' own LEF as `make cells` wrote them.
lef: cells
	mkdir -p $(BUILD)/$(LIBNAME)
	$(OBTRACE) lef $(CELL_LEFS) --out $(BUILD)/$(LIBNAME)/$(LIBNAME).lef

update-lib: lef lib
	cp $(BUILD)/$(LIBNAME)/$(LIBNAME).lef $(BUILD)/$(LIBNAME)/$(LIBNAME)__*.lib \
	   $(BUILD)/$(LIBNAME)/$(LIBNAME).v $(LIBDIR)/

# the README's budget table (CPU per kind of test and per cell, the projection for 22 cells) from the
# durations the last `make test` wrote (build/tests/durations, tests/timing.py)
budget:
	$(PYTHON) tests/budget.py

-include signoff/signoff.mk
-include char/char.mk
-include block/block.mk
include tests/cases/sim/casesim.mk

# the cells and the test cases built side by side, then one test worker per core (the cores this process may use), each
# taking a unit of tests/schedule.py at a time
test: $(VENV)/.installed
	$(MAKE) -j$(JOBS) lef cases
	$(PY) -m pytest -q -n auto --dist loadgroup tests
