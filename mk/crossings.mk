# Configurations for the crossings beyond the locked corners, run by hand with signoff sim

CROSSING_SOURCES := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CONFIGS := $(patsubst signoff/%.toml,build/crossings/%.toml,$(CROSSING_SOURCES))

.PHONY: crossings

crossings: $(CROSSING_CONFIGS)

build/crossings/%.toml: signoff/%.toml benches/crossings.py
	python3 benches/crossings.py $< $@
