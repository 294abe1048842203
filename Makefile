# hvrows: build the row cells and their views, and test them

PYTHON3 ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/ready
CELLS := eghv_inv_1 eghv_tap

.PHONY: all cells doc test unit signoff commit-views clean

all: cells doc

$(READY): requirements.txt
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

cells: | $(READY)
	$(PYTHON) -m errorguard.build $(CELLS)

doc: | $(READY)
	mkdir -p build/doc
	$(PYTHON) doc/template_tables.py > build/doc/template.rst

# After a change that moves them, copy the views just built over the committed ones.
commit-views: cells doc
	cp build/lef/*.lef lef/
	cp build/doc/template.rst doc/template.rst

unit: | $(READY)
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/hvrows.toml

test: unit signoff

clean:
	rm -rf build/gds build/lef build/doc build/signoff build/extracted
