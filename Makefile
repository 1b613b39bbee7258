# maar-slope ramp generator
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all test unit pending signoff staircase bench tolerance clean

all: unit

# README test command: unit tests, open items, whole sign-off of every configuration
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff:
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# main job: the whole circuit's staircase at typical, with its steps
staircase:
	signoff sim signoff/ramp.toml top --corner tt
	@$(PYTHON) bench/steps.py show build/signoff/ramp.sim.top/spec/top/tt/levels.txt

# one bench at one corner while designing: make bench BENCH=window CORNER=tt
bench:
	signoff sim signoff/ramp.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
