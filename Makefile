# halver build and sign-off

PYTHON ?= python3
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test signoff check blocks layout layout-png clean

all: signoff

setup:
	bash scripts/setup.sh

test: setup
	$(PYTHON) -m pytest -v tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

check: test signoff

# Block testbenches outside CI, each at the corner written in its deck
blocks:
	@mkdir -p build/blocks
	@for deck in benches/blocks/*.sp; do \
	  echo "== $$deck"; \
	  ngspice -b $$deck > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$(basename $$deck .sp).log; \
	done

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

clean:
	rm -rf build
