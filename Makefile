# Build every layout and schematic from source, test, and sign off.

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CELLS := nmos_mirror_id pmos_mirror_cc nmos_pair_cc
GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=cells/primitives/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all install layouts schematics check-layout test signoff clean

all: layouts schematics

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

layouts: $(GDS)

build/gds/%.gds: layout/%.py $(wildcard porcell/*.py) $(VENV)/installed
	$(PYTHON) layout/$*.py $@

schematics: $(SCHEMATICS)

$(SCHEMATICS) &: cells/primitives/make_spice.py | $(VENV)/installed
	$(PYTHON) cells/primitives/make_spice.py

check-layout: layouts
	$(PYTHON) -m porcell.checks.centroid $(GDS)
	$(PYTHON) -m porcell.checks.ring $(GDS)

test: all check-layout
	$(PYTHON) -m pytest -q

# Every configuration runs whole; the target fails when any run fails.
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build/gds build/signoff build/extracted
