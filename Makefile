# ------------------------------------------------------------------------------
# Makefile : build, simulate and sign off hairline-vref
# ------------------------------------------------------------------------------

SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

LEAVES     := vref_core vref_startup vref_buf bod_ladder bod_cmp
BUILD      := build
NETLISTS   := $(LEAVES:%=$(BUILD)/xschem/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))
XSCHEM_RUN := --rcfile xschem/xschemrc --tcl 'set undo_type memory'

# ---- Default: every netlist from source --------------------------------------
.PHONY: all netlists sim test check-measure crossings cell-sweep clean

all: netlists

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x $(XSCHEM_RUN) -o $(abspath $(@D)) $<
	@test -s $@ || { echo "netlist $@ not written"; exit 1; }

# ---- Main job: typical whole-circuit run --------------------------------------
sim: netlists
	signoff sim signoff/hairline_vref.toml split --corner tt_1p20V_27C

# ---- Tests of the project's own measurements ---------------------------------
check-measure:
	tclsh tests/measure.test

# ---- Sign-off on every configuration -----------------------------------------
test: netlists check-measure
	@status=0; for config in $(CONFIGS); do \
	  echo "==== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "==== signoff/pending"; cat signoff/pending; exit $$status

# ---- Records outside CI -------------------------------------------------------
# One core cell over 0 to 70 C for several lengths, at tt (finding S1)
cell-sweep:
	@mkdir -p $(BUILD)/cell_sweep
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BUILD)/cell_sweep/
	{ echo "* cell sweep at tt"; echo ".lib cornerMOSlv.lib mos_tt"; \
	  tail -n +2 bench/cell_sweep.spice; } > $(BUILD)/cell_sweep/run.sp
	cd $(BUILD)/cell_sweep && ngspice -b run.sp > run.log 2>&1
	grep '^cell' $(BUILD)/cell_sweep/run.log | tee $(BUILD)/cell_sweep/cells.txt

clean:
	rm -rf $(BUILD)
