export DESIGN_NAME = gsk_prbs7
export DESIGN_NICKNAME = gsk_prbs7
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(GOSKEIN)/block/platform

export SYNTH_NETLIST_FILES = $(GOSKEIN)/prbs7/macro.v
export VERILOG_FILES = $(GOSKEIN)/prbs7/macro.v
export SDC_FILE = $(GOSKEIN)/prbs7/constraint.sdc

# Five rows of 25.2 um on 1040 sites. The top row holds four stages and a bias cell with a
# row-end fill at each end, 1003 sites.
export DIE_AREA = 0 0 518.4 176.4
export CORE_AREA = 9.6 25.2 508.8 151.2
export POST_FLOORPLAN_TCL = $(GOSKEIN)/prbs7/placement.tcl
export POST_CTS_TCL = $(GOSKEIN)/block/fill.tcl
export POST_DETAIL_ROUTE_TCL = $(GOSKEIN)/block/fill_vbias.tcl
