# BADOS build

PYTHON ?= python3
HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# A patched copy of the tree must run its own source, so the package is taken from
# this Makefile's folder and never from an installed copy.
BADOS = PYTHONPATH=$(HERE) $(PYTHON) -m bados

BLOCK = chargepump
DEVICES = nfet_01v8 pfet_01v8
CORNERS = tt ss_hot

# Python sources of each step, following the package's imports
COMMON_SOURCES = bados/__init__.py bados/__main__.py bados/cli.py bados/errors.py
LUT_SOURCES = $(COMMON_SOURCES) $(wildcard bados/kit.py bados/spice.py bados/lut.py)
PELGROM_SOURCES = $(LUT_SOURCES) $(wildcard bados/pelgrom.py)
SIZE_SOURCES = $(LUT_SOURCES) $(wildcard bados/sizes.py bados/size/*.py bados/gain.py)
SCHEMATIC_SOURCES = $(COMMON_SOURCES) bados/sizes.py bados/xschem.py
LAYOUT_SOURCES = $(COMMON_SOURCES) bados/sizes.py $(wildcard bados/layout/*.py bados/layout/*/*.py)
PEX_SOURCES = $(COMMON_SOURCES) bados/sizes.py bados/pex.py

# Build products
LUT_FILES = $(foreach device,$(DEVICES),$(foreach corner,$(CORNERS),build/lut/$(device)_$(corner).npz))
PELGROM_FILE = build/lut/pelgrom.json
SIZES_FILE = build/sizes/$(BLOCK).toml
SCHEMATIC_FILES = build/xschem/$(BLOCK).sch build/xschem/$(BLOCK).sym
NETLIST_FILE = build/netlist/$(BLOCK).spice
GDS_FILE = build/gds/$(BLOCK).gds
PEX_FILE = build/pex/$(BLOCK).spice

# A failed step leaves no half-written file behind
.DELETE_ON_ERROR:

.PHONY: all test lut pelgrom sizes schematic layout pex views design signoff clean

all: lut pelgrom views signoff

test:
	PYTHONPATH=$(HERE) $(PYTHON) -m pytest -q tests

# Lookup tables and mismatch fits
lut: $(LUT_FILES)

# bados lut skips a table whose sweep has not changed, so the tables are touched
# afterwards to keep make from asking again
$(LUT_FILES) &: $(LUT_SOURCES)
	$(BADOS) lut --devices $(DEVICES) --corners $(CORNERS) --out build/lut
	touch -c $(LUT_FILES)

pelgrom: $(PELGROM_FILE)

$(PELGROM_FILE): $(PELGROM_SOURCES)
	$(BADOS) pelgrom --devices $(DEVICES) --out $@

# Sizes, schematic, netlist and layout of the block
sizes: $(SIZES_FILE)

$(SIZES_FILE): spec/$(BLOCK).toml $(SIZE_SOURCES) $(LUT_FILES) $(PELGROM_FILE)
	$(BADOS) size $(BLOCK) --spec spec/$(BLOCK).toml --lut build/lut --out $@

schematic: $(SCHEMATIC_FILES) $(NETLIST_FILE)

$(SCHEMATIC_FILES) $(NETLIST_FILE) &: $(SIZES_FILE) $(SCHEMATIC_SOURCES)
	$(BADOS) schematic $(BLOCK) --sizes $(SIZES_FILE) --sch-dir build/xschem --netlist-dir build/netlist

layout: $(GDS_FILE)

$(GDS_FILE): $(SIZES_FILE) $(LAYOUT_SOURCES)
	$(BADOS) layout $(BLOCK) --sizes $(SIZES_FILE) --out $@

# Magic's extraction with the fingers of each device merged, which the sign-off simulates
pex: $(PEX_FILE)

$(PEX_FILE): $(GDS_FILE) $(SIZES_FILE) $(PEX_SOURCES)
	$(BADOS) pex $(BLOCK) --gds $(GDS_FILE) --sizes $(SIZES_FILE) --out $@

views: sizes schematic layout pex

# Refresh the committed views from the build
design: $(SIZES_FILE) $(SCHEMATIC_FILES)
	mkdir -p design/sizes design/xschem
	cp $(SIZES_FILE) design/sizes/$(BLOCK).toml
	cp $(SCHEMATIC_FILES) design/xschem/

signoff: views
	signoff run signoff/sampler.toml

# Build products, leaving the virtual environment in place
clean:
	rm -rf build/lut build/sizes build/xschem build/netlist build/gds build/pex build/signoff
