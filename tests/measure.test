# ------------------------------------------------------------------------------
# measure.test : known answers for the bench measurements
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

source [file join [file dirname [info script]] .. bench measure.tcl]

set cases [file join [file dirname [info script]] cases]
set scratch [makeDirectory measure_scratch]
set env(SIGNOFF_DIR) $scratch

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

proc write_table {name header rows} {
    global scratch
    set path [file join $scratch $name]
    set handle [open $path w]
    puts $handle $header
    foreach row $rows { puts $handle $row }
    close $handle
    return $path
}

# Run one bench report on a folder and return what it printed.
proc report {bench folder} {
    set channel [open |[list [info nameofexecutable] [file join [file dirname [info script]] .. bench measure.tcl] $bench 2>@1] r]
    return [read $channel]
}

# Write a run log with the given text, for the operating-point checks.
proc write_log {text} {
    global scratch
    set handle [open [file join $scratch run.log] w]
    puts $handle $text
    close $handle
}

# ---- Tables -------------------------------------------------------------------

test table-1 {reads named columns} -body {
    set table [measure::read_table [file join $cases table_small.txt]]
    list [measure::column $table time] [measure::column $table v(vref)]
} -result {{0 1e-3 2e-3} {0.1 0.2 0.3}}

test table-2 {missing file fails} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table *}

test table-3 {garbled value fails} -body {
    measure::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*holds 'nan'*}

test table-4 {short row fails} -body {
    measure::read_table [file join $cases table_short_row.txt]
} -returnCodes error -match glob -result {*has 1 values, expected 2*}

test table-5 {missing column fails} -body {
    measure::column [measure::read_table [file join $cases table_small.txt]] v(pg)
} -returnCodes error -match glob -result {no column v(pg)*}

test table-6 {header alone fails} -body {
    measure::read_table [write_table header_only.txt "time v(vref)" {}]
} -returnCodes error -match glob -result {*has no data}

# ---- Box method ---------------------------------------------------------------

# 0.35 V with a 7 mV parabola over 0 to 70 C: (7e-3 / mean) / 70 * 1e6
test box-1 {box temperature coefficient of a parabola} -body {
    set temps {}
    set values {}
    foreach t {0 10 20 30 35 40 50 60 70} {
        lappend temps $t
        lappend values [expr {0.35 + 7e-3 * (($t - 35) / 35.0) ** 2}]
    }
    set expected [expr {7e-3 / [measure::mean $values] / 70 * 1e6}]
    near [measure::box_ppm $temps $values] $expected 1e-6
} -result 1

test box-2 {extremes found in either order} -body {
    list [format %.3f [measure::box_ppm {0 70} {0.36 0.34}]] [format %.3f [measure::box_ppm {0 70} {0.34 0.36}]]
} -result {816.327 816.327}

test box-3 {zero span fails} -body {
    measure::box_ppm {27 27} {0.35 0.351}
} -returnCodes error -result {sweep has no span}

test line-1 {line sensitivity in percent per volt} -body {
    # 2.4 mV over 0.24 V at 0.35 V: (2.4e-3 / 0.3512) / 0.24 * 100
    format %.4f [measure::line_pct_per_volt {1.08 1.2 1.32} {0.3500 0.3512 0.3524}]
} -result 2.8474

# ---- Means and interpolation --------------------------------------------------

test mean-1 {time-weighted mean over uneven steps} -body {
    # 0 for 1 ms then 1 for 3 ms, sampled unevenly: mean 0.75 over [0, 4 ms]
    format %.4f [measure::window_mean {0 1e-3 1e-3 2.5e-3 4e-3} {0 0 1 1 1} 0 4e-3]
} -result 0.7500

test mean-2 {empty window fails} -body {
    measure::window_mean {0 1 2} {1 1 1} 5 6
} -returnCodes error -match glob -result {no samples*}

test interp-1 {value between samples} -body {
    measure::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test interp-2 {log-frequency interpolation} -body {
    format %.3f [measure::value_at_log {10 1000} {-40 -80} 100]
} -result -60.000

test interp-3 {outside the table fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {3 outside*}

# ---- Edges --------------------------------------------------------------------

test edges-1 {rising and falling crossings at their times} -body {
    set edges [measure::crossings {0 1 2 3 4} {0 1 1 0 0} 0.5]
    list [measure::count_edges $edges rise] [measure::count_edges $edges fall] \
        [measure::first_edge $edges rise] [measure::first_edge $edges fall]
} -result {1 1 0.5 2.5}

test edges-2 {a swapped edge is told apart} -body {
    set edges [measure::crossings {0 1 2 3 4} {1 1 0 1 1} 0.5]
    list [measure::count_edges $edges rise] [measure::count_edges $edges fall] [measure::first_edge $edges fall]
} -result {1 1 1.5}

test edges-3 {threshold that follows the supply} -body {
    set supply {0.4 0.6 0.8 1.0}
    set edges [measure::crossings {0 1 2 3} {0.1 0.1 0.5 0.9} [measure::logic_levels $supply]]
    list [llength $edges] [format %.3f [lindex $edges 0 0]]
} -result {1 1.667}

test edges-4 {missing edge fails} -body {
    measure::first_edge [measure::crossings {0 1 2} {0 0 0} 0.5] rise
} -returnCodes error -result {no rise edge}

# ---- Settling -----------------------------------------------------------------

# An exponential to 0.35 V with tau = 2 ms settles to 1 % at ln(100) tau.
test settle-1 {exponential settles at ln(100) tau} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 1e-5}]
        lappend times $t
        lappend values [expr {0.35 * (1 - exp(-$t / 2e-3))}]
    }
    set answer [measure::settle_time $times $values 0 0.35 0.01 0.7e-3 30e-3]
    near $answer [expr {log(100) * 2e-3}] 2e-5
} -result 1

test settle-2 {still drifting after 30 ms fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-4}]
        lappend times $t
        lappend values [expr {0.35 + 0.1 * $t}]
    }
    measure::settle_time $times $values 0 0.354 0.01 0.7e-3 30e-3
} -returnCodes error -match glob -result {still drifting*}

test settle-3 {overshoot that leaves the band counts} -body {
    # in the band at 1 ms, out again at 3 ms, back at 4 ms
    set times {0 1e-3 2e-3 3e-3 4e-3 40e-3}
    set values {0 0.35 0.35 0.37 0.35 0.35}
    measure::settle_time $times $values 0 0.35 0.01 0.7e-3 30e-3
} -result 0.003

# ---- Largest value before a stop time -----------------------------------------

test largest-1 {peak found in either order} -body {
    list [measure::largest_before {0 1 2 3} {0.2 0.1 0.9 0.0} 2.5] \
        [measure::largest_before {0 1 2 3} {0.1 0.2 0.0 0.9} 2.5]
} -result {0.9 0.2}

# ---- Phase margin -------------------------------------------------------------

# T(s) = A0 / ((1 + s/p1)(1 + s/p2)); the follower's H = T / (1 + T).
proc follower {frequencies a0 p1 p2} {
    set res {}
    set ims {}
    foreach f $frequencies {
        set w1 [expr {$f / $p1}]
        set w2 [expr {$f / $p2}]
        # denominator (1 + j w1)(1 + j w2) = (1 - w1 w2) + j (w1 + w2)
        set dre [expr {1 - $w1 * $w2}]
        set dim [expr {$w1 + $w2}]
        set den [expr {$dre * $dre + $dim * $dim}]
        set tre [expr {$a0 * $dre / $den}]
        set tim [expr {-$a0 * $dim / $den}]
        # H = T / (1 + T)
        set bre [expr {1 + $tre}]
        set bim $tim
        set bden [expr {$bre * $bre + $bim * $bim}]
        lappend res [expr {($tre * $bre + $tim * $bim) / $bden}]
        lappend ims [expr {($tim * $bre - $tre * $bim) / $bden}]
    }
    return [list $res $ims]
}

proc exact_margin {a0 p1 p2} {
    # solve |T| = 1 by bisection in log frequency
    set lo 0.0
    set hi 12.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set f [expr {10 ** $mid}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} { set lo $mid } else { set hi $mid }
    }
    set f [expr {10 ** $lo}]
    return [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
}

test margin-1 {two-pole loop, known margin} -body {
    set frequencies {}
    for {set i 0} {$i <= 700} {incr i} { lappend frequencies [expr {10 ** (-1 + $i / 100.0)}] }
    lassign [follower $frequencies 1000 10 100000] res ims
    lassign [measure::phase_margin $frequencies $res $ims] margin crossing
    near $margin [exact_margin 1000 10 100000] 0.2
} -result 1

test margin-2 {second pole near crossing gives a small margin} -body {
    set frequencies {}
    for {set i 0} {$i <= 700} {incr i} { lappend frequencies [expr {10 ** (-1 + $i / 100.0)}] }
    lassign [follower $frequencies 1000 10 5000] res ims
    lassign [measure::phase_margin $frequencies $res $ims] margin crossing
    list [near $margin [exact_margin 1000 10 5000] 0.2] [expr {$margin < 45}]
} -result {1 1}

test margin-3 {loop gain under one everywhere fails} -body {
    measure::phase_margin {1 10 100} {0.1 0.1 0.1} {0 0 0}
} -returnCodes error -result {loop gain below one at the lowest frequency}

# ---- Whole reports on written tables ------------------------------------------

test report-1 {bod trips, hysteresis and edges} -body {
    # 0 to 1.32 V and back at 20 mV/ms, PG high from 0.93 V up to 0.895 V down
    set rows {}
    for {set i 0} {$i <= 1320} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {$t < 0.066 ? $t * 20 : (0.132 - $t) * 20}]
        set high [expr {($t < 0.066 && $supply >= 0.93) || ($t >= 0.066 && $supply >= 0.895)}]
        set pg [expr {$high ? $supply : 0.0}]
        lappend rows "$t $supply $pg 0.35"
    }
    write_table bod.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report bod $scratch]
    list [regexp {trip_rise_v = 0.93\d*} $printed] [regexp {hyst_mv = 3[45]\.\d+} $printed] \
        [regexp {rise_edges = 1\n} $printed] [regexp {fall_edges = 1\n} $printed] [regexp {pg_low_frac = 0\n} $printed]
} -result {1 1 1 1 1}

test report-2 {PG returning while the core starves is caught} -body {
    # as report-1, but PG follows the supply again below 0.5 V on the way down
    set rows {}
    for {set i 0} {$i <= 1320} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {$t < 0.066 ? $t * 20 : (0.132 - $t) * 20}]
        set high [expr {($t < 0.066 && $supply >= 0.93) || ($t >= 0.066 && ($supply >= 0.895 || $supply <= 0.5))}]
        set pg [expr {$high ? $supply : 0.0}]
        lappend rows "$t $supply $pg 0.35"
    }
    write_table bod.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report bod $scratch]
    regexp {pg_low_frac = 1\n} $printed
} -result 1

test report-7 {a slow PG edge at the trip is not read as PG below the trip} -body {
    # PG follows the supply but takes 1 ms to swing, at 0.93 V up and 0.895 V down
    set rows {}
    for {set i 0} {$i <= 1320} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {$t < 0.066 ? $t * 20 : (0.132 - $t) * 20}]
        set up [expr {max(0.0, min(1.0, ($supply - 0.93) / 0.0213))}]
        set down [expr {max(0.0, min(1.0, ($supply - 0.895) / 0.0213))}]
        set pg [expr {($t < 0.066 ? $up : $down) * $supply}]
        lappend rows "$t $supply $pg 0.35"
    }
    write_table bod.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report bod $scratch]
    regexp {pg_low_frac = ([0-9.e+-]+)\n} $printed -> share
    expr {$share < 0.5}
} -result 1

test report-3 {ramp with PG following the supply from the start} -body {
    set rows {}
    for {set i 0} {$i <= 100} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {min(1.08, $t * 200)}]
        lappend rows "$t $supply $supply 0.35"
    }
    write_table ramps.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report ramps $scratch]
    list [regexp {rise_edges = 1\n} $printed] [regexp {first_edge_v = 0.3\n} $printed]
} -result {1 1}

test report-4 {a missing table fails the run} -body {
    file delete [file join $scratch steps.txt]
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. bench measure.tcl] steps} message]
    list $code [string match "*no table*" $message]
} -result {1 1}

test report-5 {every PG rise after a dip is judged, in time order} -body {
    # settled 0.35 V with PG high, dip to 0.2 V from 10 to 11 ms, PG back at
    # 11.5 ms while the output is still 50 mV low, settled again by 20 ms
    set rows {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {$t >= 10e-3 && $t < 11e-3 ? 0.2 : 1.2}]
        set vref [expr {$t < 10e-3 ? 0.35 : ($t < 20e-3 ? 0.30 : 0.35)}]
        set pg [expr {$t >= 1e-3 && ($t < 10e-3 || $t >= 11.5e-3) ? $supply : 0.0}]
        lappend rows "$t $supply $pg $vref"
    }
    write_log "Note: Simulation executed from .control section"
    write_table dips.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report dips $scratch]
    lmap value [regexp -all -inline {vref_at_pg_mv = [0-9.e+-]+} $printed] {
        format %.1f [lindex $value end]
    }
} -result {0.0 50.0}

test report-7 {a dip that stays powered counts its PG fall} -body {
    # settled 0.35 V with PG high, dip to 0.86 V from 10 to 20 ms, PG low
    # from 10.2 to 21.6 ms, the output 2 mV low at the second rise
    set rows {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply [expr {$t >= 10e-3 && $t < 20e-3 ? 0.86 : 1.2}]
        set vref [expr {$t < 21e-3 || $t >= 23e-3 ? 0.35 : 0.348}]
        set pg [expr {$t >= 1e-3 && ($t < 10.2e-3 || $t >= 21.6e-3) ? $supply : 0.0}]
        lappend rows "$t $supply $pg $vref"
    }
    write_log "Note: Simulation executed from .control section"
    write_table dips.txt "time v(vdd) v(pg) v(vref)" $rows
    set printed [report dips $scratch]
    list [regexp -all -inline {fall_edges = [0-9]+} $printed] \
        [lmap value [regexp -all -inline {vref_at_pg_mv = [0-9.e+-]+} $printed] {
            format %.1f [lindex $value end]
        }]
} -result {{{fall_edges = 1}} {0.0 2.0}}

test report-6 {a dips table without PG fails} -body {
    write_log "Note: Simulation executed from .control section"
    write_table dips.txt "time v(vdd) v(vref)" {"0 1.2 0.35" "1e-3 1.2 0.35"}
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. bench measure.tcl] dips} message]
    list $code [string match "*no column v(pg)*" $message]
} -result {1 1}

# ---- Running state ------------------------------------------------------------

test op-1 {a clean log passes, the transient fallback fails} -body {
    write_log "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
    set clean [catch {measure::require_direct_op $scratch}]
    write_log "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully"
    set fallback [catch {measure::require_direct_op $scratch} message]
    list $clean $fallback $message
} -result {0 1 {operating point reached only through the transient fallback}}

test op-2 {a missing log fails} -body {
    file delete [file join $scratch run.log]
    measure::require_direct_op $scratch
} -returnCodes error -match glob -result {no run log *}

test op-3 {SU_ACTIVE high at either end of a sweep fails} -body {
    list [catch {measure::require_released {1.2 1.2 1.2} {0.0 0.01 0.02}}] \
        [catch {measure::require_released {1.2 1.2 1.2} {1.19 0.0 0.0}}] \
        [catch {measure::require_released {1.2 1.2 1.2} {0.0 0.0 1.19}}] \
        [catch {measure::require_released {} {}}]
} -result {0 1 1 1}

test op-4 {running-current band, with the source's sign} -body {
    set env(SIGNOFF_PROCESS) tt
    set env(SIGNOFF_TEMP) 27
    set inside  [catch {measure::require_running_current -250e-9}]
    set high    [catch {measure::require_running_current -600e-9}]
    set low     [catch {measure::require_running_current -50e-9}]
    set swapped [catch {measure::require_running_current 250e-9}]
    set env(SIGNOFF_TEMP) 70
    set hot     [catch {measure::require_running_current -250e-9}]
    set env(SIGNOFF_PROCESS) nokit
    set unknown [catch {measure::require_running_current -250e-9}]
    unset env(SIGNOFF_PROCESS) env(SIGNOFF_TEMP)
    set unset   [catch {measure::require_running_current -250e-9}]
    list $inside $high $low $swapped $hot $unknown $unset
} -result {0 1 1 1 1 1 1}

# Supply 1.08 V to 28 ms, VREF 0.3500 V, then 1.32 V from 29 ms, VREF 0.3524 V,
# with SU_ACTIVE at late_active from 29 ms.
proc line_table {late_active} {
    set rows {}
    for {set i 0} {$i <= 500} {incr i} {
        set t [expr {$i * 0.1e-3}]
        if {$t <= 38e-3} {
            lappend rows "$t 1.08 0.3500 0.0"
        } elseif {$t >= 39e-3} {
            lappend rows "$t 1.32 0.3524 $late_active"
        } else {
            lappend rows "$t 1.20 0.3512 0.0"
        }
    }
    write_table line.txt "time v(vdd) v(vref) v(xdut.su_active)" $rows
}

test op-5 {tc and line refuse an unreleased start-up, and measure a released one} -body {
    write_log "Note: Dynamic gmin stepping completed"
    set rows {}
    foreach t {0 35 70} v {0.360 0.350 0.357} { lappend rows "$t $v 1.2 0.0" }
    write_table tc.txt "temp-sweep v(vref) v(vdd) v(xdut.su_active)" $rows
    regexp {tc_ppm = (\S+)} [report tc $scratch] -> ppm
    lset rows 1 "35 0.350 1.2 1.1"
    write_table tc.txt "temp-sweep v(vref) v(vdd) v(xdut.su_active)" $rows
    set held [string match "*start-up not released*" [report tc $scratch]]
    line_table 0.0
    regexp {ls_pct_v = (\S+)} [report line $scratch] -> line
    line_table 1.0
    set line_held [string match "*start-up not released*" [report line $scratch]]
    # 10 mV over 0.35567 V and 70 C; 2.4 mV over 0.3512 V and 0.24 V
    list [format %.0f $ppm] $held [format %.3f $line] $line_held
} -result {402 1 2.847 1}

# ---- Release margin -----------------------------------------------------------

# Offset held at -60 mV for 1 ms, then ramped at 10 mV/ms; CLOSE steps up
# once the offset reaches step_at, and falls again at fall_at if given.
proc release_table {step_at {fall_at {}}} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-6}]
        set offset [expr {$t < 1e-3 ? -60e-3 : -60e-3 + 10.0 * ($t - 1e-3)}]
        set close [expr {$offset >= $step_at ? 1.2 : 0.0}]
        if {$fall_at ne {} && $offset >= $fall_at} { set close 0.0 }
        lappend rows "$t $offset 1.2 $close"
    }
    write_table release.txt "time offset v(vdd) v(xstartup.close)" $rows
}

test release-1 {margin is minus the offset at which CLOSE rises} -body {
    write_log "Note: Dynamic gmin stepping completed"
    release_table -8.125e-3
    set below [lindex [report release $scratch] end]
    release_table 5.125e-3
    set above [lindex [report release $scratch] end]
    list [format %.2f $below] [format %.2f $above]
} -result {8.15 -5.15}

test release-2 {CLOSE already high, or never high, fails} -body {
    write_log "Note: Dynamic gmin stepping completed"
    release_table -61e-3
    set early [report release $scratch]
    release_table 1.0
    set never [report release $scratch]
    list [string match "*asserted at the ramp's first offset*" $early] [string match "*never rose*" $never]
} -result {1 1}

test release-3 {the first rise counts, not a later one} -body {
    write_log "Note: Dynamic gmin stepping completed"
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-6}]
        set offset [expr {$t < 1e-3 ? -60e-3 : -60e-3 + 10.0 * ($t - 1e-3)}]
        set close [expr {($offset >= -20e-3 && $offset < -15e-3) || $offset >= 4e-3 ? 1.2 : 0.0}]
        lappend rows "$t $offset 1.2 $close"
    }
    write_table release.txt "time offset v(vdd) v(xstartup.close)" $rows
    format %.0f [lindex [report release $scratch] end]
} -result 20

test release-4 {the transient fallback in the log fails} -body {
    write_log "Note: Transient op started"
    release_table -8.1e-3
    string match "*transient fallback*" [report release $scratch]
} -result 1

# ---- Core alone ---------------------------------------------------------------

test core-1 {VREFC and core current of a running core} -body {
    write_log "Note: Dynamic gmin stepping completed"
    write_table core_alone.txt "supply i(vcore) v(vrefc)" {"1.08 1.6568e-09 0.35676"}
    set printed [report core_alone $scratch]
    regexp {core_na = (\S+)} $printed -> current
    regexp {vrefc_v = (\S+)} $printed -> vrefc
    list [format %.2f $current] [format %.4f $vrefc]
} -result {1.66 0.3568}

test core-2 {the zero state, a reversed current and the fallback fail} -body {
    write_table core_alone.txt "supply i(vcore) v(vrefc)" {"1.08 1e-12 0.0"}
    set zero [string match "*zero state*" [report core_alone $scratch]]
    write_table core_alone.txt "supply i(vcore) v(vrefc)" {"1.08 -1.7e-05 0.365"}
    set reversed [string match "*zero state*" [report core_alone $scratch]]
    write_log "Note: Transient op started"
    write_table core_alone.txt "supply i(vcore) v(vrefc)" {"1.08 1.6568e-09 0.35676"}
    set fallback [string match "*transient fallback*" [report core_alone $scratch]]
    list $zero $reversed $fallback
} -result {1 1 1}

test core-3 {a missing or garbled table fails} -body {
    write_log "Note: Dynamic gmin stepping completed"
    file delete [file join $scratch core_alone.txt]
    set missing [string match "*no table*" [report core_alone $scratch]]
    write_table core_alone.txt "supply i(vcore) v(vrefc)" {"1.08 nan 0.35"}
    set garbled [string match "*holds 'nan'*" [report core_alone $scratch]]
    list $missing $garbled
} -result {1 1}

# ---- Start-up under mismatch --------------------------------------------------

# 10 us ramp to 1.2 V, VREF = 0.35 (1 - exp(-t / 1 ms)), SU_ACTIVE high from
# 0.3 V of supply until 2 ms; PG high from 2.05 ms, and again at 3 ms if asked.
proc su_mc_table {pulse} {
    set rows {}
    for {set i 0} {$i <= 4000} {incr i} {
        set t [expr {$i * 10e-6}]
        set supply [expr {min(1.2, 1.2 * $t / 10e-6)}]
        set vref [expr {0.35 * (1 - exp(-$t / 1e-3))}]
        set active [expr {$t < 2e-3 ? $supply : 0.0}]
        set pg [expr {$t >= 2.05e-3 ? $supply : 0.0}]
        if {$pulse && $t >= 2.5e-3 && $t < 3e-3} { set pg 0.0 }
        lappend rows "$t $supply $vref $pg $active"
    }
    write_table top.txt "time v(vdd) v(vref) v(pg) v(xdut.su_active)" $rows
}

test su_mc-1 {release time, output at release and settling of a known start-up} -body {
    su_mc_table 0
    set printed [report su_mc $scratch]
    foreach name {pg_rises release_ms vref_at_release_mv settle_ms} {
        regexp "$name = (\\S+)" $printed -> found($name)
    }
    # 0.35 exp(-2) = 47.4 mV at release, ln(100) ms = 4.605 ms to 1 %, on a 10 us grid
    list $found(pg_rises) [format %.2f $found(release_ms)] [format %.1f $found(vref_at_release_mv)] \
        [format %.2f $found(settle_ms)]
} -result {1 2.00 47.4 4.60}

test su_mc-2 {a second PG rise is counted} -body {
    su_mc_table 1
    regexp {pg_rises = (\S+)} [report su_mc $scratch] -> rises
    set rises
} -result 2

test su_mc-4 {the last release counts, and every fall is counted} -body {
    su_mc_table 0
    set rows {}
    set handle [open [file join $scratch top.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set rows {}
    foreach line [lrange $lines 1 end] {
        lassign $line t supply vref pg active
        # SU_ACTIVE dips at 0.5 ms, then releases at 2 ms as before
        if {$t >= 0.5e-3 && $t < 0.6e-3} { set active 0.0 }
        lappend rows "$t $supply $vref $pg $active"
    }
    write_table top.txt [lindex $lines 0] $rows
    set printed [report su_mc $scratch]
    regexp {su_falls = (\S+)} $printed -> falls
    regexp {release_ms = (\S+)} $printed -> release
    list $falls [format %.2f $release]
} -result {2 2.00}

test su_mc-3 {a table without SU_ACTIVE fails} -body {
    write_table top.txt "time v(vdd) v(vref) v(pg)" {"0 0 0 0" "1e-3 1.2 0.35 1.2"}
    string match "*no column v(xdut.su_active)*" [report su_mc $scratch]
} -result 1

test top-1 {top reports output, PG during start-up and the release} -body {
    su_mc_table 0
    set printed [report top $scratch]
    foreach name {vref_v pg_startup_frac pg_final_frac release_ms} {
        regexp "$name = (\\S+)" $printed -> found($name)
    }
    list [format %.4f $found(vref_v)] [format %.2f $found(pg_startup_frac)] \
        [format %.2f $found(pg_final_frac)] [format %.2f $found(release_ms)]
} -result {0.3500 0.00 1.00 2.00}

# ---- Supply events ------------------------------------------------------------

# 40 ms at 1.2 V on a 0.1 ms grid. VREF rises to 0.35 V by 0.5 ms while PG
# is low, and PG is high (0.9 of the supply) from 1 ms. Each change is a list of
# first step, last step and the column values over that stretch; an empty
# value leaves the column as it is.
proc events_table {changes {header "time v(vdd) v(vref) v(pg) v(xdut.su_active)"}} {
    set rows {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 1e-4}]
        set supply 1.2
        set vref [expr {min(0.35, 0.07 * $i)}]
        set pg [expr {$i < 10 ? 0.0 : 0.9 * $supply}]
        foreach change $changes {
            lassign $change from to new_supply new_vref new_pg
            if {$i < $from || $i > $to} { continue }
            if {$new_supply ne ""} { set supply $new_supply }
            if {$new_vref ne ""} { set vref $new_vref }
            if {$new_pg ne ""} { set pg $new_pg }
        }
        set row [list $t $supply $vref $pg 0.0]
        if {[llength $header] == 4} { set row [lrange $row 0 3] }
        lappend rows [join $row]
    }
    write_table events.txt $header $rows
    write_log "Note: Simulation executed from .control section"
}

proc events_figures {} {
    global scratch
    set printed [report events $scratch]
    set found {}
    foreach name {vref_error_pg_high_mv pg_rises pg_final_frac} {
        if {![regexp "$name = (\\S+)" $printed -> value]} { return $printed }
        lappend found [format %.2f $value]
    }
    return $found
}

proc events_failure {} {
    global scratch
    set code [catch {exec [info nameofexecutable] [file join [file dirname [info script]] .. bench measure.tcl] events} message]
    return [list $code $message]
}

test events-1 {VREF low while PG is high counts, the same stretch with PG low does not} -body {
    # VREF 20 mV low from 10 to 12 ms, PG low from 9 to 13 ms in the second case
    events_table {{100 120 {} 0.33 {}}}
    set high [events_figures]
    events_table {{100 120 {} 0.33 {}} {90 130 {} {} 0.0}}
    list $high [events_figures]
} -result {{20.00 1.00 0.90} {0.00 2.00 0.90}}

test events-2 {the larger excursion wins in either order and either sign} -body {
    set largest {}
    foreach {first second} {0.358 0.338 0.338 0.358 0.362 0.342 0.342 0.362} {
        events_table [list [list 100 110 {} $first {}] [list 200 210 {} $second {}]]
        lappend largest [lindex [events_figures] 0]
    }
    set largest
} -result {12.00 12.00 12.00 12.00}

test events-3 {PG high under 0.3 V of supply is not judged, from 0.3 V it is} -body {
    # the supply dips from 10 to 11 ms with VREF 150 mV low and PG at 0.9 of it
    events_table {{100 110 0.2 0.2 0.18}}
    set unpowered [events_figures]
    events_table {{100 110 0.4 0.2 0.36}}
    list $unpowered [events_figures]
} -result {{0.00 2.00 0.90} {150.00 1.00 0.90}}

test events-4 {VREF before the first PG rise is not judged, at the rise it is} -body {
    # PG rises at 5 ms instead of 1 ms, VREF 10 mV low up to that sample
    events_table {{10 49 {} 0.34 0.0} {50 50 {} 0.34 {}}}
    events_figures
} -result {10.00 1.00 0.90}

test events-5 {a PG that never rises fails} -body {
    events_table {{0 400 {} {} 0.0}}
    events_failure
} -result {1 {measure events: PG never rose}}

test events-6 {VREF still moving at the end fails, a slower drift passes} -body {
    # VREF drifts by 0.6 and then 0.4 mV per ms over the last 5 ms
    set changes {}
    for {set i 350} {$i <= 400} {incr i} {
        lappend changes [list $i $i {} [expr {0.35 + 0.6e-3 * ($i - 350) / 10.0}] {}]
    }
    events_table $changes
    set moving [events_failure]
    set changes {}
    for {set i 350} {$i <= 400} {incr i} {
        lappend changes [list $i $i {} [expr {0.35 + 0.4e-3 * ($i - 350) / 10.0}] {}]
    }
    events_table $changes
    list [lindex $moving 0] [string match "*VREF still moving*" [lindex $moving 1]] [lindex [events_figures] 1]
} -result {1 1 1.00}

test events-8 {a run that started from the transient fallback fails} -body {
    events_table {}
    write_log "Note: Transient op started"
    events_failure
} -match glob -result {1 *transient fallback*}

test events-7 {a table without PG, a missing table and a garbled value fail} -body {
    events_table {} "time v(vdd) v(vref) v(xdut.su_active)"
    set no_pg [events_failure]
    file delete [file join $scratch events.txt]
    set missing [events_failure]
    events_table {{200 200 {} nan {}}}
    set garbled [events_failure]
    list [lindex $no_pg 0] [string match "*no column v(pg)*" [lindex $no_pg 1]] \
        [lindex $missing 0] [string match "*no table*" [lindex $missing 1]] \
        [lindex $garbled 0] [string match "*holds 'nan'*" [lindex $garbled 1]]
} -result {1 1 1 1 1 1}

# ---- PG at a skewed corner ---------------------------------------------------

# Supply ramped to 1.2 V by 10 us, then held; PG given as a share of VDD at
# each later time, VREF at 0.05 V.
proc pg_low_table {shares} {
    set rows {{0 0 0 0} {5e-6 0.6 0.02 0.5}}
    set t 1e-5
    foreach share $shares {
        lappend rows [list $t 1.2 0.05 [expr {$share * 1.2}]]
        set t [expr {$t + 2e-3}]
    }
    write_table top.txt "time v(vdd) v(vref) v(pg)" $rows
}

test pg_low-1 {largest PG share after the ramp, in either order} -body {
    pg_low_table {0.01 0.3 0.02 0.02}
    set first [report pg_low $scratch]
    pg_low_table {0.02 0.02 0.3 0.01}
    list $first [report pg_low $scratch]
} -result [list "pg_high_frac = 0.3\nvref_v = 0.05\n" "pg_high_frac = 0.3\nvref_v = 0.05\n"]

test pg_low-2 {PG following VDD during the ramp is not counted} -body {
    pg_low_table {0.01 0.01 0.01 0.01}
    report pg_low $scratch
} -result "pg_high_frac = 0.01\nvref_v = 0.05\n"

test pg_low-3 {a missing table or PG column fails} -body {
    file delete [file join $scratch top.txt]
    set missing [report pg_low $scratch]
    write_table top.txt "time v(vdd) v(vref)" {{0 0 0} {1e-5 1.2 0.05} {2e-5 1.2 0.05}}
    list [string match "*no table*" $missing] [string match "*no column v(pg)*" [report pg_low $scratch]]
} -result {1 1}

# failures of these known-answer tests fail the build
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
