# halver build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test signoff check blocks crossings startup-mismatch model ports layout layout-png plots clean

all: signoff

include rtl/logic.mk

setup:
	bash scripts/setup.sh

test: setup
	$(PYTHON) -m pytest -v tests

# Run every configuration at once, each line marked with its name, because the
# drawn core's checks would otherwise leave most cores idle. The core's few runs
# take one core, so that the halver runs keep the others.
ONE_CORE := core

signoff: setup layout logic
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/$$name.status; \
	  echo "== signoff run $$config"; \
	  jobs=""; case " $(ONE_CORE) " in *" $$name "*) jobs="-j 1";; esac; \
	  ( signoff run $$config $$jobs; echo $$? > build/$$name.status ) 2>&1 | sed -u "s/^/$$name: /" & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/$$name.status 2>/dev/null || echo missing); \
	  echo "== $$config exited with $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "== simulation CPU minutes, from each run's log"; \
	$(PYTHON) scripts/sim_minutes.py build/signoff/*/spec $$(ls -d build/signoff/*/faults/*/run/spec 2>/dev/null) || status=1; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

check: test signoff

# Block testbenches outside CI
# Their configuration lies outside signoff/ to keep it out of the CI loop.
BLOCKS := benches/blocks/blocks.toml
CROSSINGS := slow_cold_high,fast_hot_low,slow_rc_low,fast_rc_high
JOBS ?= 2
STARTUP_JOBS ?= 3

# Run each block testbench at its usual corner
blocks:
	signoff sim $(BLOCKS) precharge_tb comparator_tb control_tb stack_dc_tb --corner typical -j $(JOBS) --out build/blocks/typical
	signoff sim $(BLOCKS) core_tb --corner slow_cold_typical_rc -j 1 --out build/blocks/slow_cold_typical_rc

# Run the shortest bench of each block at the crossings
crossings:
	signoff sim $(BLOCKS) precharge_tb comparator_tb control_tb core_tb --corner $(CROSSINGS) -j $(JOBS) --out build/crossings; \
	  status=$$?; cat build/crossings/spec/table.md; exit $$status

# Run start-up at 10 uA with six mismatch samples at each sign-off corner
startup-mismatch:
	signoff sim $(BLOCKS) startup -j $(STARTUP_JOBS) --out build/startup-mismatch; \
	  status=$$?; cat build/startup-mismatch/spec/table.md; exit $$status

# Model curves at typical, committed
# halver/model_plot.py writes doc/model_efficiency.png and doc/model_vout_ripple.png from the
# model bench run below and the transistor points of the last 'make signoff'.
MODEL_RUN := build/model
VALUES := build/signoff/halver/spec/values.csv
VALUES_SOURCE ?= $(VALUES)

model: setup layout logic
	@test -f $(VALUES) || { echo "model: $(VALUES) is missing, run 'make signoff' first"; exit 1; }
	signoff sim signoff/halver.toml model --corner typical -j 1 --out $(MODEL_RUN)
	$(PYTHON) -m halver.model_plot --run $(MODEL_RUN) --values $(VALUES) --source "$(VALUES_SOURCE)" --out doc

# Run the CLK and VREF port-load testbench at each sign-off corner
ports:
	signoff sim $(BLOCKS) ports_tb --corner typical,slow_cold,fast_hot -j 1 --out build/ports; \
	  status=$$?; cat build/ports/spec/table.md; exit $$status

# Core layout: the PDK's device cells from Magic, placed and wired by layout/core.py
layout: build/gds/core.gds

build/cells/.done: layout/cells.tcl
	@mkdir -p build/cells
	$(MAGIC) layout/cells.tcl > build/cells/magic.log 2>&1 || { tail -n 20 build/cells/magic.log; exit 1; }
	@grep '^cells:' build/cells/magic.log
	@touch $@

build/gds/core.gds: layout/core.py build/cells/.done
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/core.py $@

# Picture of the core for the README, committed
layout-png: build/gds/core.gds
	klayout -zz -r layout/png.py

# Datasheet plots
# The regulation plot reads the last whole sign-off run, which make signoff leaves in
# build/signoff. The start-up waveform comes from a run of its own, and the model curves
# from the model target.
PLOT_SPEC ?= build/signoff/halver/spec

plots: setup layout logic model
	$(PYTHON) scripts/plots.py regulation $(PLOT_SPEC) doc/regulation.png
	signoff sim signoff/halver.toml startup --corner typical -j 1 --out build/plots/startup
	$(PYTHON) scripts/plots.py startup build/plots/startup doc/startup.png

clean:
	rm -rf build
