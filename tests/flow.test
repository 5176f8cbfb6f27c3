# ------------------------------------------------------------------------------
# flow.test : known answers for the flow's report parser and netlister
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. flow figures.tcl]
source [file join $here .. flow netlist_spice.tcl]

set cases [file join $here cases flow]

proc case {name} {
    global cases
    return [flowfig::read_file [file join $cases $name]]
}

# A case with one string replaced, which must be found exactly once.
proc edited {name from to} {
    set text [case $name]
    if {[string first $from $text] < 0} {
        error "case $name does not hold '$from'"
    }
    return [string map [list $from $to] $text]
}

# ---- Path slack ---------------------------------------------------------------------

test slack-1 {hold worse than setup} -body {
    dict get [flowfig::corner [case timing_slow.rpt]] slack
} -result 1.2002

test slack-2 {setup worse than hold} -body {
    dict get [flowfig::corner [case timing_fast.rpt]] slack
} -result 0.315

test slack-3 {negative slack kept with its sign} -body {
    dict get [flowfig::corner [case timing_violated.rpt]] slack
} -result -0.248

test slack-4 {no constrained path fails} -body {
    flowfig::corner [case timing_no_path.rpt]
} -returnCodes error -result {no constrained path}

test slack-5 {unconstrained endpoint fails} -body {
    flowfig::corner [case timing_unconstrained.rpt]
} -returnCodes error -result {unconstrained: Warning: There is 1 unconstrained endpoint.}

test slack-6 {garbled slack fails} -body {
    flowfig::corner [edited timing_slow.rpt "1.2002   slack (MET)" "1.2O02   slack (MET)"]
} -returnCodes error -match glob -result {unparsed slack line*}

test slack-7 {negative slack marked MET fails} -body {
    flowfig::corner [edited timing_slow.rpt "1.2002   slack (MET)" "-1.2002   slack (MET)"]
} -returnCodes error -result {slack -1.2002 disagrees with MET}

test slack-8 {section without a slack line fails} -body {
    flowfig::corner [edited timing_slow.rpt "1.2002   slack (MET)" "1.2002"]
} -returnCodes error -result {no slack line}

# ---- Sections -----------------------------------------------------------------------

test section-1 {missing hold section fails} -body {
    flowfig::corner [edited timing_slow.rpt "==== hold" "==== held"]
} -returnCodes error -result {report has no section hold}

test section-2 {report cut short fails} -body {
    flowfig::corner [edited timing_slow.rpt "==== end" ""]
} -returnCodes error -result {report has no section end}

test section-3 {repeated section fails} -body {
    flowfig::corner [edited timing_slow.rpt "==== end" "==== setup\n==== end"]
} -returnCodes error -result {section setup appears twice}

test section-4 {missing report file fails} -body {
    flowfig::read_file [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {no report *}

# ---- Limits and antennas ------------------------------------------------------------

test limits-1 {slew and capacitance violations add up} -body {
    dict get [flowfig::corner [case timing_violated.rpt]] limits
} -result 3

test limits-2 {missing fanout count fails} -body {
    flowfig::corner [edited timing_slow.rpt "max_fanout_violations 0" ""]
} -returnCodes error -result {no line max_fanout_violations}

test limits-3 {garbled count fails} -body {
    flowfig::corner [edited timing_slow.rpt "max_slew_violations 0" "max_slew_violations none"]
} -returnCodes error -match glob -result {unparsed limit line*}

test antenna-1 {net and pin violations add up} -body {
    dict get [flowfig::corner [case timing_violated.rpt]] antenna
} -result 2

test antenna-2 {missing pin count fails} -body {
    flowfig::corner [edited timing_slow.rpt "\[INFO ANT-0001\] Found 0 pin violations." ""]
} -returnCodes error -result {antenna counts missing}

test antenna-3 {garbled antenna line fails} -body {
    flowfig::corner [edited timing_slow.rpt "Found 0 net violations." "Found no net violations."]
} -returnCodes error -match glob -result {unparsed antenna line*}

# ---- Detailed-route DRC -------------------------------------------------------------

test drc-1 {count after the last iteration, clean} -body {
    flowfig::drc_violations [case route.log]
} -result 0

test drc-2 {count after the last iteration, dirty} -body {
    flowfig::drc_violations [case route_drc.log]
} -result 3

test drc-3 {log without a count fails} -body {
    flowfig::drc_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {route log has no violation count}

test drc-4 {garbled count fails} -body {
    flowfig::drc_violations [edited route.log "violations = 0." "violations = O."]
} -returnCodes error -match glob -result {unparsed route line*}

# ---- Figures ------------------------------------------------------------------------

test figures-1 {clean block} -body {
    flowfig::figures [case timing_slow.rpt] [case timing_fast.rpt] [case route.log]
} -result {violations 0 slack_slow_ns 1.2002 slack_fast_ns 0.315}

test figures-2 {violations of every kind add up} -body {
    flowfig::figures [case timing_violated.rpt] [case timing_slow.rpt] [case route_drc.log]
} -result {violations 8 slack_slow_ns -0.248 slack_fast_ns 1.2002}

test figures-3 {command prints three figures} -body {
    exec [info nameofexecutable] [file join $here .. flow figures.tcl] \
        [file join $cases timing_slow.rpt] [file join $cases timing_fast.rpt] [file join $cases route.log]
} -result "violations = 0\nslack_slow_ns = 1.2002\nslack_fast_ns = 0.3150"

test figures-4 {command fails without a constrained path} -body {
    exec [info nameofexecutable] [file join $here .. flow figures.tcl] \
        [file join $cases timing_no_path.rpt] [file join $cases timing_fast.rpt] [file join $cases route.log]
} -returnCodes error -result {flow: no constrained path}

# ---- Netlist to SPICE ---------------------------------------------------------------

set test_cells [netspice::cell_pins [case cells.spice]]

test spice-1 {cells sorted, kit pin order, fill and decap left out} -body {
    netspice::subcircuit [netspice::read_netlist [case netlist_gates.v]] $test_cells "a test netlist"
} -result {* pg_logic.spice : generated by flow/netlist_spice.tcl from a test netlist
* sg13g2 standard cells, pins in the order of the kit's cell SPICE. Fill,
* decap and tap cells carry no logic and are not instanced (2 in the netlist).

.subckt pg_logic BOD_OK SU_ACTIVE PG VDD VSS
x_1_ PG SU_ACTIVE mid_1_ VDD VSS sg13g2_nor2_1
x_2_ mid_1_ BOD_OK VDD VSS sg13g2_inv_1
.ends pg_logic
}

test spice-2 {pin order of the kit's own nor2b} -body {
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    dict get [netspice::cell_pins [netspice::read_file $kit]] sg13g2_nor2b_2
} -result {Y A B_N VDD VSS}

test spice-3 {cell missing from the kit fails} -body {
    netspice::subcircuit [netspice::read_netlist [edited netlist_gates.v sg13g2_inv_1 sg13g2_inv_9]] \
        $test_cells "a test netlist"
} -returnCodes error -result {cell sg13g2_inv_9 of _2_ is not in the kit's cell SPICE}

test spice-4 {unconnected pin fails} -body {
    netspice::subcircuit [netspice::read_netlist [edited netlist_gates.v ".A(BOD_OK)" ".A()"]] \
        $test_cells "a test netlist"
} -returnCodes error -result {pin A of _2_ is not connected}

test spice-5 {pin the kit does not know fails} -body {
    netspice::subcircuit [netspice::read_netlist [edited netlist_gates.v ".A(BOD_OK)" ".C(BOD_OK)"]] \
        $test_cells "a test netlist"
} -returnCodes error -result {pin A of _2_ (sg13g2_inv_1) is not connected}

test spice-6 {tied input fails} -body {
    netspice::read_netlist [edited netlist_gates.v ".A(SU_ACTIVE)" ".A(1'b0)"]
} -returnCodes error -result {pin A of _1_ is tied to a constant (1'b0)}

test spice-7 {assign statement fails} -body {
    netspice::read_netlist [edited netlist_gates.v " wire _0_;" " assign PG = BOD_OK;"]
} -returnCodes error -match glob -result {assign statements are not converted*}

test spice-8 {wrong ports fail} -body {
    netspice::subcircuit [netspice::read_netlist [edited netlist_gates.v "SU_ACTIVE);" "SU);"]] \
        $test_cells "a test netlist"
} -returnCodes error -match glob -result {module ports are *}

test spice-9 {garbled statement fails} -body {
    netspice::read_netlist [edited netlist_gates.v "sg13g2_inv_1 _2_ (" "sg13g2_inv_1 _2_ x ("]
} -returnCodes error -match glob -result {unparsed statement*}

test spice-10 {missing netlist fails} -body {
    netspice::read_file [file join $cases no_such_netlist.v]
} -returnCodes error -match glob -result {no file *}

# A failed known answer fails the make target.
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
