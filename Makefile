# KOMRA build and test

BENCHES := ac noise sp cmloop offset pulse startup
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON ?= python3
JOBS ?= $(shell nproc)
TT_RUNS := $(addprefix tt-,$(BENCHES))

.PHONY: all tt $(TT_RUNS) test unit signoff clean layout lvs-klayout layout-png crossings offset-300 bad-inputs switch-sweep offset-groups wire-current wire-check compression group-delay yield plots touchstone

# Run the whole circuit at the typical corner and print the results
# Each bench runs on one core beside the others, and keeps its whole output in a log, because a
# pipe into head would hide the exit status of a bench that fails.
all: tt

tt: layout
	@mkdir -p build
	@$(MAKE) --no-print-directory -j $(JOBS) $(TT_RUNS)
	@failed=""; \
	for bench in $(BENCHES); do \
	  echo "== $$bench at tt"; \
	  head -n 1 build/tt.$$bench.log; \
	  if [ "$$(cat build/tt.$$bench.status)" != 0 ]; then cat build/tt.$$bench.log; failed="$$failed $$bench"; continue; fi; \
	  cat build/signoff/komra.sim.$$bench/spec/table.md || failed="$$failed $$bench"; \
	done; \
	[ -z "$$failed" ] || { echo "failed at tt:$$failed"; exit 1; }

$(TT_RUNS): tt-%:
	@echo "running $* at tt"
	@signoff sim signoff/komra.toml $* --corner tt -j 1 > build/tt.$*.log 2>&1; echo $$? > build/tt.$*.status
	@echo "finished $* at tt, exit status $$(cat build/tt.$*.status)"

# Known-answer tests, then every sign-off configuration
test: unit wire-check signoff

unit:
	$(PYTHON) -m pytest -v tests

signoff: layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Drawn blocks, written to build/gds
# Draw the leaf blocks first, then the assembled IP, which reads their GDS. A build that names
# its own LAYOUTS, such as a planted fault's, draws only those unless it names ASSEMBLY too.
LAYOUTS := $(wildcard layout/komra_*.py)
ASSEMBLY := $(if $(filter command line,$(origin LAYOUTS)),,layout/komra.py)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

# Give each drawing a temporary folder of its own, because the kit's PCell library writes and
# then deletes a fixed file name there, and drawings that run at once, as the planted faults'
# builds do, remove it under each other.
layout:
	@mkdir -p build/gds
	@for script in $(LAYOUTS) $(ASSEMBLY); do \
	  echo "== drawing $$script"; \
	  scratch=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$scratch klayout -zz -r $$script; status=$$?; \
	  rm -rf $$scratch; \
	  [ $$status -eq 0 ] || exit 1; \
	done

lvs-klayout: layout
	$(PYTHON) scripts/lvs_klayout.py

layout-png: layout
	$(PYTHON) scripts/layout_png.py

# Datasheet plots in doc/plots, from signoff sim runs at every corner and the model's records
plots: layout
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build .pytest_cache
	find . -name __pycache__ -type d -prune -exec rm -rf {} +

# Recorded design runs, outside CI

crossings:
	$(PYTHON) scripts/crossings.py --jobs $(JOBS)

offset-300:
	$(PYTHON) scripts/offset_300.py --jobs $(JOBS)

bad-inputs:
	$(PYTHON) scripts/bad_inputs.py --jobs $(JOBS)

switch-sweep:
	$(PYTHON) scripts/switch_sweep.py

offset-groups:
	$(PYTHON) scripts/offset_groups.py

# Records of the model, fitted at each corner by the model bench
compression: layout
	$(PYTHON) scripts/model_records.py compression --jobs $(JOBS)

group-delay: layout
	$(PYTHON) scripts/model_records.py group-delay --jobs $(JOBS)

yield: layout
	$(PYTHON) scripts/model_records.py yield --jobs $(JOBS)

# 4-port S-parameters of each range at every corner, as Touchstone files in build/touchstone
touchstone: layout
	$(PYTHON) scripts/touchstone.py --jobs $(JOBS)

# DC current of every wire and cut of the drawn blocks against the kit's ratings
wire-current: layout
	OMP_NUM_THREADS=1 $(PYTHON) scripts/wire_current.py $(WIRE_RECORD)

# Hold the wiring to its ratings in the test command, with the record kept in the build folder
wire-check: WIRE_RECORD = --record build/wire_current.txt
wire-check: wire-current
