PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/limnand.toml
CODES := $(shell seq -s, 0 31)

.PHONY: run test netlists trim

# Read pattern at tt, schematic
run:
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --samples 0
	cat build/signoff/limnand.sim.pattern/spec/table.md

# CI
test:
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "== signoff/pending"; cat signoff/pending; exit $$status

# Generated netlist
netlists:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) benches/gen_leakage_meas.py

# Reference code sweep at tt; commit trim/record.csv and set benches/trim_code.inc to its code_mid
trim:
	mkdir -p build/trim
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --at trim_code=$(CODES) --out build/trim/sim | tee build/trim/sweep.txt
	$(PYTHON) trim/record.py build/trim/sweep.txt trim/record.csv
