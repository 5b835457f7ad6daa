# ------------------------------------------------------------------------------
# Makefile   hueco-bias build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typ

.PHONY: all test unit signoff loop pending plots clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Main job and design runs
# ------------------------------------------------------------------------------

loop:
	$(SIGNOFF) sim signoff/hueco_bias.toml loop --corner $(CORNER) --samples 0 --at fref=20e6,vstart=0

# The plots are drawn from the loop runs of the last whole signoff run.
RUNS := build/signoff/hueco_bias/spec/loop

plots:
	$(PYTHON) tools/plot_lock.py doc/plots/lock_typ.png \
	  "vctrl during lock, typ, schematic (signoff run, loop bench)" \
	  "20 MHz from 0=$(RUNS)/typ_fref_20000000.0_vstart_0" \
	  "20 MHz from vdd=$(RUNS)/typ_fref_20000000.0_vstart_1" \
	  "5 MHz from 0=$(RUNS)/typ_fref_5000000.0_vstart_0" \
	  "5 MHz from vdd=$(RUNS)/typ_fref_5000000.0_vstart_1"

clean:
	rm -rf build
