# DAERC build and test
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all build test signoff ci clean

all: build

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk

build: seq layout

# The sequencer's own benches run here as well as under signoff (see signoff/pending).
test: build seq-bench seq-reset
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole; each prints its own verdict.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

ci: test signoff

clean:
	rm -rf build
