# ------------------------------------------------------------------------------
# events.mk : supply-event record of the output under PG
# ------------------------------------------------------------------------------

EVENTS_DIR := $(BUILD)/supply_events

.PHONY: supply-events check-review-runs

# ---- Tests of the record's writer --------------------------------------------
test: check-review-runs

check-review-runs:
	tclsh tests/review_runs.test

# ---- Supply events (outside CI, 72 runs) -------------------------------------
supply-events: netlists layout-merged check-review-runs
	@mkdir -p $(EVENTS_DIR)
	tclsh bench/review_runs.tcl supply_events $(EVENTS_DIR) doc/design_review.rst
