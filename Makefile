# DAERC build and test
SHELL := /bin/bash
PYTHON ?= python3

.PHONY: all build test signoff ci clean measure

all: build

include mk/seq.mk
include mk/layout.mk
include mk/crossings.mk
include mk/flow.mk
include mk/convergence.mk

build: seq layout

# The sequencer's benches and flow run under signoff (signoff/daerc.toml).
test: build
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole and prints its own verdict. They run side by
# side, because the reference run alone holds one core for most of the whole-circuit time.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,build/runs/%.log,$(CONFIGS))

signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@rm -rf build/runs
	@$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) $(RUNS); status=$$?; \
	for log in $(RUNS); do echo "== $$log"; cat $$log; done; \
	for log in $(RUNS); do echo "$$log: $$(tail -n 1 $$log)"; done; \
	exit $$status

build/runs/%.log: signoff/%.toml
	@mkdir -p build/runs
	signoff run $< > $@ 2>&1

ci: test signoff

clean:
	rm -rf build

# One resonator by the datasheet's rules, for example
#   make measure F=1.2e6 Q=150 RM=200e3 CORNER=ss_cold [SIM=transistors]
CORNER ?= tt
SIM ?= model
measure: build
	$(PYTHON) -m daerc.measure --f $(F) --q $(Q) --rm $(RM) --corner $(CORNER) --sim $(SIM)
