TCLSH ?= tclsh
CELLS := $(basename $(notdir $(wildcard params/*.tcl)))
TIMED := $(filter-out gsk_bias_1,$(CELLS))

.PHONY: all cells lib views lvs-klayout rule-study test signoff

all: cells lib

# the benches read the bias cell's netlist from signoff extract
cells:
	$(TCLSH) gen/build.tcl
	signoff extract signoff/goskein.toml gsk_bias_1

# characterisation on the netlists of signoff extract, then the Verilog from the typical Liberty
lib: cells
	signoff extract signoff/goskein.toml
	$(TCLSH) char/characterise.tcl
	mkdir -p build/verilog
	$(TCLSH) char/verilog.tcl build/lib/goskein_tt.lib build/verilog $(TIMED)

# copy the views just built over the committed ones, after a change to a generator or a parameter set
views: all
	cp build/lef/*.lef lef/
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

lvs-klayout:
	$(TCLSH) gen/lvs_klayout.tcl

rule-study:
	$(TCLSH) gen/rule_study.tcl

test:
	$(TCLSH) tests/run.tcl

signoff:
	signoff run signoff/goskein.toml
