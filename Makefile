# KOMRA build and test

BENCHES := ac noise sp cmloop offset pulse startup
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3

.PHONY: all tt test unit signoff clean switch-sweep offset-groups

# Run the whole circuit at the typical corner and print the results
all: tt

tt:
	@for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  signoff sim signoff/komra.toml $$bench --corner tt | head -n 1 || exit 1; \
	  cat build/signoff/komra.sim.$$bench/spec/table.md || exit 1; \
	done

# Known-answer tests, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +

# Recorded design runs, outside CI
switch-sweep:
	$(PYTHON) scripts/switch_sweep.py

offset-groups:
	$(PYTHON) scripts/offset_groups.py
