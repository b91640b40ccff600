# Texvell: simulation, review runs and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -e -o pipefail -c

PYTHON ?= python3
SIM = signoff sim
BLOCKS = sims/blocks.toml
RUNS = doc/runs
CORNERS = tt,ss_hot,ss_cold,ff_cold

.PHONY: run test netlists check-netlists headroom conveyor dac-check signoff clean

# Code sweep at typical
run: netlists layout
	rm -rf build/run/sweep
	$(SIM) signoff/texvell.toml sweep --corner tt --out build/run/sweep

test: layout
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

# Block runs and crossings through signoff sim, recorded under doc/runs
# The first line of a record names the target, the time and the netlists that signoff sim reports.
STAMP = echo "\# written by make $@ on $$(date -u '+%F %H:%M') UTC from signoff sim ($$(sed -n 's/^Not a sign-off\. \(.*\); runs in .*/\1/p' $(1) | sort -u | paste -sd ';'))"

# One figure a line from each run's summary, and signoff's verdict on any row
FIGURES = awk '/^row /{print; next} /^[a-z_]+ [^:]+: [a-z_0-9]+=/{split($$0, part, ": "); sub(/^[a-z_]+ /, "", part[1]); print "\# " part[1]; n = split(part[2], figure, ", "); for (i = 1; i <= n; i++) {sub(/=/, " = ", figure[i]); print figure[i]}}'

comma = ,
empty =
space = $(empty) $(empty)

.PHONY: op-check op-kick startup-cases overload-cases damping idle-crossing crossings model model-tuning datasheet

# Headroom reads device parameters by instance name, which holds on the schematic alone
headroom:
	rm -rf build/run/headroom && mkdir -p build/run/headroom
	$(SIM) $(BLOCKS) headroom --corner ss_cold --schematic --out build/run/headroom/sim | tee build/run/headroom/sim.log
	{ $(call STAMP,build/run/headroom/sim.log); $(FIGURES) build/run/headroom/sim.log; } > $(RUNS)/headroom_ss_cold.txt

# Phases are read at the filter's corner for that code and process corner,
# taken from the sign-off sweep (tt and ff_cold, codes 8 and 15).
# The last run holds the conveyor_function row at code 8 and every corner.
CONVEYOR_CASES = tt:8:16meg tt:15:22meg ff_cold:8:22meg ff_cold:15:30meg

conveyor:
	rm -rf build/run/conveyor && mkdir -p build/run/conveyor
	{ for case in $(CONVEYOR_CASES); do \
	    set -- $$(echo $$case | tr ':' ' '); \
	    $(SIM) signoff/cvcii.toml conveyor --corner $$1 --at code=$$2 --at corner=$$3 --out build/run/conveyor/$$1-$$2; \
	  done; \
	  $(SIM) signoff/cvcii.toml conveyor --out build/run/conveyor/code8; } | tee build/run/conveyor/sim.log
	{ $(call STAMP,build/run/conveyor/sim.log); $(FIGURES) build/run/conveyor/sim.log; } > $(RUNS)/conveyor.txt

dac-check:
	rm -rf build/run/dac_check && mkdir -p build/run/dac_check
	$(SIM) $(BLOCKS) dac_check --corner $(CORNERS) -j 2 --out build/run/dac_check/sim | tee build/run/dac_check/sim.log
	{ $(call STAMP,build/run/dac_check/sim.log); $(FIGURES) build/run/dac_check/sim.log; } > $(RUNS)/dac_check.txt

# Band-pass follower alone at the ends and the middle of the code range
.PHONY: follower
follower:
	rm -rf build/run/follower && mkdir -p build/run/follower
	$(SIM) $(BLOCKS) follower --corner $(CORNERS) --at code=0,8,15 -j 2 --out build/run/follower/sim | tee build/run/follower/sim.log
	{ $(call STAMP,build/run/follower/sim.log); $(FIGURES) build/run/follower/sim.log; } > $(RUNS)/follower.txt

# Plain .op at every code, corner and crossing, one ngspice run a case, with
# the bits through 10 kohm and straight from the supply or ground (bitres=0).
# Only the log tells how ngspice found the .op, so the verdict is drawn here.
# A case passes where Newton, gmin or source stepping found it (not the
# transient fallback) and the deck's settled flag says X1, Z1, X2 and OUT lie
# within 25 mV of IN and the supply current is that of a chip. The record
# counts the passes. The target fails only where a case left no log or no
# result (a deck error), not where ngspice found no operating point ('none').
# The crossings' corners and the sign-off corners meet in one configuration,
# written here, since sims/blocks.toml holds the bench and sims/crossings.toml the corners.
OP_CROSSINGS = $(CROSSINGS),ff_slow_passives_cold
OP_CORNERS = $(CORNERS),$(OP_CROSSINGS)
OP_CODES = 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
OP_DRIVES = 10k 0
OP_CONFIG = build/run/op_check/op_check.toml
# make op-check OP_OPTIONS=reltol=1e-4 OP_RECORD=op_check_reltol.txt runs the same cases with ngspice options
OP_OPTIONS =
OP_RECORD = op_check.txt
OP_ROW = printf '%-21s %4s %-6s %7s %7s %8s %8s %8s %9s %9s  %-15s %s\n'

op-check:
	rm -rf build/run/op_check && mkdir -p build/run/op_check
	printf 'include = "sims/crossings.toml"\n\n[[bench]]\nname = "op_check"\ndeck = "benches/blocks/op_check.spice"\n' > $(OP_CONFIG)
	$(if $(OP_OPTIONS),printf '\n[spice]\noptions = "$(OP_OPTIONS)"\n' >> $(OP_CONFIG))
	start=$$(date +%s); \
	  $(SIM) $(OP_CONFIG) op_check --corner $(OP_CORNERS) --at code=$(subst $(space),$(comma),$(OP_CODES)) \
	    --at bitres=$(subst $(space),$(comma),$(OP_DRIVES)) -j 2 --out build/run/op_check/sim > build/run/op_check/sim.log 2>&1 || true; \
	  echo $$(( $$(date +%s) - start )) > build/run/op_check/seconds
	{ $(call STAMP,build/run/op_check/sim.log); \
	  echo "# $(words $(subst $(comma),$(space),$(OP_CORNERS))) corners, $(words $(OP_CODES)) codes and $(words $(OP_DRIVES)) bit drives in $$(cat build/run/op_check/seconds) s with -j 2, ngspice options: $(or $(OP_OPTIONS),the defaults)"; \
	  $(OP_ROW) corner code bits 'V(IN)' 'V(OUT)' 'V(X1)' 'V(Z1)' 'V(X2)' 'error_mv' 'supply_ma' 'op found by' verdict; \
	  for corner in $(subst $(comma),$(space),$(OP_CORNERS)); do for drive in $(OP_DRIVES); do for code in $(OP_CODES); do \
	    case $$drive in 0) bits=direct; run=0.0;; *) bits=$$drive; run=$$drive;; esac; \
	    log=build/run/op_check/sim/spec/op_check/$${corner}_bitres_$${run}_code_$$code.0/run.log; \
	    value() { local found=$$(sed -n "s/^$$1 = //p" $$log 2>/dev/null | tail -1); echo $${found:--}; }; \
	    if [ ! -f $$log ]; then found='no run'; \
	    elif grep -q -E 'Transient op failed|operating point could not be simulated' $$log; then found='none'; \
	    elif grep -q '^Error' $$log || [ "$$(value settled)" = - ]; then found='no result'; \
	    elif grep -q 'Transient op started' $$log; then found='transient op'; \
	    elif grep -qi 'source stepping completed' $$log; then found='source stepping'; \
	    elif grep -qi 'gmin stepping completed' $$log; then found='gmin stepping'; \
	    elif grep -qi 'stepping' $$log; then found='unknown'; \
	    else found='Newton'; fi; \
	    verdict=fail; \
	    case "$$found" in Newton|'gmin stepping'|'source stepping') [ "$$(value settled)" = 1 ] && verdict=pass;; esac; \
	    $(OP_ROW) $$corner $$code $$bits $$(value in_v) $$(value out_v) $$(value x1_v) $$(value z1_v) $$(value x2_v) \
	      $$(value error_mv) $$(value supply_ma) "$$found" $$verdict; \
	  done; done; done; } > build/run/op_check/table.txt
	{ count() { awk -v corners=",$$1," -v bits="$$2" '$$NF ~ /^(pass|fail)$$/ && index(corners, "," $$1 ",") && (bits == "" || $$3 == bits) {n++; if ($$NF == "pass") p++} END {printf "%d of %d", p, n}' build/run/op_check/table.txt; }; \
	  for corner in $(subst $(comma),$(space),$(OP_CORNERS)); do \
	    echo "$$corner: $$(count $$corner 10k) pass with the bits through 10 kohm, $$(count $$corner direct) direct"; \
	  done; \
	  echo "sign-off corners: $$(count $(CORNERS)) pass"; \
	  echo "crossings: $$(count $(OP_CROSSINGS)) pass"; \
	  echo "in all: $$(count $(OP_CORNERS)) cases pass"; } >> build/run/op_check/table.txt
	cp build/run/op_check/table.txt $(RUNS)/$(OP_RECORD)
	cat $(RUNS)/$(OP_RECORD)
	! grep -q -E ' (no run|no result) +fail$$' $(RUNS)/$(OP_RECORD)

# Transient from the plain .op with a 10 mV, 20 ns kick at IN:
# make op-kick KICK_CORNER=ss_cold KICK_CODE=1
KICK_CORNER = tt
KICK_CODE = 0

op-kick:
	rm -rf build/run/op_kick
	$(SIM) $(BLOCKS) op_kick --corner $(KICK_CORNER) --at code=$(KICK_CODE) --out build/run/op_kick

# Start-up from a dead chip at codes 0, 8 and 15: 1 us and 100 us supply ramps,
# and IREF switched on 10 us after a 1 us ramp. Each case is judged 20 us after
# the supply is up, or after IREF is switched on, against the startup row's 25 mV.
STARTUP_CODES = 0 8 15
STARTUP_CASES = ramp=1u ramp=100u delay=10u
STARTUP_ROW = printf '%-8s %4s %-10s %9s  %s\n'

startup-cases:
	rm -rf build/run/startup_cases && mkdir -p build/run/startup_cases
	{ $(SIM) $(BLOCKS) startup_cases --corner $(CORNERS) --at code=$(subst $(space),$(comma),$(STARTUP_CODES)) \
	    --at ramp=1u,100u -j 2 --out build/run/startup_cases/ramp || true; \
	  $(SIM) $(BLOCKS) startup_cases --corner $(CORNERS) --at code=$(subst $(space),$(comma),$(STARTUP_CODES)) \
	    --at delay=10u -j 2 --out build/run/startup_cases/late || true; } > build/run/startup_cases/sim.log 2>&1
	{ $(call STAMP,build/run/startup_cases/sim.log); \
	  $(STARTUP_ROW) corner code case error_mv verdict; \
	  for corner in $(subst $(comma),$(space),$(CORNERS)); do for code in $(STARTUP_CODES); do for case in $(STARTUP_CASES); do \
	    error=$$(sed -n "s/^startup_cases $$corner code=$$code\.0 $$case: .*error_mv=\([^,]*\).*/\1/p" build/run/startup_cases/sim.log); \
	    verdict=fail; \
	    [ -n "$$error" ] && awk "BEGIN {exit !($$error <= 25)}" && verdict=pass; \
	    $(STARTUP_ROW) $$corner $$code $$case $${error:--} $$verdict; \
	  done; done; done; } > build/run/startup_cases/table.txt
	passed=$$(grep -c ' pass$$' build/run/startup_cases/table.txt || true); \
	  echo "$$passed of 36 cases pass" >> build/run/startup_cases/table.txt; \
	  cp build/run/startup_cases/table.txt $(RUNS)/startup_cases.txt; \
	  cat $(RUNS)/startup_cases.txt; \
	  [ "$$passed" = 36 ]

# Describing functions of the loop's two current paths at code 0 and every
# corner, with and without the damper (benches/blocks/damping.spice)
damping:
	rm -rf build/run/damping && mkdir -p build/run/damping
	$(SIM) $(BLOCKS) damping --corner $(CORNERS) -j 2 --out build/run/damping/sim | tee build/run/damping/sim.log
	{ $(call STAMP,build/run/damping/sim.log); \
	  for corner in $(subst $(comma),$(space),$(CORNERS)); do echo "\# $$corner"; \
	    grep -a -E '^(at amp_mv|g[123]_us|ratio[123]|phase[123])' build/run/damping/sim/spec/damping/$$corner/run.log; done; } > $(RUNS)/damping.txt
	[ "$$(grep -c '^g3_us' $(RUNS)/damping.txt)" = 20 ]

# Overload recovery: a square (kind 1) and a sine (kind 2) burst between VSS
# and VDD, and a late reference with no burst (kind 0, IREF 3, 10 and 30 us
# after a 1 us ramp), at codes 0, 1, 2, 8 and 15 and every corner. Each case
# is judged against the overload rows: OUT within 25 mV of IN 20 us after the
# burst (25 us after IREF with no burst), and at most 10 mV peak-to-peak over
# the last 5 us.
OVERLOAD_CODES = 0 1 2 8 15
OVERLOAD_JOBS = 4
OVERLOAD_CASES = 100

overload-cases:
	rm -rf build/run/overload_cases && mkdir -p build/run/overload_cases
	{ $(SIM) $(BLOCKS) overload --corner $(CORNERS) --at code=$(subst $(space),$(comma),$(OVERLOAD_CODES)) \
	    --at kind=1,2 -j $(OVERLOAD_JOBS) --out build/run/overload_cases/burst || true; \
	  $(SIM) $(BLOCKS) overload --corner $(CORNERS) --at code=$(subst $(space),$(comma),$(OVERLOAD_CODES)) \
	    --at kind=0 --at delay=3u,10u,30u -j $(OVERLOAD_JOBS) --out build/run/overload_cases/late || true; } \
	  > build/run/overload_cases/sim.log 2>&1
	{ $(call STAMP,build/run/overload_cases/sim.log); \
	  awk -f scripts/overload_table.awk build/run/overload_cases/sim.log; } > build/run/overload_cases/table.txt
	passed=$$(grep -c ' pass$$' build/run/overload_cases/table.txt || true); \
	  echo "$$passed of $(OVERLOAD_CASES) cases pass" >> build/run/overload_cases/table.txt; \
	  cp build/run/overload_cases/table.txt $(RUNS)/overload_cases.txt; \
	  cat $(RUNS)/overload_cases.txt; \
	  [ "$$passed" = $(OVERLOAD_CASES) ]

# The tuner's idle current at the supplies' crossing: ff, 85 C, VDD 3.6 V, VDDL 1.08 V
idle-crossing:
	rm -rf build/run/idle_crossing && mkdir -p build/run/idle_crossing
	$(SIM) sims/crossings.toml idle --corner ff_hot_high_vddl_low --out build/run/idle_crossing/sim | tee build/run/idle_crossing/sim.log
	{ $(call STAMP,build/run/idle_crossing/sim.log); $(FIGURES) build/run/idle_crossing/sim.log; } > $(RUNS)/idle_crossing.txt
	! grep -q -i -E 'missed|not measured' $(RUNS)/idle_crossing.txt

# Crossings of the specification's ranges, outside CI (sims/crossings.toml).
# signoff sim judges every row at each crossing it runs. The offset runs with
# nominal devices, which leaves its sampled row out, so its limit is stated here.
CROSSINGS = ff_hot_low,ff_slow_passives,ss_fast_passives,sf_cold,sf_hot,fs_cold,fs_hot
SKEWED = sf_cold,sf_hot,fs_cold,fs_hot

crossings: netlists
	rm -rf build/run/crossings && mkdir -p build/run/crossings
	{ $(SIM) sims/crossings.toml sweep --corner $(CROSSINGS) -j 2 --out build/run/crossings/sweep || true; \
	  $(SIM) sims/crossings.toml two_tone step --corner ff_hot_low -j 2 --out build/run/crossings/fast_hot || true; \
	  $(SIM) sims/crossings.toml offset distortion --corner $(SKEWED) --samples 0 -j 2 \
	    --out build/run/crossings/skewed || true; } 2>&1 | tee build/run/crossings/sim.log
	{ $(call STAMP,build/run/crossings/sim.log); \
	  echo "# offset with nominal devices is held to -25 to 25 mV, the offset row's limit"; \
	  $(FIGURES) build/run/crossings/sim.log; \
	  grep -E '^[a-z_]+ [^:]+: ngspice' build/run/crossings/sim.log || true; \
	  echo "# small-signal analyses from a transient operating point (approximate, see scripts/approximate.awk):"; \
	  awk -f scripts/approximate.awk build/run/crossings/*/spec/*/*/run.log | sed 's|^build/run/crossings/[a-z_]*/spec/|# |'; } > $(RUNS)/crossings.txt
	! grep -q -i -E 'missed|not measured|ngspice: Error' $(RUNS)/crossings.txt

signoff: netlists layout
	mkdir -p build
	signoff run signoff/texvell.toml | tee build/signoff.log
	{ echo "<!-- copied by make signoff from the spec table of signoff run signoff/texvell.toml on $$(date -u +%F), extracted conveyor and schematic netlists of the other blocks -->"; \
	  cat build/signoff/texvell/spec/table.md; } > $(RUNS)/signoff.md

# signoff sim's summary line shortens a long list of figures, so the records
# take every line that the model printed at each corner
COMMAND_LOGS = for corner in $(subst $(comma),$(space),$(CORNERS)); do echo "\# $$corner"; cat $(1)/$$corner/command.log; done

# The model against the filter on the sign-off corners: parameters and predictions
# at codes 0, 8 and 15, then the corner alone at every code
model:
	rm -rf build/run/model && mkdir -p build/run/model
	$(SIM) $(BLOCKS) model_codes --corner $(CORNERS) -j 2 --out build/run/model/sim | tee build/run/model/sim.log
	{ $(call STAMP,build/run/model/sim.log); $(call COMMAND_LOGS,build/run/model/sim/spec/model_codes); } > $(RUNS)/model.txt

model-tuning:
	rm -rf build/run/model_tuning && mkdir -p build/run/model_tuning
	$(SIM) $(BLOCKS) model_tuning --corner $(CORNERS) -j 2 --out build/run/model_tuning/sim | tee build/run/model_tuning/sim.log
	{ $(call STAMP,build/run/model_tuning/sim.log); $(call COMMAND_LOGS,build/run/model_tuning/sim/spec/model_tuning); } > $(RUNS)/model_tuning.txt

# Tuning mode: the target table from the tuning bench at typical at every code,
# written to rtl/ with its record, and checked against a fresh one in CI
.PHONY: targets check-targets tuning-mismatch
TARGET_JOBS = 2

targets: layout
	$(PYTHON) scripts/gen_targets.py --jobs $(TARGET_JOBS) --record

check-targets: layout
	$(PYTHON) scripts/gen_targets.py --jobs $(TARGET_JOBS) --out build/run/check_targets
	git diff --exit-code -- rtl/tuner_targets.svh tests/cases/logic/ramps_tt.svh

# 3 sigma of f3 T_h over 30 fixed-seed samples at codes 2 and 14, typical and ss_cold,
# with the operating-point window of a mismatch run.
# The record keeps the table whether or not every group holds 5%.
MISMATCH_SAMPLES = 30
MISMATCH_JOBS = 2

tuning-mismatch: layout
	rm -rf build/run/tuning_mismatch && mkdir -p build/run/tuning_mismatch
	$(SIM) signoff/texvell.toml tuning --corner tt,ss_cold --at code=2,14 --at offset=0 --at window=0.1 --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
	  --out build/run/tuning_mismatch/sim > build/run/tuning_mismatch/sim.log 2>&1 || true
	{ $(call STAMP,build/run/tuning_mismatch/sim.log); \
	  $(PYTHON) scripts/tuning_spread.py build/run/tuning_mismatch/sim --samples $(MISMATCH_SAMPLES) || echo "# not every group holds 5%"; } \
	  > build/run/tuning_mismatch/table.txt
	cp build/run/tuning_mismatch/table.txt $(RUNS)/tuning_mismatch.txt
	cat $(RUNS)/tuning_mismatch.txt

# The offsets' true spread: 200 fixed-seed samples at each corner on the
# extracted conveyor, with mean, sigma and mean -/+ 3 sigma of the low-pass and
# band-pass offsets against 20 mV. The record keeps the table either way; a
# sample with no figure is listed there and fails the target.
.PHONY: offset-spread offset-split
SPREAD_SAMPLES = 200
SPREAD_JOBS = 8

offset-spread: layout
	rm -rf build/run/offset_spread && mkdir -p build/run/offset_spread
	$(SIM) signoff/texvell.toml offset --corner $(CORNERS) --samples $(SPREAD_SAMPLES) -j $(SPREAD_JOBS) \
	  --out build/run/offset_spread/sim > build/run/offset_spread/sim.log 2>&1 || true
	status=0; \
	{ $(call STAMP,build/run/offset_spread/sim.log); \
	  $(PYTHON) scripts/offset_spread.py build/run/offset_spread/sim --limit 20 || status=$$?; } > build/run/offset_spread/table.txt; \
	cp build/run/offset_spread/table.txt $(RUNS)/offset_spread.txt; \
	cat $(RUNS)/offset_spread.txt; \
	exit $$status

# Where the offsets' variance lies at ss_cold: each device's threshold and
# current factor moved by plus and minus one mismatch sigma in turn, on the schematic with
# nominal devices (scripts/offset_split.py)
SPLIT_JOBS = 4

offset-split:
	rm -rf build/run/offset_split && mkdir -p build/run/offset_split
	$(SIM) signoff/texvell.toml offset --corner ss_cold --samples 0 --schematic --out build/run/offset_split/sim \
	  > build/run/offset_split/sim.log 2>&1
	{ $(call STAMP,build/run/offset_split/sim.log); \
	  $(PYTHON) scripts/offset_split.py build/run/offset_split/sim/spec/offset/ss_cold --jobs $(SPLIT_JOBS); } \
	  > build/run/offset_split/table.txt
	cp build/run/offset_split/table.txt $(RUNS)/offset_split_ss_cold.txt
	cat $(RUNS)/offset_split_ss_cold.txt

# Datasheet plots from the model runs above and a sign-off run of the filter
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/datasheet_plots.py

# Conveyor layout, also writes spice/cvcii_wells.spice
.PHONY: layout
layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cvcii.py

clean:
	rm -rf build

# The tuner's logic: its Icarus benches against the ramp model, and its flow
# through OpenROAD to routed standard cells (left in build/flow, not committed).
# Both are command benches of the sign-off as well; these record their figures.
.PHONY: logic flow

logic:
	rm -rf build/run/logic && mkdir -p build/run/logic
	SIGNOFF_DIR=build/run/logic $(PYTHON) -m texvell.logic > build/run/logic/figures.txt
	{ echo "# written by make $@ on $$(date -u '+%F %H:%M') UTC from python3 -m texvell.logic on rtl/tuner.sv"; \
	  cat build/run/logic/figures.txt; } > $(RUNS)/logic.txt

flow:
	mkdir -p build/flow
	flow/run.sh build/flow > build/flow/figures.txt
	{ echo "# written by make $@ on $$(date -u '+%F %H:%M') UTC from flow/run.sh on rtl/tuner.sv"; \
	  cat build/flow/figures.txt; } > $(RUNS)/flow.txt
