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

# Run every configuration at once, each line marked with its name, because the
# drawn core's checks would otherwise leave most cores idle
signoff: setup
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  rm -f build/$$name.status; \
	  echo "== signoff run $$config"; \
	  ( signoff run $$config; echo $$? > build/$$name.status ) 2>&1 | sed -u "s/^/$$name: /" & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat build/$$name.status 2>/dev/null || echo missing); \
	  echo "== $$config exited with $$code"; \
	  [ "$$code" = 0 ] || status=1; \
	done; \
	echo "== simulation minutes, run by run"; \
	$(PYTHON) scripts/sim_minutes.py build/signoff/*/spec || status=1; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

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
