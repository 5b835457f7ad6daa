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

clean:
	rm -rf build
