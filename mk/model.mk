# ------------------------------------------------------------------------------
# model.mk : Verilog-A model, its tests and its long records
# ------------------------------------------------------------------------------

MODEL_DIR   := $(BUILD)/model
RECORDS_DIR := $(BUILD)/records
RECORDS_RST ?= doc/datasheet.rst

.PHONY: model check-model records

# ---- Model --------------------------------------------------------------------
# The model bench compiles its own copy into each run folder.
model: $(MODEL_DIR)/hairline_vref.osdi

$(MODEL_DIR)/hairline_vref.osdi: model/hairline_vref.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# ---- Tests of the fit -----------------------------------------------------------
check-model: model
	tclsh tests/model.test

# ---- Long records (outside CI) ----------------------------------------------------
# Runs the model bench at tt, ss and ff into $(RECORDS_DIR)/model_CORNER, then
# the model's records from those parameters, into $(RECORDS_RST).
records: netlists model
	@mkdir -p $(RECORDS_DIR)
	tclsh model/records.tcl $(RECORDS_RST) $(RECORDS_DIR)
