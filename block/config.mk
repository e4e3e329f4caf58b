export DESIGN_NAME = gsk_block
export DESIGN_NICKNAME = gsk_block
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(GOSKEIN)/block/platform

export SYNTH_NETLIST_FILES = $(GOSKEIN)/block/block.v
export VERILOG_FILES = $(GOSKEIN)/block/block.v
export SDC_FILE = $(GOSKEIN)/block/constraint.sdc

# Four rows of 25.2 um on 220 sites; the core's corner sits on a site and a row boundary. On
# 200 sites the detailed placer finds no row for the third cell of 57.60 um.
export DIE_AREA = 0 0 124.8 151.2
export CORE_AREA = 9.6 25.2 115.2 126.0
