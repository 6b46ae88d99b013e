GILDS = tclsh bin/gilds
LIBRARY = $(wildcard lib/gilds/*.tcl)
TABLES = build/tables/sky130/done
SIZED = designs/pmilfd4.sized.tcl
BENCHES = benches/tuning.sp benches/startup.sp benches/headroom.sp benches/states.sp benches/rf4.sp \
	benches/rf2.sp benches/vstep.sp benches/shifter.sp

all: tables size netlist benches layout

tables: $(TABLES)
size: $(SIZED)
netlist: cells/pmilfd4_core.spice cells/cml2cmos.spice
benches: $(BENCHES)
layout: build/gds/pmilfd4_core.gds build/gds/cml2cmos.gds

$(TABLES): designs/pmilfd4.tcl lib/gilds/tables.tcl signoff/pmilfd4.limits.toml
	$(GILDS) tables
	touch $@

$(SIZED): designs/pmilfd4.tcl $(TABLES) $(LIBRARY)
	$(GILDS) size

cells/pmilfd4_core.spice cells/cml2cmos.spice &: $(SIZED) $(LIBRARY) bin/gilds
	$(GILDS) netlist

$(BENCHES) &: $(SIZED) $(LIBRARY) bin/gilds
	$(GILDS) benches

build/gds/pmilfd4_core.gds build/gds/cml2cmos.gds &: $(SIZED) $(LIBRARY) bin/gilds $(wildcard layout/*.tcl)
	$(GILDS) layout

test:
	tclsh tests/run.tcl

clean:
	rm -rf build

.PHONY: all tables size netlist benches layout test clean
