# ==============================================================================
# config.mk : ORFS configuration of the kit's switch-box tile
# ==============================================================================

# TARN_ROOT, TILE_TOP and TILE_NETLIST come from the project's Makefile
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = $(TILE_TOP)
export DESIGN_NICKNAME = tile_kit

# The generator's sg13g2_stdcell netlist, so Yosys only copies it
export SYNTH_NETLIST_FILES = $(TILE_NETLIST)
export SDC_FILE            = $(TARN_ROOT)/block/kit/tile.sdc
export IO_CONSTRAINTS      = $(TARN_ROOT)/block/io.tcl

# Floorplan as the library's tile; the stock margin holds the platform's ring
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Ports are not buffered, as in the library's tile, so a hop is the same
# three nets and one MUX4 in both
export DONT_BUFFER_PORTS = 1

# Tracks on the 0.48 by 0.42 grid and a layer adjustment of 0.3, because the
# stock tracks miss the cells' grid and routing then takes three times longer
export MAKE_TRACKS   = $(TARN_ROOT)/block/platform/make_tracks.tcl
export FASTROUTE_TCL = $(TARN_ROOT)/block/platform/fastroute.tcl

# Fillers without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread and a fixed seed, as in the library's tile
export NUM_CORES = 1
export OR_SEED   = 1
