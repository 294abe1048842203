# hvrows: build the row cells and their views, and test them

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
CELLS := eghv_inv_1 eghv_tap

.PHONY: all cells extract lib doc block platform density test unit signoff commit-views clean

all: cells lib doc

$(READY): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

cells: | $(READY)
	$(PYTHON) -m errorguard.build $(CELLS)

# Magic's extraction through signoff, so that we characterise the very netlist that signoff simulates
extract: cells
	signoff extract signoff/hvrows.toml $(CELLS)

lib: extract | $(READY)
	$(PYTHON) -m errorguard.characterise $(CELLS)

doc: | $(READY)
	mkdir -p build/doc
	$(PYTHON) doc/template_tables.py > build/doc/template.rst

# After a change that moves them, copy the views just built over the committed ones.
commit-views: cells lib doc
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/doc/template.rst doc/template.rst

# The routed block, from our own platform folder, with the flow of $(FLOW_HOME).
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RUN := build/block/flow
BLOCK_RESULTS := $(BLOCK_RUN)/results/hvrows/block/base
FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	HVROWS=$(CURDIR) WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$(shell nproc)

platform: cells lib
	$(PYTHON) -m errorguard.platform --out build/platform

block: platform
	rm -rf $(BLOCK_RUN) build/block/6_final.*
	$(FLOW) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BLOCK_RESULTS)/6_final.v build/block/
	$(PYTHON) -m errorguard.blockcheck --def build/block/6_final.def --gds build/block/6_final.gds --top block \
		--netlist block/block.v --final build/block/6_final.v

# the kit's density and antenna decks on the merged block
density: block
	$(PYTHON) -m errorguard.density build/block/6_final.gds --top block --out build/density/block_density.txt

unit: | $(READY)
	$(PYTHON) -m pytest -q tests

signoff: cells lib block
	signoff run signoff/hvrows.toml

test: unit signoff density

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/char build/doc build/signoff build/extracted \
		build/platform build/block build/density
