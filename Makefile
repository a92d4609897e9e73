# ----------------------------------------------------------------------------
# Makefile    build, sign off and test the clock cells
# ----------------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must hold ihp-sg13g2)
endif

SHELL   := /bin/bash
STAGE   := scripts/stage
CELLS   := tspcdff_1 tspckdff_1
# cells with Liberty and Verilog; the others have layout views only so far
CHARACTERISED := tspcdff_1
CONFIG  := signoff/clockcells.toml
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
ROOT    := $(CURDIR)

CDL     := $(CELLS:%=build/cdl/%.cdl)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef)

# Corners as the limits file names them
LIMITS    := signoff/clockcells.limits.toml
CORNERS   := $(shell awk '/^\[\[/ { corner = ($$0 ~ /^\[\[corner\]\]/) } \
                 corner && $$1 == "name" { gsub(/"/, "", $$3); print $$3 }' $(LIMITS))
ifeq ($(strip $(CORNERS)),)
$(error no [[corner]] names found in $(LIMITS))
endif
JOBS      ?= 2
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(CORNERS:%=build/lib/clockcells_%.lib)
VERILOG   := $(CHARACTERISED:%=build/verilog/%.v)
CHAR      := $(wildcard char/*.tcl) char/cells.table $(LIMITS)

.PHONY: all template cdl layout views cells extract lib liberty verilog block study signoff \
        klvs pins unit pending test clean
.DELETE_ON_ERROR:

# ============================================================================
# Main targets
# ============================================================================

all: cells signoff

test: all pins klvs unit pending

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
# Magic exits 0 when the cell script stops on an error, so the old GDS and LEF
# are removed first and the test below finds none.
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*_layout.tcl layout/rowcell.tcl template/sg13g2_row.tcl
	@mkdir -p build/layout/$*
	@rm -f build/gds/$*.gds build/lef/$*.lef
	cd build/layout/$* && BUILD=$(ROOT)/build TEMPLATE=$(ROOT)/template/sg13g2_row.tcl \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(ROOT)/cells/$*/$*_layout.tcl \
	    > magic.out 2>&1 || { tail -20 magic.out; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -20 build/layout/$*/magic.out; exit 1; }

# ============================================================================
# Extraction, Liberty and Verilog
# ============================================================================

# signoff extract writes its logs to a folder of its own, because the default
# one is signoff run's and is emptied first. The configuration is left out of
# the prerequisites, so that editing it does not start a new characterisation.
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(wildcard cdl/*.cdl)
	@$(STAGE) extract signoff extract $(CONFIG) --out build/extract

# Each corner is one characteriser run, so make -j runs corners side by side.
lib: extract
	@$(STAGE) lib $(MAKE) --no-print-directory liberty

liberty: $(LIBS)

build/lib/clockcells_%.lib: $(EXTRACTED) $(CHAR) $(wildcard lef/*.lef)
	tclsh char/characterise.tcl -corners $* -cells '$(CHARACTERISED)' -jobs $(JOBS)

# The typical Liberty is made by the lib stage first, so that make -j never
# starts a second characterisation of that corner for the Verilog.
verilog: lib
	@$(MAKE) --no-print-directory $(VERILOG)

build/verilog/%.v: build/lib/clockcells_typ_1p20V_25C.lib char/write_verilog.tcl char/liberty.tcl
	tclsh char/write_verilog.tcl -lib $< -out build/verilog -cells $*

# ============================================================================
# Sign-off and acceptance
# ============================================================================

signoff: cells lib verilog
	@$(STAGE) signoff signoff run $(CONFIG)

klvs: cells
	@$(STAGE) klvs tclsh lvs/klvs.tcl -gds 'build/gds/{cell}.gds' -cdl 'cdl/{cell}.cdl' \
	    -out build/klvs $(CELLS)

unit:
	@$(STAGE) tests tclsh tests/run.tcl

# Pin rule of the row template on the committed LEF files, which signoff
# holds equal to the rebuilt ones
pins:
	@$(STAGE) pins tclsh scripts/pin_rule.tcl template/sg13g2_row.tcl $(CELLS:%=lef/%.lef)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# ============================================================================
# Stages not built yet
# ============================================================================

# These stages stop with an error until they exist, and stand in signoff/pending.
block study:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
