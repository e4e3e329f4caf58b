TCLSH ?= tclsh

.PHONY: all cells views lvs-klayout rule-study test signoff

all: cells

# the benches read the bias cell's netlist from signoff extract
cells:
	$(TCLSH) gen/build.tcl
	signoff extract signoff/goskein.toml gsk_bias_1

# copy the views just built over the committed ones, after a change to a generator or a parameter set
views: cells
	cp build/lef/*.lef lef/
	cp build/xschem/*.sch build/xschem/*.sym xschem/

lvs-klayout:
	$(TCLSH) gen/lvs_klayout.tcl

rule-study:
	$(TCLSH) gen/rule_study.tcl

test:
	$(TCLSH) tests/run.tcl

signoff:
	signoff run signoff/goskein.toml
