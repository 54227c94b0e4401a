# BIOPS: chain at typical, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot

.PHONY: all test unit signoff tank stress-deck clean

all:
	signoff sim signoff/biops.toml rotate --corner tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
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

stress-deck:
	$(PYTHON) tools/stress_deck.py

clean:
	rm -rf build
