export DESIGN_NAME = gsk_block
export DESIGN_NICKNAME = gsk_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(GOSKEIN)/block/platform

export SYNTH_NETLIST_FILES = $(GOSKEIN)/block/block.v
export VERILOG_FILES = $(GOSKEIN)/block/block.v
export SDC_FILE = $(GOSKEIN)/block/constraint.sdc

# Five rows of 25.2 um on 800 sites; the core's corner sits on a site and a row boundary. The
# lowest row holds the retimed mux between two bias cells, 790 sites, and the next the demux
# between two more, 670 sites.
export DIE_AREA = 0 0 403.2 176.4
export CORE_AREA = 9.6 25.2 393.6 151.2
export POST_FLOORPLAN_TCL = $(GOSKEIN)/block/placement.tcl
export POST_GLOBAL_PLACE_TCL = $(GOSKEIN)/block/global_placement.tcl
