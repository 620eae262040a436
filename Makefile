PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/limnand.toml
JOBS ?= 8
CODES := $(shell seq -s, 0 31)
CROSSINGS := ss_cold,ff_hot_low,ff_cold_high,ss_passives_fast,ff_passives_slow
CROSSING_BENCHES := dac startup test_code sense_range offset decoder leakage read_short wakeup

.PHONY: run test netlists trim gds plots datasheet-plots crossings offset-seeds sense-sweep timing-search

# Read pattern at tt on the extracted array and precharge row
run: gds
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --samples 0
	cat build/signoff/limnand.sim.pattern/spec/table.md

# CI
test: gds
	$(PYTHON) -m pytest -q tests
	$(PYTHON) layout/rules.py build/gds/limnand_array.gds build/gds/limnand_precharge.gds
	mkdir -p build/logs
	$(SIGNOFF) run signoff/limnand_core.toml > build/logs/limnand_core.txt 2>&1 & \
	$(SIGNOFF) run $(CONFIG) > build/logs/limnand.txt 2>&1; models=$$?; \
	wait $$!; analog=$$?; \
	cat build/logs/limnand_core.txt build/logs/limnand.txt; \
	echo "== signoff/pending"; cat signoff/pending; \
	test $$models -eq 0 -a $$analog -eq 0

# Drawn array and precharge row
gds:
	mkdir -p build/gds
	$(PYTHON) layout/limnand_array.py build/gds/limnand_array.gds
	$(PYTHON) layout/limnand_precharge.py build/gds/limnand_precharge.gds

# Pictures of the drawn cells in doc/
plots: gds
	$(PYTHON) layout/plot.py build/gds/limnand_array.gds doc/limnand_array.png
	$(PYTHON) layout/plot.py build/gds/limnand_precharge.gds doc/limnand_precharge.png

# Datasheet curves from a sign-off run (RUN, after `make test`) and the trim record.
# Needs matplotlib, which CI does not install.
RUN ?= build/signoff/limnand
datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN) --record trim/record.csv --out doc

# Generated netlists
netlists:
	$(PYTHON) cells/gen_array.py
	$(PYTHON) benches/gen_leakage_meas.py
	$(PYTHON) benches/gen_presets.py
	$(PYTHON) benches/gen_standby_macro.py

# Reference code sweep at tt; commit trim/record.csv and set benches/trim_code.inc to its code_mid
trim:
	mkdir -p build/trim
	$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 0 --at trim_code=$(CODES) -j $(JOBS) --out build/trim/sim | tee build/trim/sweep.txt
	$(PYTHON) trim/record.py build/trim/sweep.txt trim/record.csv

# Shortest bench of each block at the crossings of the specification's ranges; commit crossings/record.md.
# The offset runs three seeds. Two, the fewest that signoff takes, gave the same offset at
# ss_cold at its 0.5 mV step, which signoff refuses. CROSSING_BENCHES narrows a rerun
# after a block changes, and the record takes the last run of each.
crossings:
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	  samples=0; [ $$bench = offset ] && samples=3; \
	  rm -rf build/crossings/$$bench; \
	  $(SIGNOFF) sim crossings/limnand_crossings.toml $$bench --corner $(CROSSINGS) --samples $$samples \
	    --out build/crossings/$$bench > build/crossings/$$bench.txt 2>&1 \
	    || echo "signoff sim exited $$?" >> build/crossings/$$bench.txt; \
	done
	$(PYTHON) crossings/record.py build/crossings crossings/record.md

# Comparator offset over 200 seeds at tt; commit sense/offset_seeds.md and .csv
offset-seeds: gds
	rm -rf build/offset_seeds
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 200 --at vcm_ratio=0.5,0.75 -j $(JOBS) \
	  --out build/offset_seeds > build/offset_seeds.txt 2>&1 || echo "signoff sim exited $$?" >> build/offset_seeds.txt
	$(PYTHON) sense/record.py offset build/offset_seeds/spec/offset sense/offset_seeds.md sense/offset_seeds.csv

# Sense range at every code and corner, nominal devices; commit sense/sweep.md
sense-sweep: gds
	rm -rf build/sense_sweep
	$(SIGNOFF) sim $(CONFIG) sense_range --corner tt,ss_hot,ff_hot,sf_cold,fs_hot --samples 0 \
	  --at sweep_code=$(CODES) -j $(JOBS) --out build/sense_sweep > build/sense_sweep.txt 2>&1 \
	  || echo "signoff sim exited $$?" >> build/sense_sweep.txt
	$(PYTHON) sense/record.py sweep build/sense_sweep.txt sense/sweep.md

# Setup and hold of every input group at ss_hot and ff_hot on control and decoder; commit timing/record.md
timing-search:
	rm -rf build/timing_search
	$(SIGNOFF) sim $(CONFIG) timing_search --corner ss_hot,ff_hot --samples 0 -j 2 --out build/timing_search \
	  > build/timing_search.txt 2>&1 || echo "signoff sim exited $$?" >> build/timing_search.txt
	$(PYTHON) timing/search.py record build/timing_search.txt timing/record.md "make timing-search"
