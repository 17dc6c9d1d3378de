# ==============================================================================
# Makefile : builds, tests and signs off the tarn-lattice library
# ==============================================================================

SIGNOFF ?= signoff
VENV    := .venv

# Without PYTHON=..., the first run makes .venv from requirements.txt
ifeq ($(origin PYTHON),undefined)
PYTHON  := $(VENV)/bin/python
SETUP   := $(VENV)/installed
endif
CONFIG  := signoff/tarn.toml
BUILD   ?= build
CELLS   := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

.PHONY: all setup gds lef access verilog extract liberty library views study tile-netlist tile-sim platform tile tile-sta \
        tile-kit test signoff pending check clean

all: library

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

setup: $(SETUP)

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

gds: $(SETUP)
	$(PYTHON) -m tarn.build --out $(BUILD)/gds $(CELLS)

lef: gds
	$(PYTHON) -m tarn.lef --gds $(BUILD)/gds --schematics cells --out $(BUILD)/lef $(CELLS)

# Hit-points of the signal pins, by OpenROAD pin access on the built LEF
access: lef
	$(PYTHON) -m tarn.access --lef $(BUILD)/lef --out $(BUILD)/access $(CELLS)

verilog: $(SETUP)
	$(PYTHON) -m tarn.verilog --liberty lib/tarn_lattice_tt_1p20V_25C.lib --out build/verilog $(CELLS)

extract: gds
	$(SIGNOFF) extract $(CONFIG)

# Liberty at every corner from ngspice on the extracted netlists
liberty: extract lef
	$(PYTHON) -m tarn.characterise --extracted build/extracted --lef $(BUILD)/lef --out $(BUILD)/lib $(CELLS)
	$(PYTHON) -m tarn.characterise.budget $(BUILD)/lib/core_seconds.csv

library: gds lef verilog extract liberty

# Copies the rebuilt small views over the committed ones
views: lef liberty
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Height study
# ------------------------------------------------------------------------------

STUDY       := build/study
STUDY_CELLS := tl_tap_1 tl_cfglat_1 tl_mux4_1

# The MUX4 and the latch at five and six tracks, each height checked alone;
# tarn.height reads what the runs left and fails if nothing is clean
study: $(SETUP)
	@for tracks in 5 6; do \
	    out=$(STUDY)/$$tracks; rm -rf $$out; \
	    for cell in $(STUDY_CELLS); do \
	        TARN_TRACKS=$$tracks $(MAKE) --no-print-directory gds lef BUILD=$$out CELLS=$$cell; \
	    done; \
	    TARN_TRACKS=$$tracks $(PYTHON) -m tarn.access --lef $$out/lef --out $$out/access \
	        $(STUDY_CELLS) > $$out/access.txt; \
	    $(SIGNOFF) run signoff/height.toml -D tracks=$$tracks --only drc,abutment,lvs,lef \
	        --out $$out/signoff > $$out/signoff.txt; \
	done; \
	$(PYTHON) -m tarn.height $(STUDY)

# ------------------------------------------------------------------------------
# Switch-box tile
# ------------------------------------------------------------------------------

TILE := block/switchbox.toml

tile-netlist: $(SETUP)
	$(PYTHON) -m block.switchbox --tile $(TILE) --out $(BUILD)/block/switchbox.v
	$(PYTHON) -m block.switchbox --tile $(TILE) --cells stdcell --out $(BUILD)/block/switchbox_stdcell.v

# Testbench in Icarus Verilog on both netlists, the library's also with -gspecify
tile-sim: tile-netlist
	$(PYTHON) -m block.simulate --tile $(TILE) --netlist $(BUILD)/block/switchbox.v \
	    --kit-netlist $(BUILD)/block/switchbox_stdcell.v --out $(BUILD)/block/sim

FLOW_HOME      ?= /opt/orfs/flow
PLATFORM_LEF   ?= lef
PLATFORM_GDS   ?= $(BUILD)/gds
PLATFORM_CELLS ?= $(CELLS)
TILE_NETLIST   ?= $(BUILD)/block/switchbox.v
TILE_TOP       ?= switchbox
TILE_BUILD     := $(abspath $(BUILD)/block)
TILE_ORFS      := $(TILE_BUILD)/orfs
TILE_FINAL     := 6_final.odb 6_final.gds 6_final.def 6_final.v 6_final.sdc 6_final.spef

# The kit's ORFS platform files are linked where they lie, the library's
# views and the project's scripts beside them, and the GDS merged into one
platform: gds
	$(PYTHON) -m tarn.platform --out $(BUILD)/platform --kit $(FLOW_HOME)/platforms/ihp-sg13g2 \
	    $(addprefix --lef ,$(PLATFORM_LEF)) $(addprefix --gds ,$(PLATFORM_GDS)) $(PLATFORM_CELLS)

# ORFS works in build/block/orfs, and its final views are copied to
# build/block, where signoff reads them
tile: platform tile-netlist
	rm -rf $(TILE_ORFS) $(addprefix $(TILE_BUILD)/,$(TILE_FINAL))
	mkdir -p $(TILE_ORFS)
	/usr/bin/time -f '%U %S' -o $(TILE_ORFS)/core_seconds.txt \
	    $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk FLOW_HOME=$(FLOW_HOME) \
	    TARN_ROOT=$(CURDIR) TARN_PLATFORM=$(abspath $(BUILD)/platform) \
	    TILE_TOP=$(TILE_TOP) TILE_NETLIST=$(abspath $(TILE_NETLIST)) \
	    WORK_HOME=$(TILE_ORFS) RESULTS_DIR=$(TILE_ORFS)/results LOG_DIR=$(TILE_ORFS)/logs \
	    REPORTS_DIR=$(TILE_ORFS)/reports OBJECTS_DIR=$(TILE_ORFS)/objects \
	    > $(TILE_ORFS)/flow.log 2>&1 || { tail -40 $(TILE_ORFS)/flow.log; exit 1; }
	cp $(addprefix $(TILE_ORFS)/results/,$(TILE_FINAL)) $(TILE_BUILD)/
	$(PYTHON) -m tarn.flowtime $(TILE_ORFS)/core_seconds.txt

# Worst hop at tt and ss and the areas of the routed tile, from the views
# that make tile left in build/block
tile-sta: $(SETUP)
	$(PYTHON) -m block.timing --cells tarn --views $(TILE_BUILD) --out $(TILE_BUILD)/sta
	$(PYTHON) -m block.area --odb $(TILE_BUILD)/6_final.odb --label tarn --out $(TILE_BUILD)/sta

# The kit's tile through the stock ihp-sg13g2 platform, with its hop delay
# and areas; about 170 core-seconds, so it stays out of make check
TILE_KIT := $(TILE_BUILD)/kit

tile-kit: tile-netlist
	rm -rf $(TILE_KIT)
	mkdir -p $(TILE_KIT)/orfs
	/usr/bin/time -f '%U %S' -o $(TILE_KIT)/orfs/core_seconds.txt \
	    $(MAKE) --no-print-directory -C $(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/block/kit/config.mk FLOW_HOME=$(FLOW_HOME) \
	    TARN_ROOT=$(CURDIR) TILE_TOP=$(TILE_TOP) TILE_NETLIST=$(TILE_BUILD)/switchbox_stdcell.v \
	    WORK_HOME=$(TILE_KIT)/orfs RESULTS_DIR=$(TILE_KIT)/orfs/results LOG_DIR=$(TILE_KIT)/orfs/logs \
	    REPORTS_DIR=$(TILE_KIT)/orfs/reports OBJECTS_DIR=$(TILE_KIT)/orfs/objects \
	    > $(TILE_KIT)/orfs/flow.log 2>&1 || { tail -40 $(TILE_KIT)/orfs/flow.log; exit 1; }
	cp $(addprefix $(TILE_KIT)/orfs/results/,$(TILE_FINAL)) $(TILE_KIT)/
	$(PYTHON) -m tarn.flowtime $(TILE_KIT)/orfs/core_seconds.txt
	$(PYTHON) -m block.timing --cells stdcell --views $(TILE_KIT) --out $(TILE_BUILD)/sta
	$(PYTHON) -m block.area --odb $(TILE_KIT)/6_final.odb --label kit --out $(TILE_BUILD)/sta

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "==== signoff/pending ===="
	@cat signoff/pending

# Runs every stage even after a failure, then fails if any did
check: library
	@status=0; \
	$(MAKE) test || status=1; \
	$(MAKE) access || status=1; \
	$(MAKE) study || status=1; \
	$(MAKE) tile || status=1; \
	$(MAKE) tile-sta || status=1; \
	$(MAKE) signoff || status=1; \
	$(MAKE) pending; \
	exit $$status

clean:
	rm -rf build
