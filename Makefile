# BIOPS: chain at typical, tests and sign-off

PYTHON ?= python3
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot
comma := ,
space := $(empty) $(empty)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all test unit signoff layout layout-png tank stress-deck range-loaded mismatch crossings clean

all:
	signoff sim signoff/biops.toml rotate --corner tt

test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

# tank f0 and Q against vtune at three corners, then the table and plot in doc/
tank:
	@mkdir -p build/tank
	signoff sim signoff/biops.toml tank --corner $(subst $(space),$(comma),$(CORNERS)) --out build/tank/run \
	  | tee build/tank/run.log
	@for corner in $(CORNERS); do \
	  cp build/tank/run/spec/tank/$$corner/tank_table.txt build/tank/$$corner.txt || exit 1; \
	done
	$(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/tank_report.py build/tank doc

# drawn core: GDS for DRC, LVS and extraction, never committed
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/biops_core.py build/layout/biops_core.gds

layout-png: layout
	$(PYTHON_EXE) layout/biops_core_png.py build/layout/biops_core.gds doc/biops_core_layout.png

stress-deck:
	$(PYTHON) tools/stress_deck.py

# range on the schematic core with the loads the drawing was allowed
range-loaded:
	signoff sim benches/blocks/loaded.toml range_loaded --schematic --corner tt,ss_cold,ff_hot \
	  --at flo_ghz=26.5,28,29.5 --out build/range_loaded | tee build/range_loaded.log

# 100 fixed-seed mismatch samples of image rejection at tt and 28 GHz, outside CI
mismatch:
	@mkdir -p build
	signoff sim signoff/biops.toml irr --corner tt --samples 100 --at flo_ghz=28 --out build/mismatch \
	  | tee build/mismatch.log
	$(PYTHON) tools/mismatch_report.py build/mismatch doc/mismatch.rst

# the specification's ranges pulled apart, once outside CI
CROSSING_CORNERS := ss_cold_high,ff_hot_low,tt_rc_wcs,tt_rc_bcs
CROSSING = signoff sim crossings/crossings.toml
crossings:
	@mkdir -p build/crossings
	$(CROSSING) range --corner $(CROSSING_CORNERS) --at flo_ghz=26.5,29.5 --out build/crossings/range \
	  | tee build/crossings/range.log
	$(CROSSING) irr --corner $(CROSSING_CORNERS) --at flo_ghz=29.5 --samples 0 --out build/crossings/irr | tee build/crossings/irr.log
	$(CROSSING) rotate --corner $(CROSSING_CORNERS) --out build/crossings/rotate | tee build/crossings/rotate.log
	$(CROSSING) range rotate --corner tt --at ibias_ua=80,120 --at flo_ghz=29.5 --out build/crossings/ibias \
	  | tee build/crossings/ibias.log
	$(CROSSING) settle --corner ss_cold --at vhigh=1.08 --at vddh=3.135,3.465 --out build/crossings/pins \
	  | tee build/crossings/pins.log
	$(PYTHON) tools/crossings_report.py build/crossings doc/crossings_table.rst

clean:
	rm -rf build
