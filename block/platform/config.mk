# ==============================================================================
# config.mk : ORFS platform of the tarn-lattice cells
# ==============================================================================

export PROCESS = ihp-sg13g2

# Cell list, tap, site, rail width and tap distance, written by tarn.platform
include $(PLATFORM_DIR)/library.mk

# ------------------------------------------------------------------------------
# Technology and library
# ------------------------------------------------------------------------------

export TECH_LEF        = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(PLATFORM_DIR)/lef/tarn_site.lef
export ADDITIONAL_LEFS += $(foreach cell,$(TARN_CELLS),$(PLATFORM_DIR)/lef/$(cell).lef)

export TYP_LIB_FILES   = $(PLATFORM_DIR)/lib/tarn_lattice_tt_1p20V_25C.lib
export LIB_FILES       = $(TYP_LIB_FILES)
export GDS_FILES       = $(PLATFORM_DIR)/gds/tarn_lattice.gds

export FILL_CELLS      = tl_fill_1
export DONT_USE_CELLS  =

# ------------------------------------------------------------------------------
# No buffers in the library
# ------------------------------------------------------------------------------

# Every step that would insert, remove or size a buffer is off or stubbed
# until tl_buf_1 exists, because the resizer stops on RSZ-0022 and the clock
# tree on RSZ-0110 without one. No tie cells are inserted either.
export GPL_TIMING_DRIVEN       = 0
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_ANTENNA_REPAIR     = 1
export RECOVER_POWER           = 0
export PRE_FLOORPLAN_TCL       = $(PLATFORM_DIR)/no_buffers.tcl
export PRE_RESIZE_TCL          = $(PLATFORM_DIR)/no_buffers.tcl
export PRE_CTS_TCL             = $(PLATFORM_DIR)/no_buffers.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export PLACE_SITE    = $(TARN_SITE)
export IO_PLACER_V   = Metal2
export IO_PLACER_H   = Metal3
export MAKE_TRACKS   = $(PLATFORM_DIR)/make_tracks.tcl
export PDN_TCL       = $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL   = $(PLATFORM_DIR)/tapcell.tcl

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------

export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl
export SET_RC_TCL         = $(PLATFORM_DIR)/setRC.tcl
export RCX_RULES          = $(PLATFORM_DIR)/rcx_patterns.rules

# ------------------------------------------------------------------------------
# Streaming and reports
# ------------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export KLAYOUT_DRC_FILE  = $(PLATFORM_DIR)/drc/sg13g2_minimal.lydrc

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER     ?= Metal1
