# Characterisation and timing views (char/), included by the top Makefile.
#   make lib                 Liberty for the CI corners (tt 25 C 1.80 V, ss 125 C 1.60 V) + Verilog,
#                            into build/obtrace_sc/ (`make update-lib` copies them into lib/obtrace_sc/),
#                            each file read clean by OpenSTA and Yosys (char/read_lib_check.py)
#   make temp                adds ff -40 C 1.95 V and ss -40 C 1.60 V, also read clean
# Each file and its library are named after the corner, as the kit's: obtrace_sc__tt_025C_1v80.lib holds
# library (obtrace_sc__tt_025C_1v80).
#   make libcheck            OpenSTA/Yosys read both CI libs clean; regenerated libs agree with lib/
#   make modelcheck CELL=..  Verilog model and Liberty against ngspice on the RC-extracted cell
#   make crosscheck          lib/obtrace_sc at the CI corners against the independent bench
#                            (char/crosscheck.py): build/char/crosscheck/report.md
# One ngspice session per cell and corner, CHAR_JOBS of them side by side over the corners of a target.
CHAR_PY ?= $(if $(PY),$(PY),.venv/bin/python)
CHAR_LIBDIR := build/obtrace_sc
CHAR_CI := tt_025C_1v80 ss_125C_1v60
CHAR_TEMP := ff_n40C_1v95 ss_n40C_1v60
# cells measured side by side within a corner (one ngspice thread each), as many as CI has cores: the
# sessions of the two latches and the clock gate dominate, each about as long as the others
CHAR_JOBS ?= 2

.PHONY: lib temp verilog libcheck libcheck-read modelcheck

# the corners of a target in one pool of CHAR_JOBS sessions, the long sequential sessions first
lib: cells
	$(CHAR_PY) -m char.charlib $(CHAR_CI) --out $(CHAR_LIBDIR) --jobs $(CHAR_JOBS)
	$(CHAR_PY) -m char.verilog
	$(CHAR_PY) -m char.read_lib_check $(addprefix $(CHAR_LIBDIR)/obtrace_sc__,$(addsuffix .lib,$(CHAR_CI))) \
	  --run build/char/libcheck-lib

verilog: char-corner-tt_025C_1v80
	$(CHAR_PY) -m char.verilog

temp: cells
	$(CHAR_PY) -m char.charlib $(CHAR_TEMP) --out $(CHAR_LIBDIR) --jobs $(CHAR_JOBS)
	$(CHAR_PY) -m char.read_lib_check $(addprefix $(CHAR_LIBDIR)/obtrace_sc__,$(addsuffix .lib,$(CHAR_TEMP))) \
	  --run build/char/libcheck-temp

char-corner-%: cells
	$(CHAR_PY) -m char.charlib $* --out $(CHAR_LIBDIR) --jobs $(CHAR_JOBS)

libcheck: libcheck-read
	$(CHAR_PY) -m char.lib_vs_regen $(CHAR_CI) --jobs $(CHAR_JOBS)

libcheck-read:
	$(CHAR_PY) -m char.read_lib_check

char-regen-%:
	$(CHAR_PY) -m char.lib_vs_regen $* --jobs $(CHAR_JOBS)

modelcheck:
	$(CHAR_PY) -m char.model_vs_spice $(or $(CELL),ob_inv_1)

# Latch margins on the RC-extracted cells: hold with the enable stopped at the four corners, writability
# at -40 C against the committed -40 C Liberty, and the cut-feedback fault whose leakage sets the hold time.
# `make margins` regenerates the report and compares it with the committed lib/obtrace_sc/margins.md
# (figures within 5 % or 2 units of their last digit, words exactly); `make update-margins` rewrites it.
.PHONY: margins update-margins
margins: cells
	$(CHAR_PY) -m char.margins --out build/char/margins/margins.md --compare lib/obtrace_sc/margins.md

update-margins: cells
	$(CHAR_PY) -m char.margins --out lib/obtrace_sc/margins.md

.PHONY: crosscheck
crosscheck: cells
	$(CHAR_PY) -m char.crosscheck --lib $(addprefix lib/obtrace_sc/obtrace_sc__,$(addsuffix .lib,$(CHAR_CI))) --run build/char/crosscheck

# make datasheet: docs/datasheet/<cell>.md and .svg, each cell beside the nearest hd cell at tt (char/datasheet.py)
DATASHEET_CELLS := ob_inv_1 ob_dlxtp_1 ob_dlxtn_1 ob_dlclkp_1
.PHONY: datasheet
datasheet: cells
	$(CHAR_PY) -m char.datasheet $(DATASHEET_CELLS)

# What keeps a characterisation run short (a search run's stop and start, a table run's step and
# settling), each set the long way on one point per kind at ss -40 C: no value may move by more than
# 0.1 ps or 0.1 % (char/settle.py, several minutes).  make update-settle rewrites the committed report
# lib/obtrace_sc/settle.md, which tests/test_char_settle.py reads.
.PHONY: settlecheck update-settle
settlecheck: cells
	$(CHAR_PY) -m char.settle --run build/char/settle

update-settle: cells
	$(CHAR_PY) -m char.settle --run build/char/settle --out lib/obtrace_sc/settle.md

# make sizing: the latch and the clock gate with one group of devices resized at a time, each variant drawn,
# RC-extracted and timed by the second bench at the four corners beside the kit's hd cell
# (char/sizing.py; ob_dlxtn_1 follows ob_dlxtp_1's sizes).  26 points, each a build, an extraction and four
# timing sessions (about 2.5 min): half an hour on 2 CHAR_JOBS.  Writes lib/obtrace_sc/sizing.md.
SIZING_CELLS := ob_dlxtp_1 ob_dlclkp_1
.PHONY: sizing
sizing: env
	$(CHAR_PY) -m char.sizing $(SIZING_CELLS) --run build/char/sizing --out lib/obtrace_sc/sizing.md \
	  --jobs $(CHAR_JOBS)
