# Configurations for the crossings beyond the locked corners, run by hand with signoff sim

CROSSING_SOURCES := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSING_CONFIGS := $(patsubst signoff/%.toml,build/crossings/%.toml,$(CROSSING_SOURCES))

.PHONY: crossings

crossings: $(CROSSING_CONFIGS)

build/crossings/%.toml: signoff/%.toml benches/crossings.py
	python3 benches/crossings.py $< $@

# The reference case with Q on the whole circuit at ff, 85 C and 1.62 V, where the comparator's
# stored levels leak most; about an hour of one core, so outside CI
.PHONY: ref-q

ref-q: seq layout
	signoff sim signoff/daerc.toml ref_q --corner ff_hot --at vdd=1.62 --out build/ref_q
