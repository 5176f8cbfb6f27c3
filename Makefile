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
.PHONY: all netlists sim test check-measure crossings cell-sweep plots clean review-runs split-record

all: netlists

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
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
test: netlists model check-measure check-rules check-symbols check-model rules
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

# Shortest bench of each block at the crossings of the ranges (outside CI)
CROSS_BENCHES := tc stability top bod
CROSS_CORNERS := ss_1p32V_0C ff_1p08V_70C ss_1p08V_0C_rcbcs ff_1p32V_70C_rcwcs sf_1p20V_27C fs_1p20V_27C
SKEWED_CORNERS := sf_1p20V_27C fs_1p20V_27C
crossings: netlists
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do \
	  echo "$$bench $$corner"; done; done | \
	  xargs -P 2 -n 2 sh -c 'signoff sim crossings/crossings.toml $$0 --corner $$1 --samples 0 \
	    --out $(BUILD)/crossings/run_$$0_$$1 > $(BUILD)/crossings/$$0@$$1.log 2>&1; true'
	# PG on a reference out of its range, at the skewed corners only
	for corner in $(SKEWED_CORNERS); do \
	  signoff sim crossings/crossings.toml pg_low --corner $$corner --samples 0 \
	    --out $(BUILD)/crossings/run_pg_low_$$corner > $(BUILD)/crossings/pg_low@$$corner.log 2>&1; true; \
	done
	tclsh crossings/report.tcl $(BUILD)/crossings "$(CROSS_BENCHES)" "$(CROSS_CORNERS)" > doc/crossings.rst

# Supply current by block at tt and at both temperature ends of every corner
split-record: netlists layout-merged
	@mkdir -p $(BUILD)/split
	# a missed row makes signoff sim exit 1; the table refuses a missing figure
	signoff sim signoff/hairline_vref.toml split --corner tt_1p20V_27C -j 2 \
	  --out $(BUILD)/split/typical > $(BUILD)/split/typical.log || true
	signoff sim signoff/hairline_vref.toml split --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C \
	  --at temp=0,70 -j 2 --out $(BUILD)/split/ends > $(BUILD)/split/ends.log || true
	python3 doc/datasheet_split.py $(BUILD)/split doc/datasheet.rst

# Design-review runs too long for CI, written into doc/design_review.rst
review-runs: netlists layout-merged
	@mkdir -p $(BUILD)/review
	tclsh bench/review_runs.tcl near_trip $(BUILD)/review/near_trip doc/design_review.rst
	tclsh bench/review_runs.tcl rate $(BUILD)/review/rate doc/design_review.rst
	tclsh bench/review_runs.tcl hot_mismatch $(BUILD)/review/hot_mismatch doc/design_review.rst
	tclsh bench/review_runs.tcl slow_release $(BUILD)/review/slow_release doc/design_review.rst
	tclsh bench/review_runs.tcl skewed_pg $(BUILD)/review/skewed_pg doc/design_review.rst

# ---- Generated schematic ------------------------------------------------------
xschem/vref_startup.sch: xschem/vref_startup.tcl
	tclsh $< > $@

# ---- Layout, own rule checks, stack search ------------------------------------
include mk/layout.mk
include mk/rules.mk
include mk/stack.mk
include mk/logic.mk
include mk/symbols.mk
include mk/model.mk
include mk/events.mk

# Plots for the docs (outside CI): VREF over temperature and the drawn blocks
plots: netlists layout-merged layout-png
	@mkdir -p $(BUILD)/plots
	# a missed row makes signoff sim exit 1; the plot refuses a missing table
	for corner in tt_1p20V_27C ss_1p08V_0C ff_1p32V_70C; do \
	  signoff sim signoff/hairline_vref.toml tc --corner $$corner \
	    --out $(BUILD)/plots/tc_$$corner > $(BUILD)/plots/tc_$$corner.log || true; \
	done
	python3 doc/plots/plot_tc.py $(BUILD)/plots doc/plots/vref_tc.png
	python3 doc/plots/plot_datasheet.py $(BUILD)/signoff/hairline_vref/spec doc/plots
	cp $(BUILD)/layout/vref_core.png doc/plots/layout_vref_core.png
	cp $(BUILD)/layout/vref_startup.png doc/plots/layout_vref_startup.png
