# ------------------------------------------------------------------------------
# pdn.tcl : supply grid of pg_logic without a ring
# ------------------------------------------------------------------------------

# ---- Global connections -------------------------------------------------------
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# ---- Grid -----------------------------------------------------------------------
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {9.6} -offset {2.4}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
