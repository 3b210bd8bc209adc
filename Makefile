PYTHON ?= python3
TIARA_SIZER ?= $(PYTHON) -m tiara_sizer.cli
XSCHEM ?= xschem
PDK_ROOT ?= /opt/pdk

CELL := pulse_detector
DESIGN := designs/$(CELL).toml
NETLIST_DIR := build/xschem
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all setup schematic netlist layout test

all: setup netlist layout

# the package with its test tools, installed again only when pyproject.toml changes
setup: build/setup.stamp

build/setup.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet ".[test]"
	mkdir -p build && touch $@

# committed schematic and symbol
schematic: setup
	$(TIARA_SIZER) schematic --design $(DESIGN) --out xschem

# xschem reads $$PDK in the kit's xschemrc, and in batch mode it stops
# unless $$HOME/.xschem exists. It keeps only the last --tcl, so both
# settings share one. It exits 0 even when a symbol is missing, so the
# netlist is checked for the subcircuit line and for missing symbols.
netlist: setup
	$(TIARA_SIZER) schematic --design $(DESIGN) --out $(NETLIST_DIR)
	mkdir -p "$(HOME)/.xschem"
	rm -f $(NETLIST_DIR)/$(CELL).spice
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) $(XSCHEM) -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(NETLIST_DIR) $(NETLIST_DIR)/$(CELL).sch </dev/null
	grep -q '^\.subckt $(CELL) ' $(NETLIST_DIR)/$(CELL).spice
	! grep 'IS MISSING' $(NETLIST_DIR)/$(CELL).spice

layout: setup
	$(TIARA_SIZER) layout --design $(DESIGN) --out build/gds/$(CELL).gds

test: setup
	$(PYTHON) -m pytest -q tests
