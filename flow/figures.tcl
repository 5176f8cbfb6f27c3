# ------------------------------------------------------------------------------
# figures.tcl : flow figures from the routed block's reports
# ------------------------------------------------------------------------------
#
# Sourced by tests/flow.test, or run by flow/run.sh as
#   tclsh flow/figures.tcl TIMING_SLOW TIMING_FAST ROUTE_LOG
# where each timing report is what flow/report.tcl printed for that corner and
# ROUTE_LOG is the flow's 5_2_route.log. Prints violations, slack_slow_ns and
# slack_fast_ns. A missing section, an unparsed line or a report without a
# constrained path is an error, and an error exits non-zero.

namespace eval flowfig {
    variable required {setup hold unconstrained limits antenna end}
    variable limits   {max_slew_violations max_capacitance_violations max_fanout_violations}
}

proc flowfig::read_file {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- Sections -------------------------------------------------------------------
# flow/report.tcl opens each section with a line "==== NAME". Returns a dict
# of section name to its lines; anything before the first section is dropped.
proc flowfig::sections {text} {
    variable required
    set result [dict create]
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^==== (\S+)\s*$} $line -> name]} {
            if {[dict exists $result $name]} {
                error "section $name appears twice"
            }
            dict set result $name {}
            set current $name
        } elseif {$current ne {}} {
            dict lappend result $current $line
        }
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "report has no section $name"
        }
    }
    return $result
}

proc flowfig::nonblank {lines} {
    set kept {}
    foreach line $lines {
        if {[string trim $line] ne {}} {
            lappend kept [string trim $line]
        }
    }
    return $kept
}

# ---- Path slack -------------------------------------------------------------------
# The worst slack in one report_checks section. A section without a path, a
# slack line that does not parse, or a sign that disagrees with MET or
# VIOLATED is an error.
proc flowfig::path_slack {lines} {
    set slacks {}
    foreach line [flowfig::nonblank $lines] {
        if {$line eq "No paths found."} {
            error "no constrained path"
        }
        if {[string first "slack" $line] < 0} {
            continue
        }
        if {![regexp {^(-?[0-9]+(?:\.[0-9]+)?)\s+slack \((MET|VIOLATED)\)$} $line -> value state]} {
            error "unparsed slack line '$line'"
        }
        if {($state eq "MET" && $value < 0) || ($state eq "VIOLATED" && $value > 0)} {
            error "slack $value disagrees with $state"
        }
        lappend slacks $value
    }
    if {[llength $slacks] == 0} {
        error "no slack line"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# ---- Unconstrained paths ----------------------------------------------------------
# check_setup prints nothing when every endpoint and input is constrained.
proc flowfig::check_constrained {lines} {
    set found [flowfig::nonblank $lines]
    if {[llength $found] > 0} {
        error "unconstrained: [lindex $found 0]"
    }
}

# ---- Limit checks -----------------------------------------------------------------
# Lines "max_slew_violations N" and its two siblings, each exactly once.
# Other lines are report_check_types' own listing and are not read.
proc flowfig::limit_violations {lines} {
    variable limits
    set counts [dict create]
    foreach line [flowfig::nonblank $lines] {
        set name [lindex [split $line] 0]
        if {$name ni $limits} {
            continue
        }
        if {![regexp {^(\S+) ([0-9]+)$} $line -> name value]} {
            error "unparsed limit line '$line'"
        }
        if {[dict exists $counts $name]} {
            error "$name appears twice"
        }
        dict set counts $name $value
    }
    set total 0
    foreach name $limits {
        if {![dict exists $counts $name]} {
            error "no line $name"
        }
        incr total [dict get $counts $name]
    }
    return $total
}

# ---- Antenna check ----------------------------------------------------------------
# check_antennas ends with its net and pin counts (ANT-0002, ANT-0001).
proc flowfig::antenna_violations {lines} {
    set nets {}
    set pins {}
    foreach line [flowfig::nonblank $lines] {
        if {[string first "ANT-000" $line] < 0} {
            continue
        }
        if {[regexp {ANT-0002\] Found ([0-9]+) net violations\.$} $line -> value]} {
            set nets $value
        } elseif {[regexp {ANT-0001\] Found ([0-9]+) pin violations\.$} $line -> value]} {
            set pins $value
        } else {
            error "unparsed antenna line '$line'"
        }
    }
    if {$nets eq {} || $pins eq {}} {
        error "antenna counts missing"
    }
    return [expr {$nets + $pins}]
}

# ---- Detailed-route DRC -----------------------------------------------------------
# The last DRT-0199 line of the route log gives the count after the final
# iteration.
proc flowfig::drc_violations {text} {
    set count {}
    foreach line [split $text \n] {
        if {[string first "DRT-0199" $line] < 0} {
            continue
        }
        if {![regexp {DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> count]} {
            error "unparsed route line '[string trim $line]'"
        }
    }
    if {$count eq {}} {
        error "route log has no violation count"
    }
    return $count
}

# ---- One corner ---------------------------------------------------------------------
# Returns a dict with the worst of setup and hold slack, the limit
# violations and the antenna violations of one corner's report.
proc flowfig::corner {text} {
    set sections [flowfig::sections $text]
    flowfig::check_constrained [dict get $sections unconstrained]
    set setup [flowfig::path_slack [dict get $sections setup]]
    set hold  [flowfig::path_slack [dict get $sections hold]]
    return [dict create \
        slack   [expr {min($setup, $hold)}] \
        limits  [flowfig::limit_violations [dict get $sections limits]] \
        antenna [flowfig::antenna_violations [dict get $sections antenna]]]
}

# ---- Figures ------------------------------------------------------------------------
# Both corners read the same routed block, so its antenna count is taken once.
proc flowfig::figures {slow_text fast_text route_text} {
    set slow [flowfig::corner $slow_text]
    set fast [flowfig::corner $fast_text]
    set violations [expr {
        [flowfig::drc_violations $route_text]
        + max([dict get $slow antenna], [dict get $fast antenna])
        + [dict get $slow limits] + [dict get $fast limits]}]
    return [dict create \
        violations    $violations \
        slack_slow_ns [dict get $slow slack] \
        slack_fast_ns [dict get $fast slack]]
}

proc flowfig::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh flow/figures.tcl TIMING_SLOW TIMING_FAST ROUTE_LOG"
    }
    lassign $arguments slow fast route
    set figures [flowfig::figures \
        [flowfig::read_file $slow] [flowfig::read_file $fast] [flowfig::read_file $route]]
    puts [format "violations = %d"      [dict get $figures violations]]
    puts [format "slack_slow_ns = %.4f" [dict get $figures slack_slow_ns]]
    puts [format "slack_fast_ns = %.4f" [dict get $figures slack_fast_ns]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowfig::main $argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
