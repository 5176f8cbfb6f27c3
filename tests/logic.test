# ------------------------------------------------------------------------------
# logic.test : known answers for the logic bench's figure reader
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root rtl run.tcl]

set cases [file join $here cases logic]
set scratch [makeDirectory logic_scratch]

proc case {name} {
    global cases
    return [logic::read_file [file join $cases $name]]
}

# Runs rtl/run.tcl from the project root with the given environment changes
# and returns its exit status and output. Each variable is restored on its
# own, since unsetting the whole env array cuts it off from the process.
proc run_bench {settings} {
    global root env
    set saved {}
    foreach {name value} $settings {
        lappend saved $name [array get env $name]
        set env($name) $value
    }
    set status [catch {
        exec [info nameofexecutable] [file join $root rtl run.tcl] 2>@1
    } output]
    foreach {name old} $saved {
        if {[llength $old] == 0} {
            unset env($name)
        } else {
            set env($name) [lindex $old 1]
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

# ---- Figure lines -----------------------------------------------------------------

test figure-1 {failure count} -body {
    logic::figure [case bench_clean.log] logic.failures
} -result 12

test figure-2 {unknown count} -body {
    logic::figure [case reset_clean.log] logic.reset_unknowns
} -result 7

test figure-3 {missing line fails} -body {
    logic::figure [case bench_missing.log] logic.failures
} -returnCodes error -result {no line for logic.failures}

test figure-4 {garbled line fails} -body {
    logic::figure [case bench_garbled.log] logic.failures
} -returnCodes error -result {garbled figure line 'logic.failures = 1x2'}

test figure-5 {repeated line fails} -body {
    logic::figure [case bench_twice.log] logic.failures
} -returnCodes error -result {logic.failures printed 2 times}

test figure-6 {run-time error of the simulator is found} -body {
    llength [logic::simulator_errors [case bench_vvp_error.log]]
} -result 1

test figure-7 {clean log has no simulator error} -body {
    llength [logic::simulator_errors [case bench_clean.log]]
} -result 0

# ---- Command ----------------------------------------------------------------------

test command-1 {benches run and print both figures} -body {
    cd $root
    run_bench [list SIGNOFF_DIR $scratch]
} -result {0 {failures = 0
reset_unknowns = 0}}

test command-2 {missing SIGNOFF_DIR fails} -body {
    cd $root
    run_bench [list SIGNOFF_DIR {}]
} -result {1 {logic: SIGNOFF_DIR is not set}}

test command-3 {missing simulator fails} -body {
    cd $root
    run_bench [list SIGNOFF_DIR $scratch PATH [file join $scratch no_tools]]
} -result {1 {logic: iverilog is not installed}}

# A failed known answer fails the make target.
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
