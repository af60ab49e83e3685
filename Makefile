# witness-therm: build, test and sign-off.
#   make trip    the main job: the whole circuit at typical, trip temperatures printed
#   make check   what CI runs: build from source, unit tests, signoff run on every configuration
#   make layout  bg_core's layout from the kit's KLayout PCells (build/gds/bg_core.gds) and its PNG
#   make reduced Magic's extraction of bg_core (signoff extract) and its reduced form
#                (build/reduced/bg_core.spice), which the models configurations simulate
#   make crossings  each block's shortest bench at the specification's crossings (not in CI),
#                docs/crossings.md
#   make supply-logic  the 1.2 V current with the controller as kit cells (not in CI)
#   make trip-mismatch the untrimmed trip over 50 mismatch samples and its split by mismatch family
#                over the first 10 (not in CI), docs/trip-mismatch.md
#   make flow    the controller through the kit's stock OpenROAD flow (also a bench in CI), build/flow
#   make datasheet-plots RUN="CI run of DATE, commit HASH"  the datasheet's plots (docs/figures/ds_*.png)
#                from the run folders that the last `make check` left in build/signoff
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
T0 := $(shell date +%s)
timed = echo "[make] $(1): $$(( $$(date +%s) - $(T0) )) s"

.PHONY: check build ctrl layout reduced unit signoff pending trip crossings supply-logic trip-mismatch sim-% clean flow datasheet-plots

check: build unit pending signoff

build: ctrl layout reduced

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/bg_core.py -rd out=build/gds/bg_core.gds
	@$(call timed,layout drawn)

# signoff extract runs Magic and the match, and writes build/extracted/bg_core.spice; the
# reduction (layout/reduce_extraction.py) prints what it merged and moved.
reduced: layout
	signoff extract signoff/bg_core.toml bg_core
	python3 layout/reduce_extraction.py build/extracted/bg_core.spice -o build/reduced/bg_core.spice \
	  --separate-on vb --schematic cells/bg_core.spice --carry selft
	@$(call timed,extraction reduced)

ctrl:
	bash scripts/build_ctrl.sh
	@$(call timed,controller built)

unit: build
	python3 -m pytest -q tests
	@$(call timed,unit tests done)

pending:
	@echo "---- signoff/pending: rows, cells and faults not met or not built yet ----"
	@cat signoff/pending
	@echo "----"

# Every configuration at once, each into its own log (printed whole when all have ended):
# the small ones fill the cores while the main one's long runs finish.
signoff: build
	@mkdir -p build/logs; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "[make] signoff run $$config (log build/logs/$$name.log)"; \
	  signoff run $$config -j $(JOBS) > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  pid=$${entry%%:*}; name=$${entry#*:}; \
	  if wait $$pid; then result=0; else result=$$?; status=1; fi; \
	  echo "[make] ---- signoff run $$name (exit $$result) ----"; cat build/logs/$$name.log; \
	done; \
	$(call timed,signoff run done); \
	exit $$status

trip: build
	signoff sim signoff/witness_therm.toml trip --corner typ --out build/sim-trip

crossings: build
	bash scripts/crossings.sh

supply-logic: build
	signoff sim signoff/supply_logic/witness_therm_supply_logic.toml supply --corner typ --out build/supply-logic

trip-mismatch: build
	python3 scripts/trip_mismatch.py --samples 50 --jobs $(JOBS) --out build/trip-mismatch

datasheet-plots:
	@[ -n "$(RUN)" ] || { echo "make datasheet-plots RUN=\"CI run of DATE, commit HASH\": name the run whose folders are in build/signoff"; exit 2; }
	python3 scripts/datasheet_plots.py --signoff build/signoff --run "$(RUN)" --out docs/figures

sim-%: build
	signoff sim signoff/witness_therm.toml $* --corner typ --out build/sim-$*

# The controller through the kit's stock OpenROAD flow (not ORFS's lvs), its three figures
# printed: scripts/flow.sh, design note 77. All output in build/flow.
flow:
	SIGNOFF_DIR= bash scripts/flow.sh

clean:
	rm -rf build
