# AQUAS build of sar10
TCLSH ?= tclsh
MAGIC ?= magic
XSCHEM ?= xschem
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SPEC = specs/sar10.tcl
SIZES = sizes/sar10.tcl
LIMITS = signoff/sar10.limits.toml
JOBS ?= 2
CELLS = comparator bootstrap_switch cdac
# cells without a layout yet
NETLISTS = $(CELLS) sar_logic dac_drivers sar10
BENCHES = comparator_noise switch_tracking cdac_weights conversion powerdown
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
WIRING = $(addprefix build/wiring/,comparator_wiring.tcl switch_wiring.tcl cdac_wiring.tcl)

.PHONY: all netlists views benches layouts extracted gmid sized resize budget noise wiring ramp check test clean

all: gmid sized budget netlists benches layouts extracted noise

netlists: $(NETLISTS:%=build/cells/%.spice)

build/cells/%.spice: $(SIZES) bin/aquas $(wildcard aquas/*.tcl)
	$(TCLSH) bin/aquas netlist $(SIZES) -o build/cells

# refresh the committed netlists after a change of the sizes or the netlister
views: netlists
	cp $(NETLISTS:%=build/cells/%.spice) cells/

benches: $(BENCHES:%=build/benches/%.spice)

# --pipe keeps xschem's stderr open, and netlist.tcl fails on its ERC messages
build/benches/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc xschem/netlist.tcl
	mkdir -p build/benches
	$(XSCHEM) --pipe -q --no_x -s --rcfile xschem/xschemrc -o build/benches -N $*.spice --script xschem/netlist.tcl xschem/$*.sch

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SIZES) layout/%.tcl layout/build.tcl layout/devices.tcl $(wildcard aquas/*.tcl)
	mkdir -p build/gds
	cd build/gds && CELL=$* SIZES=$(SIZES) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/build.tcl </dev/null

# Magic's extraction of the built layouts and the wiring tables read from it.
# CI compares the committed sizes/*_wiring.tcl with build/wiring/.
extracted: $(WIRING)

$(EXTRACTED) &: $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.spice) signoff/sar10.toml
	signoff extract signoff/sar10.toml $(CELLS)

build/wiring/comparator_wiring.tcl: build/extracted/comparator.spice
build/wiring/switch_wiring.tcl: build/extracted/bootstrap_switch.spice
build/wiring/cdac_wiring.tcl: build/extracted/cdac.spice

$(WIRING): bin/aquas $(wildcard aquas/*.tcl)
	mkdir -p build/wiring
	$(TCLSH) bin/aquas wiring $(filter %.spice,$^) -o $@

# gm/ID tables of both devices at every corner, and the datasheet plots.
# aquas gmid sweeps only the tables whose models, corner or sweep changed.
gmid:
	$(TCLSH) bin/aquas gmid $(LIMITS) -jobs $(JOBS) -o build/gmid
	gnuplot -e "folder='build/gmid'" doc/gmid.gp

# sizes from the specification, the tables and the committed wiring; the
# committed sizes file must equal build/sizes/sar10.tcl
sized: gmid
	mkdir -p build/sizes
	$(TCLSH) bin/aquas size $(SPEC) -o build/sizes/sar10.tcl > build/sizes/report.txt.new
	mv build/sizes/report.txt.new build/sizes/report.txt

# refresh the committed sizes after a change of the sizer, the specification or the wiring
resize: sized
	cp build/sizes/sar10.tcl $(SIZES)

budget:
	$(TCLSH) bin/aquas budget $(SPEC) -o build/budget/sar10.tcl

# predicted comparator noise at every corner
noise: build/noise/report.txt

build/noise/report.txt: $(SIZES) sizes/comparator_wiring.tcl signoff/sar10.limits.toml bin/aquas $(wildcard aquas/*.tcl)
	mkdir -p build/noise
	$(TCLSH) bin/aquas noise $(SIZES) -jobs $(JOBS) -o build/noise > $@.new
	mv $@.new $@

# refresh the committed wiring capacitance after a change of the layout
wiring: $(WIRING)
	cp $(WIRING) sizes/

# every code of the committed array's ideal model once over a slow ramp
ramp:
	$(TCLSH) bin/aquas ramp $(SIZES)

check:
	$(TCLSH) tests/all.tcl

test: check
	signoff run signoff/sar10.toml

clean:
	rm -rf build
