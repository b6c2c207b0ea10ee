SIGNOFF ?= signoff
CONFIG := signoff/bias.toml
CORNER ?= tt

.PHONY: all build test main signoff records crossings layout pictures clean

all: build test

# every deck and cell is read by signoff, and every netlist parses in ngspice
build:
	mkdir -p build
	$(SIGNOFF) validate $(CONFIG)
	tclsh scripts/parse_check.tcl

test:
	tclsh tests/run.tcl

# the whole circuit at one corner: VREF and the four output currents after both trims
main:
	$(SIGNOFF) sim $(CONFIG) func --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

# long runs outside CI, written to doc/records.md
records: layout
	tclsh scripts/records.tcl

crossings: layout
	tclsh scripts/records.tcl crossings

# the drawn core, written to build/gds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/gds
	rm -f build/gds/amp_main.gds build/gds/bgr_core.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null >build/gds/core.log 2>&1
	test -s build/gds/amp_main.gds
	test -s build/gds/bgr_core.gds

pictures: layout
	klayout -zz -rd gds=build/gds/amp_main.gds -rd cell=amp_main -rd png=doc/amp_main.png -r layout/render.py
	klayout -zz -rd gds=build/gds/bgr_core.gds -rd cell=bgr_core -rd png=doc/bgr_core.png -r layout/render.py

clean:
	rm -rf build
