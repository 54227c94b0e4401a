# BIOPS: chain at typical, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all test unit signoff layout layout-png tank stress-deck clean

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
	@for corner in $(CORNERS); do \
	  signoff sim signoff/biops.toml tank --corner $$corner | tee build/tank/$$corner.log && \
	  cp build/signoff/biops.sim.tank/spec/tank/$$corner/tank_table.txt build/tank/$$corner.txt || exit 1; \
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

clean:
	rm -rf build
