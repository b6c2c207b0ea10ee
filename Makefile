SIGNOFF ?= signoff
CONFIG := signoff/bias.toml
CORNER ?= tt

.PHONY: all build test main signoff records crossings figures layout pictures clean

all: build test

# every deck and cell is read by signoff, and every netlist parses in ngspice
build:
	mkdir -p build
	$(SIGNOFF) validate $(CONFIG)
	tclsh scripts/parse_check.tcl

test:
	tclsh tests/run.tcl
	mkdir -p build/model
	iverilog -g2012 -o build/model/bias_model_tb.vvp model/bias_model.sv model/bias_model_tb.sv
	vvp -n build/model/bias_model_tb.vvp

# the whole circuit at one corner: VREF and the four output currents after both trims
main: build/gds/bgr_core.gds build/gds/amp_main.gds build/gds/atest_pad.gds
	$(SIGNOFF) sim $(CONFIG) func --corner $(CORNER)

# the zero-TC VREF at 27 C from the tc testbench, written to ip/bias_target.sp
.PHONY: target
target:
	tclsh scripts/target.tcl --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

# long runs outside CI, written to doc/records.md
records: layout
	tclsh scripts/records.tcl

crossings: layout
	tclsh scripts/records.tcl crossings

figures: layout
	tclsh scripts/records.tcl figures

# the drawn core and ATEST's pad, written to build/gds
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	mkdir -p build/gds
	rm -f build/gds/amp_main.gds build/gds/bgr_core.gds build/gds/atest_pad.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl </dev/null >build/gds/core.log 2>&1
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pad.tcl </dev/null >build/gds/pad.log 2>&1
	test -s build/gds/amp_main.gds
	test -s build/gds/bgr_core.gds
	test -s build/gds/atest_pad.gds

pictures: layout
	klayout -zz -rd gds=build/gds/amp_main.gds -rd cell=amp_main -rd png=doc/amp_main.png -r layout/render.py
	klayout -zz -rd gds=build/gds/bgr_core.gds -rd cell=bgr_core -rd png=doc/bgr_core.png -r layout/render.py

# drawn again only when missing or older than their script
build/gds/bgr_core.gds build/gds/amp_main.gds build/gds/atest_pad.gds: layout/core.tcl layout/pad.tcl
	$(MAKE) layout

# the kit's LU.b and wide-metal spacing rules, measured on the drawn core
.PHONY: rules
rules: build/gds/bgr_core.gds build/gds/amp_main.gds
	tclsh scripts/rules.tcl build/gds/bgr_core.gds bgr_core build/gds/amp_main.gds amp_main

# datasheet curves at typical, drawn into doc/ outside CI
PLOTS_RUN := $(SIGNOFF) sim $(CONFIG) tc iout psr loops startup --corner tt -j 2 --out build/plots/runs

.PHONY: plots
plots: build/gds/bgr_core.gds build/gds/amp_main.gds
	$(PLOTS_RUN)
	tclsh scripts/plots.tcl build/plots doc tt "$(PLOTS_RUN)"

clean:
	rm -rf build
