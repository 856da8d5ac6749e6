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
CDL := $(addprefix cells/,$(addsuffix .cdl,$(CELLS)))
# the synthesiser's test inputs (not library cells): make cases builds them beside the cells
CASES_CDL := $(sort $(wildcard tests/cases/ob_*.cdl))
CELL ?= ob_inv_1
export OMP_NUM_THREADS := 1
export TMPDIR ?= /tmp

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

.PHONY: all env cells cases widths area lef update-lib test
all: env cells cases lef lib temp datasheet

env: $(VENV)/.installed

cells: $(VENV)/.installed
	$(OBTRACE) build $(CDL) --out $(CELLS_DIR)

cases: $(VENV)/.installed
	$(OBTRACE) build $(CASES_CDL) --out $(CELLS_DIR)

widths: $(VENV)/.installed
	$(PY) -m obtrace.widths $(CASES_CDL) --out tests/cases/widths.md

# the library cells' widths beside the kit's (committed: lib/obtrace_sc/area.md)
area: cells
	$(PY) -m obtrace.widths --area $(addprefix $(CELLS_DIR)/,$(addsuffix .lef,$(CELLS))) \
	    --out $(LIBDIR)/area.md

# The library views are built into build/obtrace_sc/; the committed copies in lib/obtrace_sc/ are
# what a release ships, and `make test` regenerates each view and compares it with them.
lef: $(VENV)/.installed
	mkdir -p $(BUILD)/$(LIBNAME)
	$(OBTRACE) lef $(CDL) --out $(BUILD)/$(LIBNAME)/$(LIBNAME).lef

update-lib: lef lib
	cp $(BUILD)/$(LIBNAME)/$(LIBNAME).lef $(BUILD)/$(LIBNAME)/$(LIBNAME)__*.lib \
	   $(BUILD)/$(LIBNAME)/$(LIBNAME).v $(LIBDIR)/

-include signoff/signoff.mk
-include char/char.mk
-include block/block.mk

test: cells lef
	$(PY) -m pytest -q tests
