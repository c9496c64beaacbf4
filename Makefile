PDK_ROOT ?= /opt/pdk
CHIP ?= chips/uc1.toml
CELLS := ldo_essf ldo_ssf ldo_pass ldo_cap ldo
JOBS ?= $(shell nproc)

# PYTHON ENVIRONMENT
VENV := build/venv
PYTHON := $(VENV)/bin/python
ifeq ($(origin PYTHON),command line)
SETUP :=
else
SETUP := $(VENV)/installed
endif

export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMEGAPOLE_JOBS := $(JOBS)

# KLAYOUT RUNS
# The kit's PCell library writes its preprocessed modules into the temporary folder under fixed
# names and deletes them after loading, so two runs at once race on the same files. Every run gets
# its own folder under build/tmp, removed on exit with KLayout's status kept.
KLAYOUT = mkdir -p build/tmp && scratch=$$(mktemp -d $(CURDIR)/build/tmp/$(@F).XXXXXX) \
	&& trap 'rm -rf "$$scratch"' EXIT && TMPDIR=$$scratch klayout -zz

GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all tables size netlist layout extracted test benchmark signoff clean

all: tables size netlist layout extracted

PACKAGES := import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	print(*project["dependencies"], *project["optional-dependencies"]["test"])
SITE := import sysconfig; print(sysconfig.get_path("purelib"))

# The packages are read from pyproject.toml and the project goes on the path through a .pth
# file. An editable pip install would need the wheel package, which the project never imports.
$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q $$($(VENV)/bin/python -c '$(PACKAGES)')
	echo $(CURDIR) > $$($(VENV)/bin/python -c '$(SITE)')/omegapole.pth
	touch $@

# gm/ID tables, rebuilt only when the kit's models or the grid change
tables: $(SETUP)
	$(PYTHON) -m omegapole.cli tables --chip $(CHIP) --jobs $(JOBS)

size: tables
	$(PYTHON) -m omegapole.cli size --chip $(CHIP)

# the benches carry the model's crossovers, so emit follows the sizing
netlist: $(SETUP) size
	$(PYTHON) -m omegapole.cli emit

layout: $(GDS)

build/gds/%.gds: layout/%.py layout/analog.py layout/blocks.py sizing/%.json
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/$*.py

build/gds/ldo_pass.gds: layout/ldo_pass.py layout/wide.py layout/blocks.py layout/analog.py sizing/ldo.json
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/ldo_pass.py

build/gds/ldo_cap.gds: layout/ldo_cap.py layout/passive.py layout/blocks.py sizing/ldo.json
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/ldo_cap.py

build/gds/ldo.gds: layout/ldo.py layout/placer.py layout/ldo_pass.py layout/ldo_cap.py layout/wide.py \
		layout/passive.py layout/blocks.py layout/analog.py sizing/ldo.json
	@mkdir -p build/gds
	$(KLAYOUT) -r layout/ldo.py

# The regulator's benches run on Magic's extraction with its parallel fingers merged, as the schematic
# draws them; signoff matches this netlist against the schematic and compares its capacitance.
extracted: build/merged/ldo.spice

build/merged/ldo.spice: build/gds/ldo.gds netlist/ldo.spice omegapole/merge.py $(SETUP)
	@mkdir -p build/merged
	signoff extract signoff/ldo.toml ldo -D merged=
	$(PYTHON) -m omegapole.merge build/extracted/ldo.spice $@

doc/ldo.png: build/gds/ldo.gds layout/render.py
	$(KLAYOUT) -r layout/render.py -rd gds=$< -rd cell=ldo -rd png=$@

# pytest checks the committed wiring table against this extraction
test: $(SETUP) tables layout extracted
	$(PYTHON) -m pytest -q

# loop model against the ngspice loop bench at every corner, timed
benchmark: tables
	$(PYTHON) -m omegapole.ldo.benchmark

signoff: layout extracted
	signoff run signoff/ldo.toml

clean:
	rm -rf build/gds build/signoff build/extracted build/merged build/tmp
