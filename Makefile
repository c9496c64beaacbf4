PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CHIP ?= chips/uc1.toml
CELLS := ldo_essf ldo_ssf
JOBS ?= $(shell nproc)

export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMEGAPOLE_JOBS := $(JOBS)

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all tables size netlist layout test signoff clean

all: tables size netlist layout

# gm/ID tables, rebuilt only when the kit's models or the grid change
tables:
	$(PYTHON) -m omegapole.cli tables --chip $(CHIP) --jobs $(JOBS)

size: tables
	$(PYTHON) -m omegapole.cli size --chip $(CHIP)

netlist:
	$(PYTHON) -m omegapole.cli emit

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/analog.py sizing/%.json
	@mkdir -p build/gds
	klayout -zz -r layout/$*.py

test: tables layout
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run signoff/ldo.toml

clean:
	rm -rf build/gds build/signoff build/extracted
