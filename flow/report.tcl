# ------------------------------------------------------------------------------
# report.tcl : derated timing and checks of pg_logic at one corner
# ------------------------------------------------------------------------------
# flow/run.sh starts one OpenROAD for each corner, so that only that corner's
# Liberty is loaded, with REPORT_RESULTS, REPORT_LIB and REPORT_SDC set. The
# project's own SDC is read rather than the copy that the flow wrote.

# ---- Routed block -------------------------------------------------------------
set results $::env(REPORT_RESULTS)
read_liberty $::env(REPORT_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(REPORT_SDC)
read_spef    $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Sections -----------------------------------------------------------------
puts "==== setup"
report_checks -path_delay max -digits 4

puts "==== hold"
report_checks -path_delay min -digits 4

puts "==== unconstrained"
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops

# The violation counts crash OpenROAD unless report_check_types runs first.
puts "==== limits"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max_slew_violations [sta::max_slew_violation_count]"
puts "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "max_fanout_violations [sta::max_fanout_violation_count]"

puts "==== antenna"
check_antennas

puts "==== end"
