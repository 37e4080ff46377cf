# Drawn cells: one Magic script each, run in batch with the kit's device generators

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/daerc_*.tcl)
LAYOUT_GDS := $(patsubst layout/%.tcl,build/gds/%.gds,$(LAYOUT_SCRIPTS))

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

# Each script draws its cell and writes it as GDS into the folder it runs in. The old GDS
# goes first, so that a script that stops early cannot leave it in place.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null > $*.log 2>&1 \
		|| { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ was not written"; tail -20 build/gds/$*.log; exit 1; }

# Small pictures of the drawn cells for the documents
layout-png: $(LAYOUT_GDS)
	@mkdir -p doc/layout
	for gds in $(LAYOUT_GDS); do \
		klayout -zz -r layout/png.py -rd gds=$$gds -rd png=doc/layout/$$(basename $$gds .gds).png || exit 1; \
	done
