# ------------------------------------------------------------------------------
# layout.mk : Magic layouts of the drawn leaves and their snapshots
# ------------------------------------------------------------------------------

MAGIC_RC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYER_PROPS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
LAYOUTS     := vref_core vref_startup
LAYOUT_GDS  := $(LAYOUTS:%=$(BUILD)/layout/%.gds)
LAYOUT_PNG  := $(LAYOUTS:%=$(BUILD)/layout/%.png)
LAYOUT_NET  := $(LAYOUTS:%=$(BUILD)/layout/%.merged.spice)

.PHONY: layout layout-merged layout-png

# ---- GDS from the Magic scripts ----------------------------------------------
# Magic exits 0 after an error in a script, so build.tcl turns every error
# into status 1 and the GDS is checked as well.
layout: $(LAYOUT_GDS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/devices.tcl layout/build.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_DIR=$(abspath $(@D)) LAYOUT_SCRIPT=$< \
	  magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/build.tcl \
	  < /dev/null > $(@D)/$*.log 2>&1 \
	  || { tail -n 40 $(@D)/$*.log; echo "magic failed on $<, see $(@D)/$*.log"; exit 1; }
	@test -s $@ || { echo "layout $@ not written, see $(@D)/$*.log"; exit 1; }
	@grep -h '^layout:' $(@D)/$*.log || true

# ---- Merged extracted netlists -------------------------------------------------
# signoff's own extraction with the parallel fingers of each group merged
# into one instance, for the long transients of the whole circuit.
layout-merged: $(LAYOUT_NET)

$(BUILD)/layout/%.merged.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice layout/merge.tcl
	signoff extract signoff/$*.toml $*
	tclsh layout/merge.tcl $(BUILD)/extracted/$*.spice $@ $(BUILD)/xschem/$*.spice

# The drawn leaves are signed off from these files.
test: layout layout-merged

# ---- Snapshots ------------------------------------------------------------------
layout-png: $(LAYOUT_PNG)

$(BUILD)/layout/%.png: $(BUILD)/layout/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@ \
	  -rd lyp=$(LAYER_PROPS) -rd width=800
	@test -s $@ || { echo "snapshot $@ not written"; exit 1; }
