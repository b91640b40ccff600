# Texvell: simulation, review runs and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
NGRUN = $(PYTHON) scripts/ngrun.py
RUNS = doc/runs

.PHONY: run test netlists check-netlists headroom conveyor dac-check signoff clean

# Code sweep at typical
run: netlists
	$(NGRUN) benches/sweep.spice --corner tt --out build/run/sweep/tt > /dev/null
	$(PYTHON) -m texvell.measure sweep build/run/sweep/tt

test:
	$(PYTHON) -m pytest -q tests
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

# Generated netlists
netlists: spice/tuning_dac.spice

spice/tuning_dac.spice: scripts/gen_tuning_dac.py
	$(PYTHON) scripts/gen_tuning_dac.py

check-netlists:
	$(PYTHON) scripts/gen_tuning_dac.py
	git diff --exit-code -- spice/tuning_dac.spice

# Review runs, recorded under doc/runs
STAMP = echo "\# written by make $@ on $$(date -u +%F), schematic netlists"

headroom:
	{ $(STAMP); \
	  $(NGRUN) benches/blocks/headroom.spice --corner ss_cold --out build/run/headroom/ss_cold \
	    | grep -E '^[a-z_0-9]+ = '; } | tee $(RUNS)/headroom_ss_cold.txt

# Phases are read at the filter's corner for that code and process corner,
# taken from the sign-off sweep (tt and ff_cold, codes 8 and 15)
CONVEYOR_CASES = tt:8:16meg tt:15:22meg ff_cold:8:22meg ff_cold:15:30meg

conveyor:
	{ $(STAMP); \
	for case in $(CONVEYOR_CASES); do \
	  set -- $$(echo $$case | tr ':' ' '); \
	  echo "# $$1, code $$2, corner $$3"; \
	  $(NGRUN) benches/blocks/conveyor.spice --corner $$1 --param code=$$2 --param corner=$$3 \
	    --out build/run/conveyor/$$1-$$2 | grep -E '^[a-z_0-9]+ = ' || exit 1; \
	done; } | tee $(RUNS)/conveyor.txt

dac-check:
	{ $(STAMP); \
	for corner in tt ss_hot ss_cold ff_cold; do \
	  echo "# $$corner"; \
	  $(NGRUN) benches/blocks/dac_check.spice --corner $$corner --out build/run/dac_check/$$corner \
	    | grep -E '^(iout_code|worst|smallest)' || exit 1; \
	done; } | tee $(RUNS)/dac_check.txt

signoff: netlists
	mkdir -p build
	signoff run signoff/texvell.toml | tee build/signoff.log
	{ echo "<!-- copied by make signoff from the spec table of signoff run signoff/texvell.toml on $$(date -u +%F), schematic netlists -->"; \
	  cat build/signoff/texvell/spec/table.md; } > $(RUNS)/signoff.md

clean:
	rm -rf build
