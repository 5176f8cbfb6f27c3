# ------------------------------------------------------------------------------
# stack.mk : core stack search and temperature bowl records
# ------------------------------------------------------------------------------

STACK_DIR   := $(BUILD)/stack_search
BOWL_DIR    := $(BUILD)/core_bowl
MODELS      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
BOWL_VDD_tt := 1.20
BOWL_VDD_ss := 1.08
BOWL_VDD_ff := 1.32

.PHONY: stack-search stack-table core-bowl

# ---- Stack search (outside CI, about 13 minutes on three processes) ----------
stack-search: $(BUILD)/xschem/vref_buf.spice bench/stack_search.tcl bench/stack_search_loads.spice
	@rm -rf $(STACK_DIR) && mkdir -p $(STACK_DIR)
	tclsh bench/stack_search.tcl $(STACK_DIR) > $(STACK_DIR)/search.log 2>&1 \
	  || { tail -n 20 $(STACK_DIR)/search.log; exit 1; }
	@cat $(STACK_DIR)/summary.txt

# The generated section of the error budget, from the last search
stack-table: bench/stack_table.tcl
	tclsh bench/stack_table.tcl $(STACK_DIR) doc/error_budget.rst

# ---- Causes of the temperature bowl (F20) ---------------------------------------
# A run that fell back to a transient operating point is refused.
core-bowl: $(BUILD)/xschem/vref_core.spice $(BUILD)/xschem/vref_buf.spice
	@rm -rf $(BOWL_DIR) && mkdir -p $(BOWL_DIR)
	@for corner in tt ss ff; do \
	  vdd=$$(case $$corner in tt) echo $(BOWL_VDD_tt);; ss) echo $(BOWL_VDD_ss);; ff) echo $(BOWL_VDD_ff);; esac); \
	  { head -n 1 bench/core_bowl.spice; \
	    echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$corner"; \
	    echo ".lib $(MODELS)/cornerCAP.lib cap_typ"; \
	    echo ".param vdd=$$vdd"; \
	    echo ".temp $$(case $$corner in tt) echo 27;; ss) echo 0;; ff) echo 70;; esac)"; \
	    echo ".include $(abspath $(BUILD)/xschem/vref_core.spice)"; \
	    echo ".include $(abspath $(BUILD)/xschem/vref_buf.spice)"; \
	    echo ".include $(abspath bench/stack_search_loads.spice)"; \
	    tail -n +2 bench/core_bowl.spice; } > $(BOWL_DIR)/$$corner.sp; \
	done
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BOWL_DIR)/
	@for corner in tt ss ff; do \
	  (cd $(BOWL_DIR) && ngspice -b $$corner.sp > $$corner.log 2>&1) || exit 1; \
	  if grep -q "Transient op started" $(BOWL_DIR)/$$corner.log; then \
	    echo "core-bowl: transient operating point at $$corner"; exit 1; fi; \
	  grep -E '^(bowl|leaker|core)' $(BOWL_DIR)/$$corner.log | sed "s/^/$$corner /" >> $(BOWL_DIR)/bowl.txt; \
	done
	@cat $(BOWL_DIR)/bowl.txt
