# The routed block ob_chain (block/run_block.py): Yosys, OpenROAD, KLayout merge, DRC, LVS, report.
# Included by the top Makefile; alone: make -f block/block.mk block.  Needs build/cells/<cell>.lef/.gds
# (make cells) and lib/obtrace_sc/obtrace_sc__tt_025C_1v80.lib; writes build/block/report.md.
BLOCK_PYTHON ?= .venv/bin/python
BLOCK_RUN ?= build/block
BLOCK_DEPS ?= cells
# development only, e.g. --lib <stand-in .lib>
BLOCK_ARGS ?=

.PHONY: block
block: $(BLOCK_DEPS)
	$(BLOCK_PYTHON) -m block.run_block --run $(BLOCK_RUN) $(BLOCK_ARGS)
