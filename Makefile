# ------------------------------------------------------------------------------------------------
# Makefile  build, benches and checks of antler_buffer
# ------------------------------------------------------------------------------------------------

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG  := signoff/antler_buffer.toml
SIGNOFF_JOBS ?= $(shell nproc)
export TMPDIR ?= /tmp

.PHONY: all run test unit stimulus stimulus-check signoff pending clean

all: ctrl layout

include synth/ctrl.mk
include layout/layout.mk
include studies/crossings.mk
include studies/floorplan/floorplan.mk
include studies/plots/plots.mk
include benches/ctrl/ctrl.mk
include flow/flow.mk

# ------------------------------------------------------------------------------------------------
# Generated bench stimulus
# ------------------------------------------------------------------------------------------------

stimulus:
	$(PYTHON) scripts/macro_stimulus.py --out benches/inc

stimulus-check:
	rm -rf build/stimulus && mkdir -p build/stimulus
	$(PYTHON) scripts/macro_stimulus.py --out build/stimulus > /dev/null
	for file in build/stimulus/*.inc; do cmp $$file benches/inc/$$(basename $$file) || exit 1; done

# ------------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------------

run: ctrl layout
	signoff sim $(CONFIG) macro --corner tt --samples 0

unit:
	$(PYTHON) tests/run.py

signoff: ctrl layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: ctrl stimulus-check unit ctrl-check signoff

clean:
	rm -rf build
