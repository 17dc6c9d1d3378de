# ==============================================================================
# Makefile : builds, tests and signs off the tarn-lattice library
# ==============================================================================

PYTHON  ?= $(or $(PYTHON_EXE),python3)
SIGNOFF ?= signoff
CONFIG  := signoff/tarn.toml
CELLS   := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

.PHONY: all gds lef access verilog extract library views test signoff pending check clean

all: library

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

gds:
	$(PYTHON) -m tarn.build --out build/gds $(CELLS)

lef: gds
	$(PYTHON) -m tarn.lef --gds build/gds --schematics cells --out build/lef $(CELLS)

# Hit-points of the signal pins, by OpenROAD pin access on the built LEF
access: lef
	$(PYTHON) -m tarn.access --lef build/lef --out build/access $(CELLS)

verilog:
	$(PYTHON) -m tarn.verilog --out build/verilog $(CELLS)

extract: gds
	$(SIGNOFF) extract $(CONFIG)

library: gds lef verilog extract

# Copies the rebuilt small views over the committed ones
views: lef verilog
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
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
	$(MAKE) signoff || status=1; \
	$(MAKE) pending; \
	exit $$status

clean:
	rm -rf build
