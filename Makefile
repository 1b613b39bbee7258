# maar-slope ramp generator
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all test unit pending signoff cosim layout picture pairs staircase bench settled tolerance crossings ripple-sweep \
  ripple-mismatch flow array array-flow datasheet traverse clean

all: unit

# README test command: unit tests, open items, whole sign-off of every configuration
test: unit pending signoff

unit:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# The smaller configurations run beside signoff/ramp.toml, whose spec stage keeps most cores busy, and
# print their logs when it ends.
SIDE_CONFIGS := $(filter-out signoff/ramp.toml,$(SIGNOFF_CONFIGS))
signoff: layout cosim
	@mkdir -p build/signoff-logs
	@pids=""; for config in $(SIDE_CONFIGS); do \
	  signoff run $$config > build/signoff-logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	echo "== signoff run signoff/ramp.toml"; signoff run signoff/ramp.toml; status=$$?; \
	set -- $$pids; for config in $(SIDE_CONFIGS); do \
	  wait $$1 || status=1; shift; \
	  echo "== signoff run $$config"; cat build/signoff-logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# the controller compiled for d_cosim in the top and startup decks
cosim:
	@mkdir -p build/logic
	iverilog -g2012 -o build/logic/ctrl_cosim.vvp bench/ctrl_cosim.sv logic/ramp_ctrl.sv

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

# P/N pair table of the drawn core's extraction
pairs: layout
	signoff extract signoff/ramp_core.toml ramp_core
	$(PYTHON) layout/pairs.py build/extracted/ramp_core.spice

# main job: the whole circuit's staircase at typical, with its steps
staircase:
	signoff sim signoff/ramp.toml top --corner tt
	@$(PYTHON) bench/steps.py show build/signoff/ramp.sim.top/spec/top/tt/levels.txt

# one bench at one corner while designing: make bench BENCH=window CORNER=tt
bench:
	signoff sim signoff/ramp.toml $(BENCH) --corner $(CORNER)

# The settled reset state of every corner and of the sign-off's mismatch samples at tt, from which the
# staircase decks start (bench/settled.inc is committed). Run it again after any change to the circuit,
# the layout or the bench sources, since a sample's draws follow the order of the devices.
SETTLED_SAMPLES := 6
settled: layout
	rm -rf build/settle build/settle_samples
	signoff sim sweeps/settle.toml settle --corner tt,ss_cold,ff_hot --at vstart=-0.4,0.4 --samples 0 -j 3 \
	  --out build/settle
	signoff sim sweeps/settle.toml settle --corner tt --at vstart=-0.4,0.4 --samples $(SETTLED_SAMPLES) -j 3 \
	  --out build/settle_samples
	$(PYTHON) bench/settled_state.py build/settle/spec/settle --samples $(SETTLED_SAMPLES) \
	  --sample-run build/settle_samples/spec/settle --out bench/settled.inc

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

# shortest bench of each block at the crossings of the supply, temperature and passive ranges, outside CI;
# the settled reset state covers only the three corners, so the window and refresh reset for 24 cycles
CROSSINGS := ss_cold,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_JOBS ?= 4
crossings: layout
	signoff sim sweeps/crossings.toml loop --corner $(CROSSINGS) --samples 0 -j $(CROSSING_JOBS) --out build/crossings/loop
	signoff sim sweeps/crossings.toml window --corner $(CROSSINGS) --at vstart=-0.4,0.4 --at reset_cycles=24 \
	  --samples 0 -j $(CROSSING_JOBS) --out build/crossings/window
	signoff sim sweeps/crossings.toml refresh --corner $(CROSSINGS) --at reset_cycles=24 --samples 0 \
	  -j $(CROSSING_JOBS) --out build/crossings/refresh
	@cat build/crossings/loop/spec/values.csv build/crossings/window/spec/values.csv build/crossings/refresh/spec/values.csv

# Ripple phase sweep of the psr deck on the extracted core, outside CI: every 1 ns within 10 ns of each
# CLK edge, where the worst shifts of the mismatch samples peak about 4 ns wide, for the three worst
# samples of the last make ripple-mismatch (seed 0) and for ss_cold without mismatch. That is 42 phases,
# in 11 runs of four and a base run, each configuration. The base run of sample N is a signoff sim of
# samples 1 to N, so a high sample number costs N short runs first. The plot needs matplotlib, which is installed
# from PyPI into build/venv. The other tables in doc/ripple are earlier sweeps (doc/ripple.md).
SWEEP := doc/ripple
SWEEP_JOBS ?= 4
SWEEP_GRID := --edges 0,500 --coarse 500 --fine 1 --reach 10
SWEEP_SAMPLES ?= 2 30 12
VENV := build/venv
ripple-sweep: layout
	for sample in $(SWEEP_SAMPLES); do \
	  $(PYTHON) bench/ripple_sweep.py run --corner tt --sample $$sample $(SWEEP_GRID) \
	    --out build/ripple_sweep/tt_sample_$$sample --table $(SWEEP)/tt_sample_$${sample}_fine.csv \
	    --jobs $(SWEEP_JOBS) || exit 1; \
	done
	$(PYTHON) bench/ripple_sweep.py run --corner ss_cold $(SWEEP_GRID) --out build/ripple_sweep/ss_cold \
	  --table $(SWEEP)/ss_cold_fine.csv --jobs $(SWEEP_JOBS)
	test -x $(VENV)/bin/python || /usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/pip install -q matplotlib
	$(VENV)/bin/python bench/ripple_plot.py --out $(SWEEP)/sweep_fine.png \
	  $(foreach sample,$(SWEEP_SAMPLES),"tt sample $(sample)=$(SWEEP)/tt_sample_$(sample)_fine.csv") \
	  ss_cold=$(SWEEP)/ss_cold_fine.csv

# 30 mismatch samples at tt (seed 0, so samples 1 to 30) at the worst ripple phases of the sweep
RIPPLE_EDGES ?= ripple_edge1=999n ripple_edge2=499n ripple_edge3=998n ripple_edge4=498n
RIPPLE_RUN := build/ripple_mismatch
ripple-mismatch: layout
	signoff sim signoff/ramp.toml psr --corner tt --samples 30 --seed 0 -j $(SWEEP_JOBS) --out $(RIPPLE_RUN) \
	  $(foreach edge,$(RIPPLE_EDGES),--at $(edge))
	$(PYTHON) bench/ripple_sweep.py mismatch $(RIPPLE_RUN)/spec/psr --samples 30

# the controller through the stock OpenROAD flow into build/flow/ramp_ctrl, and its figures
flow:
	flow/run_flow.sh ramp_ctrl

# the many-column search: the array bench with the reconstruction, and the array controller through the flow
array:
	bash bench/array.sh build/array

array-flow:
	flow/run_flow.sh ramp_array_ctrl 16

# datasheet curves from the last `signoff run signoff/ramp.toml` (build/signoff/ramp), with the array
# bench's INL tables, and the recorded ripple sweep, with the layout picture; matplotlib comes from
# PyPI into build/venv
SIGNOFF_RUN ?= build/signoff/ramp
datasheet:
	test -x $(VENV)/bin/python || /usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -c "import matplotlib" 2>/dev/null || $(VENV)/bin/pip install -q matplotlib
	$(VENV)/bin/python doc/datasheet_plots.py --run $(SIGNOFF_RUN) --out doc/datasheet \
	  --ripple tt=$(SWEEP)/tt.csv ss_cold=$(SWEEP)/ss_cold.csv "tt sample 3=$(SWEEP)/tt_sample_3.csv" \
	  --array $(SIGNOFF_RUN)/spec/array/tt

# Whole-span traverse on the transistors at one corner, outside CI: reset at -0.4 V and 2,930 steps up,
# about 2 h of one core. A signoff sim run stops at 30 minutes, so a short run of the deck gives the
# deck and cells and ngspice runs the whole count on them. The model bench then runs at the same corner
# and bench/traverse.py compares the two. The traverse is kept once made; delete its folder to redo it.
TRAVERSE_STEPS := 2930
TRAVERSE := build/traverse/$(CORNER)
traverse: $(TRAVERSE)/traverse.txt
	rm -rf $(TRAVERSE)/model
	signoff sim signoff/ramp.toml model --corner $(CORNER) --samples 0 -j 1 --out $(TRAVERSE)/model
	$(PYTHON) bench/traverse.py $(TRAVERSE)/traverse.txt $(TRAVERSE)/model/spec/model/$(CORNER)/model_levels.txt \
	  --commit "$$(cat $(TRAVERSE)/commit)" --corner $(CORNER) | tee $(TRAVERSE)/compare.txt

build/traverse/%/traverse.txt: | layout
	rm -rf build/traverse/$* && mkdir -p build/traverse/$*/run
	signoff sim sweeps/traverse.toml traverse --corner $* --samples 0 -j 1 --out build/traverse/$*/short
	cp build/traverse/$*/short/spec/traverse/$*/run.sp build/traverse/$*/short/spec/traverse/$*/cells.spice \
	  build/traverse/$*/short/spice/.spiceinit build/traverse/$*/run/
	sed -i 's/^\.param traverse_steps=8$$/.param traverse_steps=$(TRAVERSE_STEPS)/' build/traverse/$*/run/run.sp
	grep -q '^\.param traverse_steps=$(TRAVERSE_STEPS)$$' build/traverse/$*/run/run.sp
	echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- netlist bench layout || echo ' with local changes')" \
	  > build/traverse/$*/commit
	cd build/traverse/$*/run && /usr/bin/time -v ngspice -b run.sp > run.log 2> time.log
	grep -q '^traverse_levels = $(TRAVERSE_STEPS)$$' build/traverse/$*/run/run.log
	mv build/traverse/$*/run/traverse.txt $@

clean:
	rm -rf build
