# witness-therm: build, test and sign-off.
#   make trip    the main job: the whole circuit at typical, trip temperatures printed
#   make check   what CI runs: build from source, unit tests, signoff run on every configuration
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
T0 := $(shell date +%s)
timed = echo "[make] $(1): $$(( $$(date +%s) - $(T0) )) s"

.PHONY: check build ctrl unit signoff pending trip sim-% clean

check: build unit pending signoff

build: ctrl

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

signoff: build
	@for config in $(CONFIGS); do \
	  echo "[make] signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@$(call timed,signoff run done)

trip: build
	signoff sim signoff/witness_therm.toml trip --corner typ --out build/sim-trip

sim-%: build
	signoff sim signoff/witness_therm.toml $* --corner typ --out build/sim-$*

clean:
	rm -rf build
