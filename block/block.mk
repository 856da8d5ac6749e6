# The routed blocks (block/run_block.py): Yosys, OpenSTA before layout, OpenROAD, OpenRCX and OpenSTA
# after route at every corner of block/spec.toml, KLayout merge, DRC, LVS, report.
# Included by the top Makefile; alone: make -f block/block.mk block.  Needs build/cells/<cell>.lef/.gds
# (make cells) and the committed Liberty of the spec's corners.
#   make block   the register bank of our cells: build/block/report.md
#   make mixed   the register file of our latches and gates with hs logic, and the same RTL with hs's
#                latch and gate for the area beside: build/mixed/report.md (build/mixed_hs/ the other)
BLOCK_PYTHON ?= .venv/bin/python
BLOCK_DEPS ?= cells
# development only, e.g. --spec <a copy of block/spec.toml>
BLOCK_ARGS ?=

.PHONY: block mixed
block: $(BLOCK_DEPS)
	$(BLOCK_PYTHON) -m block.run_block --design bank --run build/block $(BLOCK_ARGS)

mixed: $(BLOCK_DEPS)
	$(BLOCK_PYTHON) -m block.run_block --design regfile_hs --run build/mixed_hs $(BLOCK_ARGS)
	$(BLOCK_PYTHON) -m block.run_block --design regfile --run build/mixed --compare build/mixed_hs \
	    $(BLOCK_ARGS)
