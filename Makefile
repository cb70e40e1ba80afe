PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON ?= python3
KLAYOUT ?= klayout

CELLS := am2
GDS := $(CELLS:%=build/gds/%.gds)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all test signoff check pending clean

all: $(GDS)

build/gds/%.gds: schematics/%.spice jamloom/blocks/%.py $(wildcard jamloom/*.py jamloom/prims/*.py jamloom/layout/*.py)
	$(KLAYOUT) -zz -r jamloom/layout/build.py -rd cell=$* -rd out=$@

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

check: all
	@status=0; $(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
