# hvrows: build the row cells and their views, and test them

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
CONFIG := signoff/hvrows.toml
# the one cell list is signoff's, which the generator reads too
CELLS := $(shell $(PYTHON3) -m errorguard.library $(CONFIG))
ifneq ($(.SHELLSTATUS),0)
$(error no cell list in $(CONFIG), see the line above)
endif
CORNERS := tt ss

# what each step writes
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/eghv_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBERTY := $(CORNERS:%=build/lib/eghv_%.lib)
VERILOG := $(CELLS:%=build/verilog/%.v)
TEMPLATE_DOC := build/doc/template.rst
PLATFORM := $(addprefix build/platform/,lef/tech.lef lef/eghv.lef sg13g2.lyt sg13g2.lyp sg13g2.map make_tracks.tcl \
	rules.mk lib/eghv_tt.lib lib/eghv_ss.lib $(notdir $(wildcard block/platform/*)))
BLOCK := $(addprefix build/block/6_final.,odb gds def v)
PICTURE := build/block/block.png build/doc/eghv_dlhq_1.png
DENSITY := build/density/block_density.txt
HARDENING := build/hardening/report.txt
KIT_CELLS := sg13g2_dlhq_1 sg13g2_lgcp_1
KIT := $(KIT_CELLS:%=build/kit/%.spice)
KIT_QCRIT := build/qcrit/sg13g2_dlhq_1/qcrit.csv build/qcrit/sg13g2_lgcp_1/qcrit.csv

# what each step reads
SCHEMATICS := $(CELLS:%=cells/%.spice)
RECIPES := $(CELLS:%=cells/%.py)
GENERATOR := rules/template.toml errorguard/characterise/logic.py errorguard/views/__init__.py errorguard/views/gds.py \
	errorguard/views/lef.py $(filter-out errorguard/platform.py errorguard/blockcheck.py errorguard/density.py \
	errorguard/gatesim.py errorguard/hardening.py errorguard/qcrit.py,$(wildcard errorguard/*.py))
CHARACTERISER := $(wildcard errorguard/characterise/*.py) errorguard/views/liberty.py errorguard/views/verilog.py \
	signoff/hvrows.limits.toml

.PHONY: all cells extract lib doc platform block gatesim picture density hardening kit kit-qcrit study test unit \
	signoff commit-views clean
.DELETE_ON_ERROR:

all: cells lib doc
cells: $(GDS) $(LEF)
extract: $(EXTRACTED)
lib: $(LIBERTY) $(VERILOG)
doc: $(TEMPLATE_DOC)
platform: $(PLATFORM)
block: $(BLOCK)
picture: $(PICTURE)
density: $(DENSITY)
hardening: $(HARDENING)
kit: $(KIT)
kit-qcrit: $(KIT_QCRIT)

$(READY): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

$(GDS) $(LEF) &: $(SCHEMATICS) $(RECIPES) $(GENERATOR) | $(READY)
	$(PYTHON) -m errorguard.build $(CELLS)

# Magic's extraction through signoff, so that we characterise the very netlist that signoff simulates
$(EXTRACTED) &: $(GDS) $(CONFIG)
	signoff extract $(CONFIG) $(CELLS)

# Every ngspice run is kept in build/runs by a hash of its deck, netlist and models, so a rebuild
# simulates only the runs that a change touched.
$(LIBERTY) $(VERILOG) &: $(EXTRACTED) $(LEF) $(SCHEMATICS) $(RECIPES) $(CHARACTERISER) | $(READY)
	$(PYTHON) -m errorguard.characterise $(CELLS)

$(TEMPLATE_DOC): doc/template_tables.py $(GENERATOR) $(SCHEMATICS) $(RECIPES) | $(READY)
	mkdir -p build/doc
	$(PYTHON) doc/template_tables.py > $@

# After a change that moves them, copy the views just built over the committed ones.
commit-views: $(LEF) $(LIBERTY) $(VERILOG) $(TEMPLATE_DOC)
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp $(TEMPLATE_DOC) doc/template.rst

# The routed block, from our own platform folder, with the flow of $(FLOW_HOME). The platform takes the
# committed Liberty, which signoff's rebuilt check holds equal to the one just built, so that the block
# never waits for characterisation.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RUN := build/block/flow
BLOCK_RESULTS := $(BLOCK_RUN)/results/hvrows/block/base
FLOW := $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	HVROWS=$(CURDIR) WORK_HOME=$(CURDIR)/$(BLOCK_RUN) NUM_CORES=$(shell nproc)

$(PLATFORM) &: $(LEF) $(CORNERS:%=lib/eghv_%.lib) $(wildcard block/platform/*) rules/template.toml \
		errorguard/platform.py errorguard/template.py | $(READY)
	$(PYTHON) -m errorguard.platform --out build/platform --liberty lib

# The block check reads the flow's results, and only a block that passes is copied to build/block. The
# 1.2 V ports are the first field of each PORT:SIDE:ROW in block/config.mk.
LOW_PORTS = $(foreach input,$(shell sed -n 's/^export VDDL_INPUTS *= *//p' block/config.mk),$(firstword $(subst :, ,$(input))))
$(BLOCK) &: $(PLATFORM) $(GDS) block/block.v $(wildcard block/*.sdc block/*.mk block/*.tcl) errorguard/blockcheck.py \
		| $(READY)
	rm -rf $(BLOCK_RUN) build/block/6_final.*
	$(FLOW) finish
	$(PYTHON) -m errorguard.blockcheck --def $(BLOCK_RESULTS)/6_final.def --gds $(BLOCK_RESULTS)/6_final.gds \
		--top block --netlist block/block.v --final $(BLOCK_RESULTS)/6_final.v \
		--lef build/platform/lef/eghv.lef --shifter eghv_lsup_adapt_1/A --low-ports "$(LOW_PORTS)"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def \
		$(BLOCK_RESULTS)/6_final.v build/block/

# the routed netlist in Icarus Verilog with the committed models and their specify delays
gatesim: $(BLOCK) block/block_tb.v errorguard/gatesim.py | $(READY)
	$(PYTHON) -m errorguard.gatesim --netlist build/block/6_final.v --bench block/block_tb.v --models verilog \
		--out build/gatesim

build/block/block.png: build/block/6_final.gds $(PLATFORM) doc/block_picture.py | $(READY)
	$(PYTHON) doc/block_picture.py build/block/6_final.gds build/platform/sg13g2.lyp $@

build/doc/eghv_dlhq_1.png: build/gds/eghv_dlhq_1.gds $(PLATFORM) doc/block_picture.py | $(READY)
	mkdir -p build/doc
	$(PYTHON) doc/block_picture.py build/gds/eghv_dlhq_1.gds build/platform/sg13g2.lyp $@ 1400 --cell

# the kit's density and antenna decks on the merged block
$(DENSITY): build/block/6_final.gds errorguard/density.py | $(READY)
	$(PYTHON) -m errorguard.density build/block/6_final.gds --top block --out $@

# guard rings and pair distances in each cell's GDS; a failing run leaves no report
$(HARDENING): $(GDS) $(SCHEMATICS) rules/template.toml errorguard/hardening.py | $(READY)
	$(PYTHON) -m errorguard.hardening --report $@ $(CELLS)

# the kit's latch as Magic extracts it through signoff, for the comparison with ours; its logs go to build/kit so
# that signoff's own report folder is left alone
$(KIT) &: $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS) --to build/kit --out build/kit/signoff

# critical charge of the kit's latch and clock gate at the kit's own corners, kit_tt and kit_ss, the clock gate
# loaded by the kit's latch
build/qcrit/sg13g2_dlhq_1/qcrit.csv: build/kit/sg13g2_dlhq_1.spice errorguard/qcrit.py | $(READY)
	$(PYTHON) -m errorguard.qcrit sg13g2_dlhq_1 --netlist build/kit/sg13g2_dlhq_1.spice

build/qcrit/sg13g2_lgcp_1/qcrit.csv: build/kit/sg13g2_lgcp_1.spice build/kit/sg13g2_dlhq_1.spice errorguard/qcrit.py \
		| $(READY)
	$(PYTHON) -m errorguard.qcrit sg13g2_lgcp_1 --netlist build/kit/sg13g2_lgcp_1.spice \
		--load-netlist build/kit/sg13g2_dlhq_1.spice

# The tables of doc/hardening.rst, from signoff's last report and the bench's and the kit's strike tables, so that
# nothing is simulated twice. study.py refuses a report older than the files that it judged.
study: $(KIT_QCRIT) | $(READY)
	$(PYTHON) doc/study.py

# node finding and the runner's second simulations read the extracted latches
unit: $(EXTRACTED) $(KIT) | $(READY)
	$(PYTHON) -m pytest -q tests

signoff: $(GDS) $(LEF) $(LIBERTY) $(VERILOG) $(BLOCK)
	signoff run $(CONFIG)

# The ledger counts our ngspice runs, those of signoff's fault copies too, which is why it is named by
# its full path.
LEDGER := $(CURDIR)/build/runs/test.ledger
test: | $(READY)
	mkdir -p build/runs && : > $(LEDGER)
	HVROWS_LEDGER=$(LEDGER) $(MAKE) --no-print-directory unit signoff gatesim density hardening study; status=$$?; \
		$(PYTHON) -m errorguard.characterise.ngspice $(LEDGER) && exit $$status

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/char build/doc build/signoff build/extracted \
		build/platform build/block build/gatesim build/density build/hardening build/runs build/kit build/qcrit
