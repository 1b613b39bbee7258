# maar-slope ramp generator
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all test unit pending signoff layout picture staircase bench tolerance crossings clean

all: unit

# README test command: unit tests, open items, whole sign-off of every configuration
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

signoff: layout
	@for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# the drawn core, from the Magic script, and its picture
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
layout:
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ramp_core.tcl \
	  > build/layout/ramp_core.log 2>&1 || { tail -20 build/layout/ramp_core.log; exit 1; }
	@test -s build/layout/ramp_core.gds

picture: layout
	$(PYTHON_EXE) layout/render.py build/layout/ramp_core.gds doc/ramp_core.png

# main job: the whole circuit's staircase at typical, with its steps
staircase:
	signoff sim signoff/ramp.toml top --corner tt
	@$(PYTHON) bench/steps.py show build/signoff/ramp.sim.top/spec/top/tt/levels.txt

# one bench at one corner while designing: make bench BENCH=window CORNER=tt
bench:
	signoff sim signoff/ramp.toml $(BENCH) --corner $(CORNER)

# the window at tt from 0 V again, with every tolerance ten times tighter, and the largest step change
WINDOW_RUN := build/signoff/ramp.sim.window/spec/window/tt_vstart_0.0
TIGHT := build/tolerance
tolerance:
	@test -f $(WINDOW_RUN)/levels.txt || { echo "run 'make bench BENCH=window' first"; exit 1; }
	rm -rf $(TIGHT) && mkdir -p $(TIGHT)
	cp $(WINDOW_RUN)/run.sp $(WINDOW_RUN)/cells.spice build/signoff/ramp.sim.window/spice/.spiceinit $(TIGHT)/
	sed -i 's/reltol=1e-4 vntol=1e-6 abstol=1e-12 chgtol=1e-15/reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16/' $(TIGHT)/run.sp
	grep -q 'reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16' $(TIGHT)/run.sp
	cd $(TIGHT) && ngspice -b run.sp > run.log
	$(PYTHON) bench/steps.py compare $(WINDOW_RUN)/levels.txt $(TIGHT)/levels.txt

# shortest bench of each block at the crossings of the supply, temperature and passive ranges, outside CI
CROSSINGS := ss_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
crossings: layout
	signoff sim sweeps/crossings.toml loop --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/loop
	signoff sim sweeps/crossings.toml window --corner $(CROSSINGS) --at vstart=-0.4,0.4 --samples 0 -j 4 \
	  --out build/crossings/window
	signoff sim sweeps/crossings.toml refresh --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/refresh
	@cat build/crossings/loop/spec/values.csv build/crossings/window/spec/values.csv build/crossings/refresh/spec/values.csv

clean:
	rm -rf build
