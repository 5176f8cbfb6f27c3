# ------------------------------------------------------------------------------
# symbols.mk : xschem symbols of the leaves and the top, and their test
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
BUILD    ?= build

.PHONY: symbols check-symbols

# ---- Symbols from their table -------------------------------------------------
symbols:
	tclsh xschem/symbols.tcl

# ---- Pin order, directions and use ---------------------------------------------
check-symbols:
	@mkdir -p $(BUILD) $(HOME)/.xschem
	SYMBOLS_WORK=$(abspath $(BUILD))/symbols_test tclsh tests/symbols.test
