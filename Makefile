TCLSH ?= tclsh

.PHONY: all cells lib block block-vbias block-rails block-timing prbs7 prbs7-timing views lvs-klayout abutment-split wide-space rule-study resistor-study current-density test signoff datasheet corners-ext toggle-divider clock-skew largest-vce

all: cells lib block block-vbias block-rails block-timing prbs7 prbs7-timing

# the benches read the bias cell's netlist from signoff extract
cells:
	$(TCLSH) gen/build.tcl
	signoff extract signoff/goskein.toml gsk_bias_1

# characterisation on the netlists of signoff extract, then the Verilog from the typical Liberty
lib: cells
	signoff extract signoff/goskein.toml
	$(TCLSH) char/characterise.tcl
	mkdir -p build/verilog
	$(TCLSH) char/verilog.tcl build/lib/goskein_tt.lib build/verilog

# OpenROAD-flow-scripts on block/ with the platform copy in block/platform, one run folder,
# after yosys has read the netlist
block: lib
	$(TCLSH) block/read_netlist.tcl block/block.v build/lib/goskein_tt.lib
	rm -rf build/block/objects build/block/results build/block/logs build/block/reports
	mkdir -p build/block
	$(TCLSH) block/platform/tech_lef.tcl $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef build/block/sg13g2_tech.lef
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block GOSKEIN=$(CURDIR)

# the drop on VBIAS from the bias cells to each tail of the routed block, from the cells' joins
# and the base currents simulated at hbt_wcs, res_bcs, 3.15 V and 125 C; fails over 3 mV
ROUTED = build/block/results/ihp-sg13g2/gsk_block/base
block-vbias:
	$(TCLSH) block/vbias.tcl joins build/block/vbias/joins.txt
	$(TCLSH) block/base_current.tcl build/block/vbias/base_current.txt
	$(TCLSH) block/vbias.tcl drop $(ROUTED)/6_final.def build/block/vbias/joins.txt \
		build/block/vbias/base_current.txt "make block-vbias on the tree of commit $(shell git rev-parse --short HEAD)"

# the current in each TopMetal1 rail of the routed block and through each TopVia2 crossing, from the
# cells' stacks at the hot point; fails over 7.5 mA/um of a rail or 5 mA a TopVia2 cut
block-rails:
	$(TCLSH) block/rails.tcl $(ROUTED)/6_final.def build/hot \
		"make block-rails on the tree of commit $(shell git rev-parse --short HEAD)"

# worst setup and hold slack of the routed block at the tt and ss Liberty, by path group
block-timing:
	sta -no_init -no_splash -exit block/timing.tcl

# the PRBS7 macro through the same flow and platform copy, in a run folder of its own; the
# platform's technology LEF is given on the command line, since the platform names the block's
PRBS7_TECH_LEF = $(CURDIR)/build/prbs7/sg13g2_tech.lef
prbs7:
	$(TCLSH) block/read_netlist.tcl prbs7/macro.v build/lib/goskein_tt.lib gsk_prbs7
	rm -rf build/prbs7/objects build/prbs7/results build/prbs7/logs build/prbs7/reports
	mkdir -p build/prbs7
	$(TCLSH) block/platform/tech_lef.tcl $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef $(PRBS7_TECH_LEF)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/prbs7/config.mk WORK_HOME=$(CURDIR)/build/prbs7 GOSKEIN=$(CURDIR) \
		TECH_LEF=$(PRBS7_TECH_LEF)

# the clock's arrival at each stage of the routed macro, the skew and the setup and hold of each
# path between stages at the tt and ss Liberty; fails over 3 ps of skew or a negative hold
prbs7-timing:
	sta -no_init -no_splash -exit prbs7/timing.tcl

# copy the views just built over the committed ones, after a change to a generator or a parameter set,
# and write the sign-off's cell table from the parameter sets
views: all
	$(TCLSH) signoff/cells.tcl
	cp build/lef/*.lef lef/
	cp build/xschem/*.sch build/xschem/*.sym xschem/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# the datasheet from the spec values of the last make signoff, only on the clean tree of its commit
datasheet:
	$(TCLSH) report/datasheet.tcl write build/signoff/goskein/spec/values.csv build/signoff/tree doc

# the benches beyond the specification's corners, with a report; not part of CI's gate
corners-ext:
	$(TCLSH) report/corners_ext.tcl doc/corners_ext.rst "make corners-ext on the tree of commit $(shell git rev-parse --short HEAD)"

# every resistor of every cell three ways, on the netlists of make lib
resistor-study:
	$(TCLSH) report/resistor_study.tcl doc/resistors.rst "make resistor-study on the tree of commit $(shell git rev-parse --short HEAD)"

# every conductor of every cell at the hot point, on the extracted netlists of make lib, and the
# routed block's rails, crossings and straps; fails over any budget
CURRENT_DENSITY_DOC ?= doc/current_density.rst
current-density:
	$(TCLSH) report/current_density.tcl $(CURRENT_DENSITY_DOC) "make current-density on the tree of commit $(shell git rev-parse --short HEAD)"

# the clock skew of each cell of leaves and the hold margins between its leaves, on the extracted
# netlists with the wires' resistance; fails over 3 ps of skew or a negative margin
CLOCK_SKEW_DOC ?= build/clock_skew/report.rst
clock-skew:
	$(TCLSH) report/clock_skew.tcl $(CLOCK_SKEW_DOC) "make clock-skew on the tree of commit $(shell git rev-parse --short HEAD)" \
		gsk_dff_1 gsk_rmux2_1 gsk_demux2_1

lvs-klayout:
	$(TCLSH) report/lvs_klayout.tcl

# each row cell beside every row cell, in one array a cell of at most 4000 emitters, through
# the kit's three DRC runs of the sign-off's abutment check, and in three rows that share both
# rails through the wide-line spacing rules
abutment-split:
	$(TCLSH) report/abutment_split.tcl

# the wide-line spacing rules, which the kit's deck does not check between two wide lines, on
# every built cell, the routed block and the routed PRBS7 macro
PYTHON_EXE ?= python3
PRBS7_ROUTED = build/prbs7/results/ihp-sg13g2/gsk_prbs7/base
wide-space:
	status=0; \
	for gds in build/gds/*.gds; do \
		$(PYTHON_EXE) report/wide_space.py $$gds $$(basename $$gds .gds) || status=1; \
	done; \
	$(PYTHON_EXE) report/wide_space.py $(ROUTED)/6_final.gds gsk_block || status=1; \
	$(PYTHON_EXE) report/wide_space.py $(PRBS7_ROUTED)/6_final.gds gsk_prbs7 || status=1; \
	exit $$status

rule-study:
	$(TCLSH) report/rule_study.tcl

test:
	$(TCLSH) tests/run.tcl

# the run between two records of the tree's commit and state, which make datasheet reads
signoff:
	$(TCLSH) report/datasheet.tcl start build/signoff/tree
	signoff run signoff/goskein.toml
	$(TCLSH) report/datasheet.tcl finish build/signoff/tree build/signoff/goskein/spec/values.csv build/signoff/goskein/report.json

# the largest VCE of every cell from the spec values of the last make signoff, from the benches
# at the points of make corners-ext and from a power-up ramp; fails over 1.6 V
LARGEST_VCE_DOC ?= doc/largest_vce.rst
largest-vce:
	$(TCLSH) report/largest_vce.tcl build/signoff/goskein/spec/values.csv build/signoff/tree $(LARGEST_VCE_DOC) \
		"make largest-vce on the tree of commit $(shell git rev-parse --short HEAD)"

# the divider's fmax against the flip-flop's toggle rate at 125 C, at tt and ss, from the spec
# values of the last make signoff
toggle-divider:
	$(TCLSH) report/toggle_divider.tcl build/signoff/goskein/spec/values.csv
