export DESIGN_NAME = gsk_block
export DESIGN_NICKNAME = gsk_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(GOSKEIN)/block/platform

export SYNTH_NETLIST_FILES = $(GOSKEIN)/block/block.v
export VERILOG_FILES = $(GOSKEIN)/block/block.v
export SDC_FILE = $(GOSKEIN)/block/constraint.sdc

# four rows of 25.2 um and 250 sites; the core's corner sits on a site and a row boundary
export DIE_AREA = 0 0 139.2 151.2
export CORE_AREA = 9.6 25.2 129.6 126.0
