# halver build and sign-off

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup test signoff check blocks clean

all: signoff

setup:
	bash scripts/setup.sh

test: setup
	$(PYTHON) -m pytest -v tests

signoff: setup
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== simulation minutes, run by run"
	@$(PYTHON) scripts/sim_minutes.py build/signoff/*/spec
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

clean:
	rm -rf build
