# bitrfcells build

PYTHON ?= python3
VENV := .venv
VENV_PYTHON := $(VENV)/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

CELLS := guard_ring hbt_pair hv_mirror hv_devices rsil_array rppd_array cmim_array rf_route resistor_grids cmim_blocks
HBT_CELLS := guard_ring hbt_pair
CONFIGS := signoff/primitives.toml signoff/qcirc.toml
SOURCES := $(shell find bitrfcells -name '*.py' -o -name '*.toml')

.PHONY: all venv layouts netlists check-guard qcirc-sizes qcirc-devices qcirc-schematics qcirc-operating qcirc-signal-path signoff test clean

all: check-guard qcirc-sizes signoff

# Set up the virtual environment
$(VENV)/.installed: pyproject.toml
	@echo "make: setting up $(VENV)"
	$(PYTHON) -m venv $(VENV)
	$(VENV_PYTHON) -m pip install --quiet --upgrade pip
	$(VENV_PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

# Write the sizes for schematics and benches
build/sizes.tcl build/sizes.spice: bitrfcells/primitives/sizes.toml bitrfcells/sizes.py build/qcirc/sizes.json $(VENV)/.installed
	@echo "make: writing $@"
	$(VENV_PYTHON) -m bitrfcells.sizes $@

# Size the quasi-circulator from its targets and the single-device table
QCIRC := bitrfcells/blocks/qcirc
build/qcirc/sizes.json: $(QCIRC)/sizing.py $(QCIRC)/targets.toml $(QCIRC)/devices.toml signoff/qcirc.limits.toml $(VENV)/.installed
	@echo "make: sizing the quasi-circulator"
	$(VENV_PYTHON) -m bitrfcells.blocks.qcirc.sizing --output build/qcirc

qcirc-sizes: build/qcirc/sizes.json

# Write the quasi-circulator's schematics and symbols, whose series units follow the sizes
QCIRC_CELLS := qcirc qcirc_bias qcirc_balun qcirc_branch qcirc_sense qcirc_transconductor qcirc_output
QCIRC_SCHEMATICS := $(foreach cell,$(QCIRC_CELLS),xschem/$(cell).sch xschem/$(cell).sym)
.PRECIOUS: $(QCIRC_SCHEMATICS)
$(QCIRC_SCHEMATICS) &: build/qcirc/sizes.json $(QCIRC)/schematic.py
	@echo "make: writing the quasi-circulator's schematics"
	$(VENV_PYTHON) -m bitrfcells.blocks.qcirc.schematic --sizes build/qcirc/sizes.json --output xschem
	@touch $(QCIRC_SCHEMATICS)

qcirc-schematics: $(QCIRC_SCHEMATICS)

# Netlist the quasi-circulator with its own sizes and symbols
build/netlist/qcirc.spice: $(QCIRC_SCHEMATICS) build/qcirc/sizes.json
	@echo "make: netlisting qcirc"
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; source build/qcirc/sizes.tcl; append XSCHEM_LIBRARY_PATH :[pwd]/xschem' \
	  -o build/netlist -N qcirc.spice xschem/qcirc.sch
	@test -s $@ || { echo "make: xschem wrote no netlist for qcirc"; exit 1; }

# Compare the sizing's DC stacks with the schematic's operating point
qcirc-operating: build/netlist/qcirc.spice
	$(VENV_PYTHON) -m bitrfcells.blocks.qcirc.operating

# Measure the signal path at every locked corner, and write its tables into the docs
qcirc-signal-path: build/netlist/qcirc.spice
	$(VENV_PYTHON) -m bitrfcells.blocks.qcirc.signal_path --report doc/qcirc_signal_path_tables.md

# Write the single-device table again, after a change of kit or unit sizes
qcirc-devices: $(VENV)/.installed
	$(VENV_PYTHON) -m bitrfcells.blocks.qcirc.characterise

# Draw every layout
build/gds/%.gds: $(SOURCES) $(VENV)/.installed
	@echo "make: drawing $*"
	$(VENV_PYTHON) -m bitrfcells.build --output build/gds $*

layouts: $(CELLS:%=build/gds/%.gds)

# Draw the cells that read the sizing
build/gds/resistor_grids.gds build/gds/rf_route.gds build/gds/cmim_blocks.gds: build/qcirc/sizes.json

# Check the guard ring around every HBT
check-guard: $(HBT_CELLS:%=build/gds/%.gds)
	@status=0; for cell in $(HBT_CELLS); do \
	  echo "make: checking the guard ring of $$cell"; \
	  $(VENV_PYTHON) -m bitrfcells.checks.guard build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# Write the resistor array schematics, whose units follow the pattern in the sizes table
RESISTOR_SCHEMATICS := xschem/rsil_array.sch xschem/rppd_array.sch
.PRECIOUS: $(RESISTOR_SCHEMATICS)
$(RESISTOR_SCHEMATICS): xschem/%_array.sch: bitrfcells/primitives/sizes.toml bitrfcells/schematic.py bitrfcells/primitives/rsil_array.py $(VENV)/.installed
	@echo "make: writing $@"
	$(VENV_PYTHON) -m bitrfcells.schematic $*_array $@

# Write the schematics whose counts and units follow the sizing
SIZED_SCHEMATICS := xschem/resistor_grids.sch xschem/rf_route.sch xschem/cmim_blocks.sch
.PRECIOUS: $(SIZED_SCHEMATICS)
$(SIZED_SCHEMATICS): xschem/%.sch: build/qcirc/sizes.json $(SOURCES) $(VENV)/.installed
	@echo "make: writing $@"
	$(VENV_PYTHON) -m bitrfcells.schematic $* $@

# Netlist every schematic
build/netlist/%.spice: xschem/%.sch build/sizes.tcl
	@echo "make: netlisting $*"
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; source build/sizes.tcl' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "make: xschem wrote no netlist for $*"; exit 1; }

netlists: $(CELLS:%=build/netlist/%.spice)

# Judge every configuration
signoff: layouts netlists build/sizes.spice build/netlist/qcirc.spice
	@for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: $(VENV)/.installed build/qcirc/sizes.json
	@echo "make: running the tests"
	$(VENV_PYTHON) -m pytest -v

clean:
	rm -rf build
