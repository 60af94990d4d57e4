# ==============================================================================
# Makefile  Build and test andlay
# ==============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS      := signoff/primitives.toml
TABLES       := build/gmid
GMID_JOBS    ?=

export KLAYOUT_PATH

.PHONY: all install build tables test unit structure signoff clean kit pictures

all: install build tables

install:
	$(PYTHON) -m pip install --quiet -e .

kit:
	@test -d "$(KLAYOUT_PATH)" || { echo "PDK_ROOT must hold ihp-sg13g2 (now '$(PDK_ROOT)')" >&2; exit 1; }

build: kit
	rm -rf build/gds build/spice build/expects
	$(KLAYOUT) -zz -r andlay/build.py -rd root=$(CURDIR)

tables: $(TABLES)/built

$(TABLES)/built: andlay/sizing/tables.py | kit
	rm -f $@
	$(PYTHON) -m andlay.sizing.tables --out $(TABLES) $(if $(GMID_JOBS),--jobs $(GMID_JOBS))
	touch $@

pictures: kit
	$(KLAYOUT) -zz -r andlay/pictures.py -rd root=$(CURDIR)

unit:
	$(PYTHON) -m pytest -q tests

structure:
	$(PYTHON) -m andlay.structure --build build

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	$(MAKE) unit
	$(MAKE) structure
	$(MAKE) signoff

clean:
	rm -rf build
