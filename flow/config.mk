# ------------------------------------------------------------------------------
# config.mk : stock OpenROAD flow settings for pg_logic
# ------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG. flow/run.sh sets
# PG_LOGIC_ROOT to the project's root.

# ---- Design -------------------------------------------------------------------
export DESIGN_NAME        = pg_logic
export DESIGN_NICKNAME    = pg_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PG_LOGIC_ROOT)/rtl/pg_logic.sv
export SDC_FILE           = $(PG_LOGIC_ROOT)/flow/pg_logic.sdc

# ---- Corners ------------------------------------------------------------------
STDCELL_LIB               = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ---- Floorplan ----------------------------------------------------------------
# A few rows of CoreSite (0.48 x 3.78 um). The stock grid's ring needs a core of
# 100 um, so the block gets its own grid of followpins and two stripes.
export DIE_AREA           = 0 0 23.04 26.46
export CORE_AREA          = 3.84 3.78 19.2 22.68
export PDN_TCL            = $(PG_LOGIC_ROOT)/flow/pdn.tcl
export MAKE_TRACKS        = $(PG_LOGIC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL      = $(PG_LOGIC_ROOT)/flow/fastroute.tcl

# ---- Placement and routing ----------------------------------------------------
export PLACE_DENSITY      = 0.30
export DONT_BUFFER_PORTS  = 1
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 7
