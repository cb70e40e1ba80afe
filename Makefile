VENV := .venv
PYTHON := $(VENV)/bin/python
KLAYOUT ?= klayout

CELLS := am2
GDS := $(CELLS:%=build/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_SOURCES := $(wildcard jamloom/*.py jamloom/prims/*.py jamloom/layout/*.py jamloom/blocks/*.py)

.PHONY: all venv test signoff check pending crossings study kit clean

all: kit $(GDS)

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

# CHECKS
test: venv kit
	$(PYTHON) -m pytest -q tests

signoff: venv all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Crossings of the operating range, run outside CI; the figures go into doc/am2.rst.
crossings: venv all
	signoff sim benches/crossings/pe.toml droop --corner fast_hot --samples 40
	signoff sim benches/crossings/pe.toml droop --corner slow_cold

# Multiplier topology study, run outside CI; the figures go into doc/multiplier_study.rst.
study: venv
	$(PYTHON) -m jamloom.study --workers 2
	$(PYTHON) -m jamloom.analysis.gain

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: venv all
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
