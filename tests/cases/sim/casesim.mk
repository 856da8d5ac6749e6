# Function benches of the hand-written sequential test netlists of tests/cases/sim/, run on their
# schematic before any layout is drawn (tests/cases/sim/casesim.py), included by the top Makefile.
#   make casesim    every bench at tt 25 C 1.80 V, ss 125 C 1.60 V and ff -40 C 1.95 V, and every planted
#                   fault of the benches at its own corner; prints a Markdown table, and writes it with
#                   the details (each fault and the check that caught it) to build/casesim/casesim.md
# One ngspice run per case and corner, one thread each, CASESIM_JOBS of them side by side.  Nothing is
# built: the runs and their decks go to build/casesim/.
CASESIM_PY ?= $(if $(PY),$(PY),.venv/bin/python)
CASESIM_JOBS ?= 2
CASESIM_CORNERS := tt_025C_1v80 ss_125C_1v60 ff_n40C_1v95

.PHONY: casesim
casesim:
	$(CASESIM_PY) tests/cases/sim/casesim.py --corners $(CASESIM_CORNERS) --faults --jobs $(CASESIM_JOBS) \
	  --md build/casesim/casesim.md
