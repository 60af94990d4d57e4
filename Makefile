# ==============================================================================
# Makefile  Build and test andlay
# ==============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS      := signoff/primitives.toml

export PDK_ROOT KLAYOUT_PATH

.PHONY: all install build test unit signoff clean

all: install build

install:
	$(PYTHON) -m pip install --quiet -e .

build:
	rm -rf build/gds build/spice build/expects
	$(KLAYOUT) -zz -r andlay/build.py -rd root=$(CURDIR)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	$(MAKE) unit
	$(MAKE) signoff

clean:
	rm -rf build
