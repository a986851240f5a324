# BADOS build

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Virtual environment
# laygo2 0.6.9 does not declare numpy, pyyaml and matplotlib, so they are pinned beside it
PACKAGES = numpy==2.4.6 laygo2==0.6.9 pyyaml==6.0.5 matplotlib==3.11.2 gdspy==1.6.13 pytest==9.2.0 klayout==0.30.12
BASE_PYTHON ?= python3
VENV = build/venv
VENV_STAMP = $(VENV)/bados-packages
PYTHON = $(HERE)/$(VENV)/bin/python

# A patched copy of the tree must run its own source, so the package is taken from
# this Makefile's folder ahead of the venv's link to the original tree.
BADOS = PYTHONPATH=$(HERE) $(PYTHON) -m bados

# Parallel ngspice runs of the tables and the Pelgrom fit
JOBS ?= $(shell nproc)

DEVICES = nfet_01v8 pfet_01v8 nfet_01v8_lvt nfet_g5v0d10v5 pfet_g5v0d10v5
CORNERS = tt ss_hot ff_cold sf fs
LIMITS_FILE = signoff/sampler.limits.toml

# Python sources of each step, following the imports of the code that the step runs.
# Every command also imports the other commands' modules, which only add their options.
CLI_SOURCES = bados/__init__.py bados/__main__.py bados/cli.py bados/errors.py
LUT_SOURCES = $(CLI_SOURCES) bados/files.py bados/kit.py bados/spice.py bados/lut.py
PELGROM_SOURCES = $(LUT_SOURCES) bados/pelgrom.py
SIZES_SOURCES = $(CLI_SOURCES) bados/files.py bados/sizes.py
SIZE_SOURCES = $(PELGROM_SOURCES) $(SIZES_SOURCES) bados/size/__init__.py
SCHEMATIC_SOURCES = $(SIZES_SOURCES) bados/xschem.py
LAYOUT_SOURCES = $(SIZES_SOURCES) $(wildcard bados/layout/*.py)
PEX_SOURCES = $(SIZES_SOURCES) bados/pex.py

# Build products
# calamp's sizer also writes its subcells, of which ota has a layout of its own
LUT_FILES = $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),build/lut/$(device)_$(corner).npz))
PELGROM_FILE = build/lut/pelgrom.json
CP_SIZES = build/sizes/chargepump.toml
CALAMP_CELLS = ota tswitch holdbuffer levelshift
CALAMP_SIZES = build/sizes/calamp.toml $(CALAMP_CELLS:%=build/sizes/%.toml)
SIZES_FILES = $(CP_SIZES) $(CALAMP_SIZES)
CP_SCHEMATIC = build/xschem/chargepump.sch build/xschem/chargepump.sym build/netlist/chargepump.spice
CALAMP_SCHEMATIC = $(foreach cell,calamp $(CALAMP_CELLS),build/xschem/$(cell).sch build/xschem/$(cell).sym) \
	build/netlist/calamp.spice build/netlist/ota.spice
GDS_FILES = build/gds/chargepump.gds build/gds/ota.gds
PEX_FILE = build/pex/chargepump.spice

# A failed step leaves no half-written file behind
.DELETE_ON_ERROR:

.PHONY: all test venv lut bench-lut pelgrom sizes schematic layout pex views design signoff clean FORCE

all: lut pelgrom views signoff

# Unit tests, after the tables and the fit that they read
test: lut pelgrom | $(VENV_STAMP)
	PYTHONPATH=$(HERE) $(PYTHON) -m pytest -v tests

# Install the pinned packages, and link the package to this tree as an editable install
# does. pip runs again only when the list above differs from the one installed.
venv: $(VENV_STAMP)

ifneq ($(strip $(file < $(VENV_STAMP))),$(strip $(PACKAGES)))
$(VENV_STAMP): FORCE
endif

$(VENV_STAMP):
	test -x $(PYTHON) || $(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --disable-pip-version-check --no-input --progress-bar off $(PACKAGES)
	printf '%s\n' '$(HERE)' > "$$($(PYTHON) -c 'import sysconfig; print(sysconfig.get_path("purelib"))')/bados.pth"
	printf '%s\n' '#!/bin/sh' 'exec "$$(dirname "$$0")/python" -m bados "$$@"' > $(VENV)/bin/bados
	chmod +x $(VENV)/bin/bados
	printf '%s\n' '$(strip $(PACKAGES))' > $@

# Lookup tables and mismatch fits
lut: $(LUT_FILES)

# bados lut runs every time, because it also sweeps again a table that does not load.
# It leaves an up-to-date table alone, and make reads the times again after the
# recipe, so the later steps follow only the tables that were written.
$(LUT_FILES) &: $(LUT_SOURCES) $(LIMITS_FILE) FORCE | $(VENV_STAMP)
	$(BADOS) lut --devices $(DEVICES) --corners $(CORNERS) --jobs $(JOBS) --out build/lut

# Benchmark of the table sweep, which is no part of all or test: every table swept
# again with $(JOBS) workers and then in one process, and the times printed side by side
BENCH_DIR = build/bench-lut
BENCH_LUT = $(BADOS) lut --devices $(DEVICES) --corners $(CORNERS) --force

bench-lut: | $(VENV_STAMP)
	rm -rf $(BENCH_DIR)
	$(BENCH_LUT) --jobs $(JOBS) --out $(BENCH_DIR)/jobs --times $(BENCH_DIR)/jobs.json
	$(BENCH_LUT) --jobs 1 --out $(BENCH_DIR)/single --times $(BENCH_DIR)/single.json --against $(BENCH_DIR)/jobs.json

pelgrom: $(PELGROM_FILE)

# bados pelgrom also runs every time: it fits only the devices whose own key changed
# and leaves the file alone when none did
$(PELGROM_FILE): $(PELGROM_SOURCES) $(LIMITS_FILE) FORCE | $(VENV_STAMP)
	$(BADOS) pelgrom --devices $(DEVICES) --jobs $(JOBS) --out $@

# Sizes, schematics, netlists and layouts of the blocks
sizes: $(SIZES_FILES)

$(CP_SIZES): spec/chargepump.toml $(LIMITS_FILE) $(SIZE_SOURCES) bados/size/chargepump.py $(LUT_FILES) $(PELGROM_FILE) | $(VENV_STAMP)
	$(BADOS) size chargepump --spec spec/chargepump.toml --lut build/lut --out $@

$(CALAMP_SIZES) &: spec/calamp.toml $(LIMITS_FILE) $(SIZE_SOURCES) bados/size/calamp.py $(LUT_FILES) $(PELGROM_FILE) | $(VENV_STAMP)
	$(BADOS) size calamp --spec spec/calamp.toml --lut build/lut --out build/sizes/calamp.toml

schematic: $(CP_SCHEMATIC) $(CALAMP_SCHEMATIC)

$(CP_SCHEMATIC) &: $(CP_SIZES) $(SCHEMATIC_SOURCES) | $(VENV_STAMP)
	$(BADOS) schematic chargepump --sizes $(CP_SIZES) --sch-dir build/xschem --netlist-dir build/netlist

$(CALAMP_SCHEMATIC) &: $(CALAMP_SIZES) $(SCHEMATIC_SOURCES) | $(VENV_STAMP)
	$(BADOS) schematic ota --sizes build/sizes/ota.toml --sch-dir build/xschem --netlist-dir build/netlist
	$(BADOS) schematic calamp --sizes build/sizes/calamp.toml --sch-dir build/xschem --netlist-dir build/netlist

layout: $(GDS_FILES)

build/gds/%.gds: build/sizes/%.toml $(LAYOUT_SOURCES) | $(VENV_STAMP)
	$(BADOS) layout $* --sizes $< --out $@

# Magic's extraction of the pump with the fingers of each device merged, which the sign-off simulates
pex: $(PEX_FILE)

$(PEX_FILE): build/gds/chargepump.gds $(CP_SIZES) $(PEX_SOURCES) | $(VENV_STAMP)
	$(BADOS) pex chargepump --gds build/gds/chargepump.gds --sizes $(CP_SIZES) --out $@

views: sizes schematic layout pex

# Refresh the committed views from the build
design: $(SIZES_FILES) $(CP_SCHEMATIC) $(CALAMP_SCHEMATIC)
	mkdir -p design/sizes design/xschem
	cp $(SIZES_FILES) design/sizes/
	cp $(filter %.sch %.sym,$(CP_SCHEMATIC) $(CALAMP_SCHEMATIC)) design/xschem/

# The sign-off takes every core, whatever JOBS says
signoff: views
	signoff run signoff/sampler.toml

# Build products, leaving the virtual environment in place
clean:
	rm -rf build/lut build/bench-lut build/sizes build/xschem build/netlist build/gds build/pex build/signoff

FORCE:
