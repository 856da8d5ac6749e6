# Cell sign-off targets; included from the top Makefile (paths are relative to the repository root).
#   make drc  CELL=ob_inv_1   DRC of the cell tapped (TAP|CELL|TAP) and of the abutment array of all cells
#   make lvs  CELL=ob_inv_1   Magic extraction of the cell alone vs cells/<CELL>.cdl (or
#                             tests/cases/<CELL>.cdl for a test case built by make cases), netgen
#   make pex  CELL=ob_inv_1   C and RC netlists for ngspice
#   make xor  CELL=ob_inv_1   XOR against every hd and hs kit cell (fails below 0.05); needs
#                             $PYTHON_EXE (a Python with klayout.db), which the script re-runs under
#   make lefcheck CELL=...    LEF pins inside their labelled GDS shapes, SIZE, SITE
#   make signoff CELL=...     all of the above
#   make mixcheck             DRC of the library's cells between the kit's hs cells, and of the hs-only
#                             baseline (signoff/mixed.py; needs $FLOW_HOME): all six totals 0
# Reports: build/signoff/<step>/<name>/*.md.  Inputs: build/cells/<cell>.gds and .lef (make cells).

SIGNOFF_PY    ?= .venv/bin/python
SIGNOFF_CELLS ?= build/cells
SIGNOFF_OUT   ?= build/signoff
SIGNOFF_TAP   ?= ob_tapvpwrvgnd_1
SIGNOFF_ARRAY ?= ob_array

.PHONY: drc lvs pex xor lefcheck signoff signoff-cell-given

signoff-cell-given:
	@test -n "$(CELL)" || { echo "give CELL=<cell>, e.g. make drc CELL=ob_inv_1"; exit 2; }
	@test -f $(SIGNOFF_CELLS)/$(CELL).gds || { echo "$(SIGNOFF_CELLS)/$(CELL).gds missing: run make cells"; exit 2; }

# Both arrangements are checked even if the first fails; the target fails if either does.
drc: signoff-cell-given
	$(SIGNOFF_PY) -m signoff.arrays $(SIGNOFF_CELLS) --tap $(SIGNOFF_TAP) --out $(SIGNOFF_OUT)/arrays \
	    --array $(SIGNOFF_ARRAY)
	@rc=0; \
	$(SIGNOFF_PY) -m signoff.drc $(SIGNOFF_OUT)/arrays/$(CELL)_tapped.gds $(CELL)_tapped \
	    --run $(SIGNOFF_OUT)/drc/$(CELL)_tapped || rc=1; \
	$(SIGNOFF_PY) -m signoff.drc $(SIGNOFF_OUT)/arrays/$(SIGNOFF_ARRAY).gds $(SIGNOFF_ARRAY) \
	    --run $(SIGNOFF_OUT)/drc/$(SIGNOFF_ARRAY) || rc=1; \
	exit $$rc

# the hand CDL: a library cell's, or a test case's (make cases builds those into build/cells)
CELL_CDL = $(firstword $(wildcard cells/$(CELL).cdl tests/cases/$(CELL).cdl))

lvs: signoff-cell-given
	$(SIGNOFF_PY) -m signoff.lvs $(CELL) --gds $(SIGNOFF_CELLS)/$(CELL).gds --cdl $(CELL_CDL) \
	    --run $(SIGNOFF_OUT)/lvs/$(CELL)

pex: signoff-cell-given
	$(SIGNOFF_PY) -m signoff.pex $(CELL) --gds $(SIGNOFF_CELLS)/$(CELL).gds --run $(SIGNOFF_OUT)/pex/$(CELL)

xor: signoff-cell-given
	$(SIGNOFF_PY) -m signoff.xor_vs_kit $(SIGNOFF_CELLS)/$(CELL).gds $(CELL) --md $(SIGNOFF_OUT)/xor/$(CELL).md

lefcheck: signoff-cell-given
	$(SIGNOFF_PY) -m signoff.lef_vs_gds $(SIGNOFF_CELLS)/$(CELL).lef $(SIGNOFF_CELLS)/$(CELL).gds

signoff: signoff-cell-given
	@rc=0; for t in drc lvs pex xor lefcheck; do $(MAKE) --no-print-directory $$t CELL=$(CELL) || rc=1; done; exit $$rc

# Our cells in rows shared with the kit's hs cells (issue 15, signoff/mixed.py): the mixed array of
# MIX_CELLS (default the library's CELLS) from $(SIGNOFF_CELLS), and its hs-only baseline; DRC of both
# in the three tools.  Prints the six totals; fails unless all are 0 (or the arrangement's self-check
# fails).  Reports: $(SIGNOFF_OUT)/drc/mixed_array*/drc.md; the rows: $(SIGNOFF_OUT)/mixed/mixed_array.md
MIX_CELLS ?= $(CELLS)
MIX_TOPS  := mixed_array mixed_array_hs

.PHONY: mixcheck
mixcheck:
	$(SIGNOFF_PY) -m signoff.mixed $(SIGNOFF_CELLS) --cells $(MIX_CELLS) --out $(SIGNOFF_OUT)/mixed
	@rc=0; \
	for top in $(MIX_TOPS); do \
	    $(SIGNOFF_PY) -m signoff.drc $(SIGNOFF_OUT)/mixed/$$top.gds $$top \
	        --run $(SIGNOFF_OUT)/drc/$$top || rc=1; \
	done; \
	echo "mixcheck (magic drc(full), sky130A_mr.drc, sky130A.lydrc FEOL):"; \
	for top in $(MIX_TOPS); do \
	    printf '  %-15s' $$top; \
	    sed -n 's/^| \(magic\|mr\|lydrc\) | \([0-9]*\|not counted\) |$$/ \1 \2/p' \
	        $(SIGNOFF_OUT)/drc/$$top/drc.md | tr -d '\n'; \
	    echo; \
	done; \
	if [ $$rc = 0 ]; then echo "mixcheck: PASS"; else echo "mixcheck: FAIL"; fi; \
	exit $$rc
