# ==============================================================================
# Makefile  Build and test andlay
# ==============================================================================

PYTHON       ?= python3
KLAYOUT      ?= klayout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS      := signoff/primitives.toml signoff/ota.toml
TABLES       := build/gmid
GMID_JOBS    ?=
SIZING_JOBS  ?= $(shell nproc)
RTL          := build/rtl
MC_SAMPLES   ?= 200
MC_SEED      ?= 2
MC_JOBS      ?= $(shell nproc)

export KLAYOUT_PATH

.PHONY: all install build tables sizing sizing-check test unit structure signoff clean kit pictures rtl rtl-test mc

all: install rtl build tables sizing-check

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

# the full search takes minutes; make runs only the check of the committed sizes
sizing: tables build
	$(PYTHON) -m andlay.sizing.ota --jobs $(SIZING_JOBS) --write cells/ota/sizes.spice --doc doc/sizing_corners.rst

sizing-check: tables build
	$(PYTHON) -m andlay.sizing.ota --jobs $(SIZING_JOBS) --check cells/ota/sizes.spice

# vlnggen ends with status 0 even when Verilator or the compiler fails, so the library is checked
rtl: $(RTL)/control.so

$(RTL)/control.so: rtl/control.v
	mkdir -p $(RTL)
	rm -rf $@ $(RTL)/control_obj_dir
	cd $(RTL) && ngspice vlnggen ../../rtl/control.v > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -20 $(RTL)/vlnggen.log >&2; echo "rtl: vlnggen wrote no $@" >&2; exit 1; }

rtl-test:
	mkdir -p $(RTL)/tb
	iverilog -g2012 -Wall -o $(RTL)/tb/control_tb.vvp rtl/control_tb.v rtl/control.v
	vvp -n $(RTL)/tb/control_tb.vvp

# more Monte Carlo samples than CI runs, with another seed, into the datasheet's histogram
mc: rtl
	signoff sim signoff/ota.toml mc --schematic --samples $(MC_SAMPLES) --seed $(MC_SEED) -j $(MC_JOBS) --out build/mc
	$(PYTHON) -m andlay.bench.mc_report --runs build/mc/spec/mc --samples $(MC_SAMPLES) --seed $(MC_SEED) \
		--svg doc/mc_histogram.svg

pictures: kit
	$(KLAYOUT) -zz -r andlay/pictures.py -rd root=$(CURDIR)

unit:
	$(PYTHON) -m pytest -q tests

structure:
	$(PYTHON) -m andlay.structure --build build

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: all
	$(MAKE) rtl-test
	$(MAKE) unit
	$(MAKE) structure
	$(MAKE) signoff

clean:
	rm -rf build
