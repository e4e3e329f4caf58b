# the ihp-sg13g2 platform of OpenROAD-flow-scripts, cut down to the goskein cells
export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

export TECH_LEF = $(GOSKEIN)/build/block/sg13g2_tech.lef
export SC_LEF = $(GOSKEIN)/build/lef/gsk_cml.lef
export ADDITIONAL_LEFS = $(filter-out $(GOSKEIN)/build/lef/gsk_cml.lef,$(wildcard $(GOSKEIN)/build/lef/*.lef))
export LIB_FILES = $(GOSKEIN)/build/lib/goskein_tt.lib
export GDS_FILES = $(wildcard $(GOSKEIN)/build/gds/*.gds)

export PLACE_SITE = gsk_cml
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_cells.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/vbias_rule.tcl

export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export IO_PLACER_H = Metal3
export IO_PLACER_V = Metal4
export PLACE_DENSITY ?= 0.6

# the cells are never buffered, resized or removed
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_ANTENNA_REPAIR = 1
export TIEHI_CELL_AND_PORT = none none
export TIELO_CELL_AND_PORT = none none
export MIN_BUF_CELL_AND_PORTS = none none none

export KLAYOUT_TECH_FILE = $(KIT_PLATFORM)/sg13g2.lyt
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl
export DONT_USE_CELLS = gsk_*
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/no_repair.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/no_repair.tcl
export SKIP_REPORT_METRICS = 1
