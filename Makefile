# ----------------------------------------------------------------------------
# Makefile    build, sign off and test the clock cells
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold ihp-sg13g2)
endif

SHELL   := /bin/bash
STAGE   := scripts/stage
CELLS   := tspcdff_1
CONFIG  := signoff/clockcells.toml
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ROOT    := $(CURDIR)

CDL     := $(CELLS:%=build/cdl/%.cdl)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

.PHONY: all template cdl layout views cells lib block study signoff klvs unit pending test clean
.DELETE_ON_ERROR:

# ============================================================================
# Main targets
# ============================================================================

all: cells signoff

test: all klvs unit pending

cells:
	@$(STAGE) cells $(MAKE) --no-print-directory views

views: template cdl layout

# ============================================================================
# Row template
# ============================================================================

template: build/template/sg13g2_row.tcl

build/template/sg13g2_row.tcl: template/measure.tcl
	@mkdir -p $(@D)
	tclsh template/measure.tcl -o $@

# ============================================================================
# Netlists from the schematics
# ============================================================================

cdl: $(CDL)

# A pattern replaces only the first % of a prerequisite, so the sources are
# found by second expansion.
.SECONDEXPANSION:

build/cdl/%.cdl: cells/$$*/$$*.sch cells/$$*/$$*.sym scripts/netlist.tcl
	tclsh scripts/netlist.tcl $* build/cdl

# ============================================================================
# Layout, GDS and LEF
# ============================================================================

layout: $(GDS) $(LEF)

# Magic leaves its own files in the folder it starts in, so each cell gets one.
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*_layout.tcl layout/rowcell.tcl template/sg13g2_row.tcl
	@mkdir -p build/layout/$*
	cd build/layout/$* && BUILD=$(ROOT)/build TEMPLATE=$(ROOT)/template/sg13g2_row.tcl \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/cells/$*/$*_layout.tcl \
	    > magic.out 2>&1 || { tail -20 magic.out; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -20 build/layout/$*/magic.out; exit 1; }

# ============================================================================
# Sign-off and acceptance
# ============================================================================

signoff: cells
	@$(STAGE) signoff signoff run $(CONFIG)

klvs: cells
	@$(STAGE) klvs tclsh lvs/klvs.tcl -gds 'build/gds/{cell}.gds' -cdl 'cdl/{cell}.cdl' \
	    -out build/klvs $(CELLS)

unit:
	@$(STAGE) tests tclsh tests/run.tcl

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ============================================================================
# Stages not built yet
# ============================================================================

# These stages stop with an error until they exist, and stand in signoff/pending.
lib block study:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
