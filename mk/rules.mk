# ------------------------------------------------------------------------------
# rules.mk : own LU.b and wide-metal checks on the drawn blocks
# ------------------------------------------------------------------------------

RULES_PYTHON  ?= $(or $(PYTHON_EXE),python3)
RULES_CELLS   := vref_core vref_startup
RULES_LAYOUTS := $(RULES_CELLS:%=$(BUILD)/layout/%.gds)

.PHONY: rules check-rules

# ---- Tests of the rule measurements -------------------------------------------
check-rules:
	RULES_PYTHON=$(RULES_PYTHON) RULES_CASES=$(BUILD)/rules_cases tclsh tests/rules.test

# ---- Drawn blocks -------------------------------------------------------------
# Every cell is checked even after a failure, so that one run lists them all.
rules: $(RULES_LAYOUTS)
	@status=0; for cell in $(RULES_CELLS); do \
	  echo "==== rules $$cell"; \
	  $(RULES_PYTHON) rules/layout_rules.py $(BUILD)/layout/$$cell.gds $$cell || status=1; \
	done; exit $$status
