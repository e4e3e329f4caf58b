export DESIGN_NAME = gsk_block
export DESIGN_NICKNAME = gsk_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(GOSKEIN)/block/platform

export SYNTH_NETLIST_FILES = $(GOSKEIN)/block/block.v
export VERILOG_FILES = $(GOSKEIN)/block/block.v
export SDC_FILE = $(GOSKEIN)/block/constraint.sdc

# Five rows of 25.2 um on 800 sites; the core's corner sits on a site and a row boundary. The
# lowest row holds the retimed mux between two bias cells and a row-end fill at each end, 798
# sites, and the third the demux between two more, 678 sites.
export DIE_AREA = 0 0 403.2 176.4
export CORE_AREA = 9.6 25.2 393.6 151.2
export POST_FLOORPLAN_TCL = $(GOSKEIN)/block/placement.tcl
export POST_GLOBAL_PLACE_TCL = $(GOSKEIN)/block/global_placement.tcl
export POST_CTS_TCL = $(GOSKEIN)/block/fill.tcl
export POST_DETAIL_ROUTE_TCL = $(GOSKEIN)/block/fill_vbias.tcl
