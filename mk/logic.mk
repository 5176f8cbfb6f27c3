# ------------------------------------------------------------------------------
# logic.mk : power-good logic benches, flow and parser tests
# ------------------------------------------------------------------------------

BUILD     ?= build
LOGIC_DIR := $(BUILD)/logic
FLOW_DIR  := $(BUILD)/flow

.PHONY: logic flow check-flow check-logic

# ---- Icarus benches -------------------------------------------------------------
logic:
	@mkdir -p $(LOGIC_DIR)
	SIGNOFF_DIR=$(abspath $(LOGIC_DIR)) tclsh rtl/run.tcl

# ---- Stock OpenROAD flow ----------------------------------------------------------
# Also writes $(FLOW_DIR)/pg_logic.spice, which signoff compares with the
# committed spice/pg_logic.spice.
flow:
	bash flow/run.sh $(FLOW_DIR)
	@test -s $(FLOW_DIR)/pg_logic.spice || { echo "$(FLOW_DIR)/pg_logic.spice not written"; exit 1; }

# ---- Tests of the parsers ---------------------------------------------------------
check-flow:
	tclsh tests/flow.test

check-logic:
	tclsh tests/logic.test

# ---- Sign-off -----------------------------------------------------------------------
# The committed spice/pg_logic.spice is compared with the one that make flow
# writes, so the flow runs ahead of signoff.
test: flow check-flow check-logic
