PYTHON ?= python3
TIARA_SIZER ?= $(PYTHON) -m tiara_sizer.cli
XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk

CELL := pulse_detector
DESIGN := designs/$(CELL).toml
NETLIST_DIR := build/xschem
STUDY := $(sort $(wildcard designs/study/*.toml))

.PHONY: all setup schematic netlist study layout picture test

all: setup netlist study layout

# the package with its test tools, installed again only when pyproject.toml changes
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

# committed schematics and symbols
schematic: setup
	$(TIARA_SIZER) schematic --design $(DESIGN) --out xschem
	for design in $(STUDY); do \
		$(TIARA_SIZER) schematic --design $$design --out xschem/study/$$(basename $$design .toml) || exit 1; \
	done

# schematic netlisted by xschem, the LVS reference and the simulated schematic
netlist: setup
	$(TIARA_SIZER) netlist --design $(DESIGN) --out $(NETLIST_DIR)

# the topology study's designs, each netlisted into build/study/NAME
study: setup
	for design in $(STUDY); do \
		$(TIARA_SIZER) netlist --design $$design --out build/study/$$(basename $$design .toml) || exit 1; \
	done

layout: setup
	$(TIARA_SIZER) layout --design $(DESIGN) --out build/gds/$(CELL).gds

# the committed picture of the layout in doc/
picture: layout
	$(PYTHON) doc/layout_picture.py build/gds/$(CELL).gds doc/$(CELL)_layout.png

test: setup
	$(PYTHON) -m pytest -q tests
