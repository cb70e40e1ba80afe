VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout

CELLS := am2
GDS := $(CELLS:%=build/gds/%.gds)
PRIMS := pair_abba mirror_112 caparray_4 ring_pair
PRIM_GDS := $(PRIMS:%=build/prims/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_SOURCES := $(wildcard jamloom/*.py jamloom/prims/*.py jamloom/prims/templates/*.j2 jamloom/layout/*.py jamloom/blocks/*.py)
JAMLOOM := $(PYTHON) -m jamloom.cli

.PHONY: all venv prims test signoff layout-checks check pending crossings study sizing kit clean

all: kit $(GDS) prims

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "ihp-sg13g2 is not installed under PDK_ROOT"; exit 1; }

# PYTHON ENVIRONMENT
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e .
	touch $@

# LAYOUTS
build/gds/%.gds: schematics/%.spice $(LAYOUT_SOURCES) | kit
	$(KLAYOUT) -zz -r jamloom/layout/build.py -rd cell=$* -rd out=$@

# PRIMITIVES
# Each signed-off primitive is made by its command, which writes the GDS and its netlist together.
# The parameters live in these recipes, so the Makefile is a prerequisite.
prims: $(PRIM_GDS)

build/prims/pair_abba.gds: $(LAYOUT_SOURCES) Makefile | kit venv
	$(JAMLOOM) pair --dev sg13_hv_nmos --w 2 --l 0.45 --nf 4 --pattern ABBA --dummies 1 -o $@

build/prims/mirror_112.gds: $(LAYOUT_SOURCES) Makefile | kit venv
	$(JAMLOOM) mirror --dev sg13_hv_pmos --ratio 1:1:2 --centroid -o $@

build/prims/caparray_4.gds: $(LAYOUT_SOURCES) Makefile | kit venv
	$(JAMLOOM) caparray --dev cap_cmim --units 4 --centroid --shield -o $@

build/prims/ring_pair.gds: build/prims/pair_abba.gds $(LAYOUT_SOURCES) Makefile | kit venv
	$(JAMLOOM) ring --kind ptap --around build/prims/pair_abba.gds -o $@

# CHECKS
test: venv kit
	$(PYTHON) -m pytest -q tests

signoff: venv all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Rings, shields and centroids, which extraction does not see; each table lives beside its placement code.
layout-checks: venv all
	@status=0; \
	$(PYTHON) -m jamloom.checks.shields --table jamloom/prims/layout.toml $(PRIM_GDS) || status=1; \
	$(PYTHON) -m jamloom.checks.shields --table jamloom/blocks/layout.toml $(GDS) || status=1; \
	$(PYTHON) -m jamloom.checks.centroid --table jamloom/prims/layout.toml $(PRIM_GDS) || status=1; \
	exit $$status

# Crossings of the operating range, run outside CI with each block's shortest bench.
# The figures go into doc/am2.rst, doc/multiplier_study.rst and doc/frontend.rst.
# A missed row must not stop the other runs, so each line's status is ignored; read the printed rows.
crossings: venv all
	-signoff sim benches/crossings/pe.toml droop --corner fast_hot --samples 40
	-signoff sim benches/crossings/pe.toml droop --corner slow_cold,slow_bcs,fast_wcs
	-signoff sim benches/crossings/pe.toml framehold --corner fast_hot
	-signoff sim benches/crossings/pe.toml window --corner slow_cold,fast_hot,slow_bcs,fast_wcs --schematic
	-signoff sim benches/crossings/pe.toml twotone --corner slow_cold,fast_hot,slow_bcs,fast_wcs --schematic
	-signoff sim benches/crossings/pe.toml settle --corner slow_cold,fast_hot,slow_bcs,fast_wcs --schematic
	-signoff sim benches/crossings/pe.toml frontend --corner slow_cold,fast_hot,slow_bcs,fast_wcs --schematic

# Multiplier topology study, run outside CI; the figures go into doc/multiplier_study.rst.
# The hold bench keeps the zeroed A2U's nulls for 20 ms at sf_hot, the leakiest corner.
study: venv
	$(PYTHON) -m jamloom.study --workers 2
	$(PYTHON) -m jamloom.analysis.gain
	signoff sim signoff/pe.toml hold --corner sf_hot --schematic
	signoff sim signoff/pe.toml step --corner tt,slow,fast,sf_hot,fs_cold --schematic
	signoff sim signoff/pe.toml pinned --corner tt,slow,fast,sf_hot,fs_cold --schematic

# Store switch length and hold plate of the memory, run outside CI; the figures go into doc/am2.rst.
sizing: venv
	$(PYTHON) benches/am2/sizing.py 2:15.4x4.8 2:5.7x5.7 1.5:5.7x5.7 1:5.7x5.7 1:5.5x5.5 0.7:5.5x5.5 0.45:5.5x5.5

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: venv all
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory layout-checks || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
