# The routed block, the register bank (block/run_block.py): Yosys, OpenSTA before layout, OpenROAD,
# OpenRCX and OpenSTA after route at every corner of block/spec.toml, KLayout merge, DRC, LVS, report.
# Included by the top Makefile; alone: make -f block/block.mk block.  Needs build/cells/<cell>.lef/.gds
# (make cells) and the committed Liberty of the spec's corners; writes build/block/report.md.
BLOCK_PYTHON ?= .venv/bin/python
BLOCK_RUN ?= build/block
BLOCK_DEPS ?= cells
# development only, e.g. --spec <a copy of block/spec.toml>
BLOCK_ARGS ?=

.PHONY: block
block: $(BLOCK_DEPS)
	$(BLOCK_PYTHON) -m block.run_block --run $(BLOCK_RUN) $(BLOCK_ARGS)
