# hvrows: build the row cells and their views, and test them

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
CELLS := eghv_inv_1 eghv_tap

.PHONY: all cells extract lib doc test unit signoff commit-views clean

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

unit: | $(READY)
	$(PYTHON) -m pytest -q tests

signoff: cells lib
	signoff run signoff/hvrows.toml

test: unit signoff

clean:
	rm -rf build/gds build/lef build/lib build/verilog build/char build/doc build/signoff build/extracted
