# Build every layout and schematic from source, test, and sign off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

RING_CELLS := nmos_mirror_id pmos_mirror_cc nmos_pair_cc hbt_array_1x8 hbt_array_4x32 rppd_array cmim_array
CELLS := $(RING_CELLS)
CELL_GDS := $(CELLS:%=build/gds/%.gds)
BLOCK_GDS := build/gds/bandgap_core.gds build/gds/bandgap.gds
GDS := $(CELL_GDS) $(BLOCK_GDS)
SCHEMATICS := $(CELLS:%=cells/primitives/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCKS := bandgap converter
BLOCK_CELLS := bandgap bandgap_core
SCHEMATIC_bandgap_core := blocks/bandgap/bandgap_core.sch
CONVERTER_CELLS := vcm_bias vi_converter ref_converter ref_switch integrator comparator sd_analog
$(foreach cell,$(CONVERTER_CELLS),$(eval SCHEMATIC_$(cell) := blocks/converter/$(cell).sch))
NETLISTS := $(BLOCK_CELLS:%=build/netlist/%.spice) $(CONVERTER_CELLS:%=build/netlist/%.spice)

.PHONY: all install layouts cell-layouts block-layouts floorplans schematics netlists check-layout check-cell-layout \
  check-block-layout check-rules test signoff clean

all: layouts schematics netlists

netlists: $(NETLISTS)

install: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

# The test cells build apart from the blocks, so that a fault planted in a primitive is
# judged on its test cell even where it also breaks a block's generator.
layouts: cell-layouts block-layouts
cell-layouts: $(CELL_GDS)
block-layouts: $(BLOCK_GDS)

# The tree's own package comes first, so that a patched copy builds from its own code.
build/gds/%.gds: layout/%.py $(wildcard porcell/*.py) | $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PYTHON) layout/$*.py $@

build/gds/bandgap_core.gds: blocks/bandgap/layout.py blocks/bandgap/circuit.py blocks/bandgap/make_sch.py \
  blocks/bandgap/sizing/sizes.toml blocks/bandgap/sizing/parameters.toml $(wildcard porcell/*.py) | $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/bandgap/layout.py $@

build/gds/bandgap.gds: blocks/bandgap/top_layout.py blocks/bandgap/layout.py blocks/bandgap/circuit.py \
  blocks/bandgap/make_sch.py blocks/bandgap/sizing/sizes.toml blocks/bandgap/sizing/parameters.toml \
  $(wildcard porcell/*.py) | $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/bandgap/top_layout.py $@

# The floorplan picture of the bandgap's design note, committed beside it
floorplans: doc/bandgap_floorplan.png

doc/bandgap_floorplan.png: build/gds/bandgap.gds blocks/bandgap/floorplan.py | $(VENV)/installed
	PYTHONPATH=$(CURDIR) $(PYTHON) blocks/bandgap/floorplan.py $< $@

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: cells/primitives/make_spice.py | $(VENV)/installed
	$(PYTHON) cells/primitives/make_spice.py

check-layout: check-cell-layout check-block-layout

check-cell-layout: cell-layouts
	$(PYTHON) -m porcell.checks.centroid $(CELL_GDS)
	$(PYTHON) -m porcell.checks.ring $(RING_CELLS:%=build/gds/%.gds)

# A block's core also has its units counted against its schematic (DR-16).
check-block-layout: block-layouts netlists
	$(PYTHON) -m porcell.checks.centroid --schematic build/netlist/bandgap_core.spice build/gds/bandgap_core.gds
	$(PYTHON) -m porcell.checks.centroid --schematic build/netlist/bandgap.spice build/gds/bandgap.gds
	$(PYTHON) -m porcell.checks.ring $(BLOCK_GDS)

check-rules: layouts
	$(PYTHON) -m porcell.checks.latchup $(GDS)
	$(PYTHON) -m porcell.checks.wide_metal $(GDS)

test: all check-layout check-rules
	$(PYTHON) -m pytest -q

# Every configuration runs whole; the target fails when any run fails.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build/gds build/signoff build/extracted build/netlist

# The fragment turns on .SECONDEXPANSION, so it comes after every rule above.
include mk/xschem.mk

blocks/bandgap/bandgap.sch blocks/bandgap/bandgap_core.sch: blocks/bandgap/circuit.py blocks/bandgap/sizing/sizes.toml blocks/bandgap/sizing/parameters.toml
build/netlist/bandgap.spice: blocks/bandgap/bandgap_core.sch blocks/bandgap/bandgap_core.sym

$(CONVERTER_CELLS:%=blocks/converter/%.sch): blocks/converter/circuit.py $(wildcard blocks/converter/sizing/*.toml)
build/netlist/sd_analog.spice: $(filter-out blocks/converter/sd_analog.%,$(CONVERTER_CELLS:%=blocks/converter/%.sch) $(CONVERTER_CELLS:%=blocks/converter/%.sym))
