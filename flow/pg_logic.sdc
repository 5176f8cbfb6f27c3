# ------------------------------------------------------------------------------
# pg_logic.sdc : virtual-clock budget of the power-good gate
# ------------------------------------------------------------------------------
# The gate has no clock. A virtual clock carries input and output budgets, so
# that the path from BOD_OK and SU_ACTIVE to PG is timed for setup and hold.

current_design pg_logic

# ---- Virtual clock ------------------------------------------------------------
set clock_period   20.0
create_clock -name flags -period $clock_period

# ---- Budgets ------------------------------------------------------------------
set flag_inputs    [get_ports {BOD_OK SU_ACTIVE}]
set flag_outputs   [get_ports {PG}]

set_input_delay  -max 4.0 -clock flags $flag_inputs
set_input_delay  -min 1.0 -clock flags $flag_inputs
set_output_delay -max 4.0 -clock flags $flag_outputs
set_output_delay -min 0.0 -clock flags $flag_outputs

# The flags come from analog stages with slow edges, and PG drives the gate of
# the ladder's hysteresis switch.
set_input_transition 1.0 $flag_inputs
set_load             0.01 $flag_outputs
