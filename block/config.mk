# ==============================================================================
# config.mk : ORFS design configuration of the switch-box tile
# ==============================================================================

# TARN_ROOT, TARN_PLATFORM, TILE_TOP and TILE_NETLIST come from the project's Makefile
export PLATFORM        = tarn-sg13g2
export PLATFORM_DIR    = $(TARN_PLATFORM)
export DESIGN_NAME     = $(TILE_TOP)
export DESIGN_NICKNAME = tile

# A mapped netlist, so Yosys only copies it
export SYNTH_NETLIST_FILES = $(TILE_NETLIST)
export SDC_FILE            = $(TARN_ROOT)/block/tile.sdc
export IO_CONSTRAINTS      = $(TARN_ROOT)/block/io.tcl

# Floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2.1
export PLACE_DENSITY     = 0.60

# One thread and a fixed seed, so every run gives the same tile
export NUM_CORES = 1
export OR_SEED   = 1
