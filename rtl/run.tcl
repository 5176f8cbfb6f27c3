# ------------------------------------------------------------------------------
# run.tcl : Icarus benches of the power-good logic
# ------------------------------------------------------------------------------
#
# Started in the project root, as `tclsh rtl/run.tcl`, with SIGNOFF_DIR set to
# the run folder. Sourced by tests/logic.test for its procedures.

namespace eval logic {
    variable benches {
        pg_logic_tb        logic.failures
        pg_logic_reset_tb  logic.reset_unknowns
    }
}

# ---- Figure lines -------------------------------------------------------------
# The value of the one line "NAME = N" in a log. A missing, repeated or
# garbled line is an error.
proc logic::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string first $name $line] != 0} {
            continue
        }
        if {![regexp {^(\S+) = ([0-9]+)$} $line -> key value] || $key ne $name} {
            error "garbled figure line '$line'"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no line for $name"
    }
    if {[llength $values] > 1} {
        error "$name printed [llength $values] times"
    }
    return [lindex $values 0]
}

# A simulator's run-time error leaves the bench unchecked, even when vvp exits 0.
proc logic::simulator_errors {text} {
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^(VVP ERROR|ERROR:|FATAL|.*: error:)} $line]} {
            lappend errors $line
        }
    }
    return $errors
}

proc logic::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- One bench ------------------------------------------------------------------
# Compiles the bench with the logic and runs it in the current folder.
proc logic::run_bench {root top name} {
    set sources [list [file join $root rtl pg_logic.sv] [file join $root rtl $top.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "no source $source"
        }
    }

    if {[catch {exec iverilog -g2012 -Wall -o $top.vvp -s $top {*}$sources >& $top.compile.log}]} {
        error "iverilog failed on $top, see $top.compile.log"
    }

    set status [catch {exec vvp -n $top.vvp > $top.log 2>@1}]
    set text [logic::read_file $top.log]
    if {$status} {
        error "vvp failed on $top, see $top.log"
    }
    set errors [logic::simulator_errors $text]
    if {[llength $errors] > 0} {
        error "vvp reported '[lindex $errors 0]' in $top.log"
    }
    return [logic::figure $text $name]
}

# ---- Main -----------------------------------------------------------------------
proc logic::main {} {
    variable benches
    global env

    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    if {![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR $env(SIGNOFF_DIR) is not a folder"
    }
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }

    set root [pwd]
    cd $env(SIGNOFF_DIR)

    # Both benches run even after a failure, so that one run shows both. The
    # figures are printed without the bench's prefix, as signoff reads them.
    set failed 0
    foreach {top name} $benches {
        if {[catch {logic::run_bench $root $top $name} value]} {
            puts stderr "logic: $value"
            set failed 1
        } else {
            puts "[string range $name [string length logic.] end] = $value"
        }
    }
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main} failed]} {
        puts stderr "logic: $failed"
        exit 1
    }
    exit $failed
}
