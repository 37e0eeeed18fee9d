# AQUAS build of sar10
TCLSH ?= tclsh
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIZES = sizes/sar10.tcl
CELLS = comparator

.PHONY: all netlists views layouts check test clean

all: netlists layouts

netlists: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: $(SIZES) bin/aquas $(wildcard aquas/*.tcl)
	$(TCLSH) bin/aquas netlist $(SIZES) -o build/cells

# refresh the committed netlists after a change of the sizes or the netlister
views: netlists
	cp $(CELLS:%=build/cells/%.spice) cells/

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) layout/%.tcl layout/build.tcl layout/devices.tcl $(wildcard aquas/*.tcl)
	mkdir -p build/gds
	cd build/gds && CELL=$* SIZES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl </dev/null

check:
	$(TCLSH) tests/all.tcl

test: check
	signoff run signoff/sar10.toml

clean:
	rm -rf build
