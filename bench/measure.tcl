# ------------------------------------------------------------------------------
# measure.tcl : figures from the benches' wrdata tables
# ------------------------------------------------------------------------------
#
# Sourced by the tests, or run after a bench as
#   tclsh bench/measure.tcl BENCH
# which reads the table that the deck wrote in $SIGNOFF_DIR and prints
# "name = number" lines. Any missing, short or garbled input is an error,
# and an error exits non-zero so that the run fails.

namespace eval measure {}

# ---- Tables -------------------------------------------------------------------

# A wrdata table written with wr_vecnames and wr_singlescale: one header line of
# names, then rows of numbers. Returns a dict of column name to list.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "no table $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "table $path line [expr {$row + 1}] has [llength $values] values, expected [llength $names]"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "table $path line [expr {$row + 1}] holds '$value'"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    return $columns
}

# Columns of a bench's table into the caller's variables, as pairs of
# column name and variable name.
proc measure::load {path args} {
    set table [read_table $path]
    foreach {name variable} $args {
        upvar 1 $variable values
        set values [column $table $name]
    }
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# ---- Basic reductions ---------------------------------------------------------

proc measure::maximum {values} {
    if {[llength $values] == 0} { error "maximum of nothing" }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::minimum {values} {
    if {[llength $values] == 0} { error "minimum of nothing" }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::mean {values} {
    if {[llength $values] == 0} { error "mean of nothing" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Time-weighted mean of v over [t0, t1], trapezoidal, for uneven time steps.
proc measure::window_mean {times values t0 t1} {
    set area 0.0
    set span 0.0
    set count 0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set ta [lindex $times [expr {$i - 1}]]
        set tb [lindex $times $i]
        if {$tb <= $t0 || $ta >= $t1 || $tb <= $ta} { continue }
        set va [lindex $values [expr {$i - 1}]]
        set vb [lindex $values $i]
        set lo [expr {max($ta, $t0)}]
        set hi [expr {min($tb, $t1)}]
        set vlo [expr {$va + ($vb - $va) * ($lo - $ta) / ($tb - $ta)}]
        set vhi [expr {$va + ($vb - $va) * ($hi - $ta) / ($tb - $ta)}]
        set area [expr {$area + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
        set span [expr {$span + $hi - $lo}]
        incr count
    }
    if {$count == 0 || $span <= 0} {
        error "no samples between $t0 and $t1"
    }
    return [expr {$area / $span}]
}

# Samples of v where t lies in [t0, t1].
proc measure::window {times values t0 t1} {
    set picked {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} { lappend picked $v }
    }
    if {[llength $picked] == 0} {
        error "no samples between $t0 and $t1"
    }
    return $picked
}

# Linear interpolation of y at x, x rising.
proc measure::value_at {xs ys x} {
    set n [llength $xs]
    if {$n < 2} { error "too few points" }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $n} {incr i} {
        set xb [lindex $xs $i]
        if {$xb >= $x} {
            set xa [lindex $xs [expr {$i - 1}]]
            set ya [lindex $ys [expr {$i - 1}]]
            set yb [lindex $ys $i]
            if {$xb == $xa} { return $yb }
            return [expr {$ya + ($yb - $ya) * ($x - $xa) / ($xb - $xa)}]
        }
    }
    return [lindex $ys end]
}

# Interpolation in log frequency, for AC tables.
proc measure::value_at_log {frequencies ys frequency} {
    set logs {}
    foreach f $frequencies {
        if {$f <= 0} { error "frequency $f is not positive" }
        lappend logs [expr {log10($f)}]
    }
    return [value_at $logs $ys [expr {log10($frequency)}]]
}

# ---- Figures of the specification ---------------------------------------------

# Box method: (max - min) / mean over the span of x, in ppm per unit of x.
proc measure::box_ppm {xs values} {
    set span [expr {[maximum $xs] - [minimum $xs]}]
    if {$span <= 0} { error "sweep has no span" }
    set average [mean $values]
    if {$average <= 0} { error "mean output $average is not positive" }
    return [expr {([maximum $values] - [minimum $values]) / $average / $span * 1e6}]
}

# Line sensitivity in percent per volt, by the same box.
proc measure::line_pct_per_volt {supplies values} {
    return [expr {[box_ppm $supplies $values] * 1e-4}]
}

# Crossings of v through a threshold, by linear interpolation. The threshold is
# a number or a list of one per sample. Returns a list of {time rise|fall}.
proc measure::crossings {times values threshold} {
    set n [llength $times]
    if {$n != [llength $values]} { error "times and values differ in length" }
    if {[llength $threshold] == 1} {
        set levels [lrepeat $n $threshold]
    } else {
        set levels $threshold
    }
    set found {}
    set state [expr {[lindex $values 0] > [lindex $levels 0]}]
    for {set i 1} {$i < $n} {incr i} {
        set now [expr {[lindex $values $i] > [lindex $levels $i]}]
        if {$now != $state} {
            set ta [lindex $times [expr {$i - 1}]]
            set tb [lindex $times $i]
            set da [expr {[lindex $values [expr {$i - 1}]] - [lindex $levels [expr {$i - 1}]]}]
            set db [expr {[lindex $values $i] - [lindex $levels $i]}]
            set t [expr {$da == $db ? $tb : $ta + ($tb - $ta) * $da / ($da - $db)}]
            lappend found [list $t [expr {$now ? "rise" : "fall"}]]
            set state $now
        }
    }
    return $found
}

proc measure::count_edges {edges direction} {
    set count 0
    foreach edge $edges {
        if {[lindex $edge 1] eq $direction} { incr count }
    }
    return $count
}

proc measure::first_edge {edges direction} {
    foreach edge $edges {
        if {[lindex $edge 1] eq $direction} { return [lindex $edge 0] }
    }
    error "no $direction edge"
}

# Settling time: the last moment |v - final| exceeds tolerance * |final|,
# taken from t0. The run is refused when v still moves by more than drift over
# [drift_from, end], so a run that has not settled can never pass.
proc measure::settle_time {times values t0 final tolerance drift drift_from} {
    set tail [window $times $values $drift_from [lindex $times end]]
    set moved [expr {[maximum $tail] - [minimum $tail]}]
    if {$moved > $drift} {
        error "still drifting: [format %.3g $moved] V after $drift_from s"
    }
    set band [expr {$tolerance * abs($final)}]
    set last $t0
    set previous_t [lindex $times 0]
    set previous_out [expr {abs([lindex $values 0] - $final) > $band}]
    foreach t $times v $values {
        set out [expr {abs($v - $final) > $band}]
        if {$out} {
            set last $t
        } elseif {$previous_out && $t > $previous_t} {
            # entered the band between the two samples
            set last $previous_t
        }
        set previous_t $t
        set previous_out $out
    }
    return [expr {max(0.0, $last - $t0)}]
}

# Largest v/reference from the start until the stop time.
proc measure::largest_before {times values stop} {
    set picked [window $times $values [lindex $times 0] $stop]
    return [maximum $picked]
}

# Phase margin of a unity-feedback loop from its closed-loop response H,
# given as real and imaginary parts: T = H / (1 - H). Returns the margin in
# degrees at the first unity crossing of |T| and the crossing frequency.
proc measure::phase_margin {frequencies real_parts imaginary_parts} {
    set magnitudes {}
    set phases {}
    set unwrap 0.0
    set previous {}
    foreach re $real_parts im $imaginary_parts {
        set dre [expr {1.0 - $re}]
        set dim [expr {-$im}]
        set den [expr {$dre * $dre + $dim * $dim}]
        if {$den == 0} { error "closed-loop gain of exactly one" }
        set tre [expr {($re * $dre + $im * $dim) / $den}]
        set tim [expr {($im * $dre - $re * $dim) / $den}]
        lappend magnitudes [expr {hypot($tre, $tim)}]
        set phase [expr {atan2($tim, $tre) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase + $unwrap - $previous > 180} { set unwrap [expr {$unwrap - 360}] }
            while {$phase + $unwrap - $previous < -180} { set unwrap [expr {$unwrap + 360}] }
        }
        set previous [expr {$phase + $unwrap}]
        lappend phases $previous
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "loop gain below one at the lowest frequency"
    }
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set ma [lindex $magnitudes [expr {$i - 1}]]
        set mb [lindex $magnitudes $i]
        if {$ma > 1 && $mb <= 1} {
            set fa [expr {log10([lindex $frequencies [expr {$i - 1}]])}]
            set fb [expr {log10([lindex $frequencies $i])}]
            set share [expr {(0 - log10($ma)) / (log10($mb) - log10($ma))}]
            set phase [expr {[lindex $phases [expr {$i - 1}]] + $share * ([lindex $phases $i] - [lindex $phases [expr {$i - 1}]])}]
            set crossing [expr {10 ** ($fa + $share * ($fb - $fa))}]
            # phases near zero at low frequency; margin is the distance from -180
            return [list [expr {180.0 + $phase}] $crossing]
        }
    }
    error "loop gain never falls below one"
}

# ---- Bench reports ------------------------------------------------------------

proc measure::say {name value} {
    puts [format "%s = %.6g" $name $value]
}

# High for a logic net: above half the instantaneous supply.
proc measure::logic_levels {supplies} {
    set levels {}
    foreach s $supplies {
        lappend levels [expr {0.5 * $s}]
    }
    return $levels
}

# ---- Running state ------------------------------------------------------------

# An operating point that ngspice reached only through its transient fallback
# can be a state the circuit never runs in, so every operating-point bench is
# refused when the log shows that fallback.
proc measure::require_direct_op {folder} {
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set log [read $handle]
    close $handle
    if {[regexp -nocase {transient op started} $log]} {
        error "operating point reached only through the transient fallback"
    }
}

# The start-up must have released at every point of a sweep.
proc measure::require_released {supplies active} {
    if {[llength $active] == 0} { error "no SU_ACTIVE samples" }
    foreach s $supplies a $active {
        if {$a > 0.1 * $s} {
            error [format "SU_ACTIVE at %.3g V of %.3g V: start-up not released" $a $s]
        }
    }
}

# Supply current of the running circuit by process and temperature, from the
# split bench at the specification's corners, with room for a factor of about
# two either way (the skewed corners take the typical band).
set measure::running_current {
    {tt 27} {100e-9 500e-9}
    {sf 27} {100e-9 500e-9}
    {fs 27} {100e-9 500e-9}
    {ss 0}  {40e-9  300e-9}
    {ff 70} {400e-9 4e-6}
}

proc measure::require_running_current {current} {
    global env
    variable running_current
    foreach name {SIGNOFF_PROCESS SIGNOFF_TEMP} {
        if {![info exists env($name)]} { error "$name is not set" }
    }
    set key [list $env(SIGNOFF_PROCESS) [expr {int(round($env(SIGNOFF_TEMP)))}]]
    if {![dict exists $running_current $key]} {
        error "no running-current band for $key"
    }
    lassign [dict get $running_current $key] low high
    # the source current is negative when it delivers
    set drawn [expr {-$current}]
    if {$drawn < $low || $drawn > $high} {
        error [format "supply current %.3g A outside the running band %.3g to %.3g A" $drawn $low $high]
    }
}

proc measure::report_top {folder} {
    load [file join $folder top.txt] time times v(vdd) supply v(vref) vref \
        v(pg) pg v(xdut.su_active) active
    set end [lindex $times end]
    set final_supply [window_mean $times $supply [expr {$end - 1e-3}] $end]

    set release [falls_after_high $times $supply $active]
    if {$release eq {}} {
        error "SU_ACTIVE never fell"
    }
    say vref_v [window_mean $times $vref [expr {$end - 5e-3}] $end]
    say pg_startup_frac [expr {[largest_before $times $pg $release] / $final_supply}]
    say pg_final_frac [expr {[window_mean $times $pg [expr {$end - 1e-3}] $end] / $final_supply}]
    say release_ms [expr {$release * 1e3}]
}

proc measure::report_current {folder} {
    set table [read_table [file join $folder current.txt]]
    set times [column $table time]
    set current [column $table i(vsupply)]
    set end [lindex $times end]
    # the source current is negative when it delivers
    say itotal_na [expr {-1e9 * [window_mean $times $current [expr {$end - 5e-3}] $end]}]
}

proc measure::report_tc {folder} {
    require_direct_op $folder
    set table [read_table [file join $folder tc.txt]]
    set temperatures [column $table temp-sweep]
    set vref [column $table v(vref)]
    require_released [column $table v(vdd)] [column $table v(xdut.su_active)]
    say tc_ppm [box_ppm $temperatures $vref]
    say vmax_v [maximum $vref]
}

# Output held at 1.08 V (mean of 33 to 38 ms) and at 1.32 V (45 to 50 ms),
# with the start-up released in both windows (the drawn start-up releases
# at about 24 ms at ss, 0 C).
proc measure::report_line {folder} {
    load [file join $folder line.txt] time times v(vdd) supply v(vref) vref \
        v(xdut.su_active) active
    set ends {}
    foreach {t0 t1} {33e-3 38e-3 45e-3 50e-3} {
        require_released [window $times $supply $t0 $t1] [window $times $active $t0 $t1]
        lappend ends [list [window_mean $times $supply $t0 $t1] [window_mean $times $vref $t0 $t1]]
    }
    lassign $ends low high
    say ls_pct_v [line_pct_per_volt [list [lindex $low 0] [lindex $high 0]] \
        [list [lindex $low 1] [lindex $high 1]]]
}

# The operating point of an AC or noise bench, written before the analysis:
# direct, released and drawing the running current.
proc measure::require_running {folder name} {
    require_direct_op $folder
    set point [read_table [file join $folder $name]]
    require_released [column $point v(vdd)] [column $point v(xdut.su_active)]
    set current [lindex [column $point i(vsupply)] 0]
    require_running_current $current
    return $current
}

proc measure::report_psrr {folder} {
    require_running $folder psrr_op.txt
    set table [read_table [file join $folder psrr.txt]]
    set frequencies [column $table frequency]
    set gain_db [column $table gain_db]
    say psrr_100hz_db [expr {-[value_at_log $frequencies $gain_db 100]}]
    say psrr_1mhz_db [expr {-[value_at_log $frequencies $gain_db 1e6]}]
}

proc measure::report_startup {folder} {
    set table [read_table [file join $folder startup.txt]]
    set times [column $table time]
    set vref [column $table v(vref)]
    set final [window_mean $times $vref 35e-3 40e-3]
    say settle_ms [expr {1e3 * [settle_time $times $vref 0 $final 0.01 0.7e-3 30e-3]}]
}

# Supply ramp up and back down: trips at a fixed 0.54 V on PG, every edge
# counted, PG held below half the supply from 0.3 V to 5 mV under each trip.
proc measure::report_bod {folder} {
    load [file join $folder bod.txt] time times v(vdd) supply v(pg) pg v(vref) vref
    set edges [crossings $times $pg 0.54]
    set rise_time [first_edge $edges rise]
    set fall_time [first_edge $edges fall]
    if {$fall_time < $rise_time} {
        error "PG fell before it first rose"
    }
    set trip_rise [value_at $times $supply $rise_time]
    set trip_fall [value_at $times $supply $fall_time]
    set peak_time [lindex $times [lsearch -exact $supply [maximum $supply]]]

    # PG as a share of the supply below each trip, from 0.3 V of supply to
    # 5 mV under the trip, so that PG's own edge at the trip is left out
    set guard 5e-3
    set share 0.0
    foreach t $times s $supply p $pg {
        if {$s < 0.3} { continue }
        set below_rise [expr {$t < $rise_time && $s < $trip_rise - $guard}]
        set below_fall [expr {$t > $fall_time && $s < $trip_fall - $guard}]
        if {$below_rise || $below_fall} {
            set share [expr {max($share, $p / $s)}]
        }
    }

    # the buffer's hold at the falling trip, against its value at 1.2 V going down
    set held {}
    foreach t $times s $supply {
        if {$t > $peak_time && $s <= 1.2} { set held $t; break }
    }
    if {$held eq {}} { error "supply never came down through 1.2 V" }
    set vref_high [value_at $times $vref $held]
    set vref_trip [value_at $times $vref $fall_time]

    say trip_rise_v $trip_rise
    say trip_fall_v $trip_fall
    say hyst_mv [expr {1e3 * ($trip_rise - $trip_fall)}]
    say rise_edges [count_edges $edges rise]
    say fall_edges [count_edges $edges fall]
    set logic [logic_edges $times $supply $pg]
    say logic_rise_edges [count_edges $logic rise]
    say logic_fall_edges [count_edges $logic fall]
    say pg_low_frac $share
    say vref_err_fall_mv [expr {1e3 * abs($vref_high - $vref_trip)}]
}

# PG edges as logic on the same supply reads them: against half the supply,
# from 0.3 V of supply only. A PG already high at 0.3 V counts as a rise.
proc measure::logic_edges {times supply pg} {
    set powered_times {}
    set powered_supply {}
    set powered_pg {}
    foreach t $times s $supply p $pg {
        if {$s < 0.3} {
            if {[llength $powered_times] > 0} {
                # supply lost: judge each powered stretch on its own
                lappend stretches [list $powered_times $powered_supply $powered_pg]
                set powered_times {}
                set powered_supply {}
                set powered_pg {}
            }
            continue
        }
        lappend powered_times $t
        lappend powered_supply $s
        lappend powered_pg $p
    }
    lappend stretches [list $powered_times $powered_supply $powered_pg]
    set edges {}
    set judged 0
    foreach stretch $stretches {
        lassign $stretch stretch_times stretch_supply stretch_pg
        if {[llength $stretch_times] < 2} { continue }
        incr judged
        if {[lindex $stretch_pg 0] > 0.5 * [lindex $stretch_supply 0]} {
            lappend edges [list [lindex $stretch_times 0] rise]
        }
        lappend edges {*}[crossings $stretch_times $stretch_pg [logic_levels $stretch_supply]]
    }
    if {$judged == 0} { error "supply never reached 0.3 V" }
    return $edges
}

# Ramp from 0 V: PG rising edges, supply at the first, and the reference's
# distance from its final value at that moment.
proc measure::report_ramps {folder} {
    load [file join $folder ramps.txt] time times v(vdd) supply v(pg) pg v(vref) vref
    set edges [logic_edges $times $supply $pg]
    set rises [count_edges $edges rise]
    say rise_edges $rises
    set end [lindex $times end]
    if {$rises > 0} {
        set first [first_edge $edges rise]
        set final [window_mean $times $vref [expr {$end - 2e-3}] $end]
        say first_edge_v [value_at $times $supply $first]
        say vref_at_pg_mv [expr {1e3 * abs($final - [value_at $times $vref $first])}]
    }
}

# Supply dips below the range and back: the output at every PG rise, against
# its final value. Each rise is printed, so every one is judged. The run
# starts from the running state, so the transient fallback is refused.
proc measure::report_dips {folder} {
    require_direct_op $folder
    load [file join $folder dips.txt] time times v(vdd) supply v(pg) pg v(vref) vref
    set end [lindex $times end]
    set final [window_mean $times $vref [expr {$end - 2e-3}] $end]
    set edges [logic_edges $times $supply $pg]
    set rises 0
    foreach edge $edges {
        lassign $edge t direction
        if {$direction ne "rise"} { continue }
        incr rises
        say vref_at_pg_mv [expr {1e3 * abs($final - [value_at $times $vref $t])}]
    }
    if {$rises == 0} { error "PG never rose" }

    # falls while powered: a dip that stays above 0.3 V keeps its stretch
    say fall_edges [count_edges $edges fall]
    say pg_final_frac [expr {[window_mean $times $pg [expr {$end - 1e-3}] $end] / [lindex $supply end]}]
}

# Supply events from a settled supply: the output's largest distance from its
# final value at any instant while PG is high, from PG's first rise on. PG is
# read as logic on the same supply, from 0.3 V of supply, and the instants of
# its edges count as high so that a value between two samples is not missed.
# The run starts from the running state, so an operating point reached only
# through the transient fallback is refused.
proc measure::report_events {folder} {
    require_direct_op $folder
    load [file join $folder events.txt] time times v(vdd) supply v(vref) vref v(pg) pg
    set end [lindex $times end]
    set last [window_mean $times $vref [expr {$end - 1e-3}] $end]
    set before [window_mean $times $vref [expr {$end - 2e-3}] [expr {$end - 1e-3}]]
    if {abs($last - $before) > 0.5e-3} {
        error [format "VREF still moving: %.3g mV between the last two 1 ms windows" \
            [expr {1e3 * ($last - $before)}]]
    }
    set final [window_mean $times $vref [expr {$end - 2e-3}] $end]

    set edges [logic_edges $times $supply $pg]
    set rises [count_edges $edges rise]
    if {$rises == 0} { error "PG never rose" }
    set first [first_edge $edges rise]

    set worst 0.0
    foreach edge $edges {
        set t [lindex $edge 0]
        if {$t >= $first} {
            set worst [expr {max($worst, abs([value_at $times $vref $t] - $final))}]
        }
    }
    foreach t $times s $supply p $pg v $vref level [logic_levels $supply] {
        if {$t >= $first && $s >= 0.3 && $p > $level} {
            set worst [expr {max($worst, abs($v - $final))}]
        }
    }

    say vref_error_pg_high_mv [expr {1e3 * $worst}]
    say pg_rises $rises
    set window_start [expr {$end - 1e-3}]
    say pg_final_frac [expr {[window_mean $times $pg $window_start $end] / [window_mean $times $supply $window_start $end]}]
}

# A reference out of its range at a skewed corner: PG's largest share of the
# supply once the supply is within 1 % of its final value, and the output.
proc measure::report_pg_low {folder} {
    load [file join $folder top.txt] time times v(vdd) supply v(vref) vref v(pg) pg
    set end [lindex $times end]
    set final_supply [window_mean $times $supply [expr {$end - 1e-3}] $end]
    set share {}
    foreach s $supply p $pg {
        if {$share eq {} && $s < 0.99 * $final_supply} { continue }
        set share [expr {$share eq {} ? $p / $s : max($share, $p / $s)}]
    }
    if {$share eq {}} { error "supply never came within 1 % of its final value" }
    say pg_high_frac $share
    say vref_v [window_mean $times $vref [expr {$end - 5e-3}] $end]
}

# Supply steps inside the range once settled: PG must stay high.
proc measure::report_steps {folder} {
    load [file join $folder steps.txt] time times v(vdd) supply v(pg) pg
    set share 1e9
    foreach t $times s $supply p $pg {
        if {$t >= 24e-3} { set share [expr {min($share, $p / $s)}] }
    }
    if {$share == 1e9} { error "no samples after 24 ms" }
    say pg_min_frac $share
}

# Operating point of core and buffer; the zero-current state is refused.
proc measure::report_noise {folder} {
    set current [require_running $folder noise_op.txt]
    say itotal_na [expr {-1e9 * $current}]
}

proc measure::report_mismatch {folder} {
    require_direct_op $folder
    set table [read_table [file join $folder mismatch.txt]]
    set current [lindex [column $table branch] 0]
    if {$current < 1e-12} {
        error "core current [format %.3g $current] A: zero state"
    }
    say vref_v [lindex [column $table v(vref)] 0]
}

# Core alone: VREFC at a direct operating point with the branch running.
proc measure::report_core_alone {folder} {
    require_direct_op $folder
    set table [read_table [file join $folder core_alone.txt]]
    # the source current is positive into the core
    set current [lindex [column $table i(vcore)] 0]
    if {$current < 1e-9} {
        error "core current [format %.3g $current] A: zero state"
    }
    say core_na [expr {1e9 * $current}]
    say vrefc_v [lindex [column $table v(vrefc)] 0]
}

proc measure::report_stability {folder} {
    require_direct_op $folder
    set table [read_table [file join $folder stability.txt]]
    lassign [phase_margin [column $table frequency] [column $table h_re] [column $table h_im]] margin crossing
    say pm_deg $margin
    say ugf_hz $crossing
}

# Release margin: the start-up's VREF input is offset from the buffer's output
# by a slowly ramped source, and CLOSE first rises at offset V0. The
# comparator then releases at VREF - VREFC = (VREF - VREFC) + V0, so the
# margin of the settled output over that threshold is -V0.
proc measure::report_release {folder} {
    require_direct_op $folder
    load [file join $folder release.txt] time times offset offsets v(vdd) supply \
        v(xstartup.close) close
    if {[lindex $close 0] > 0.5 * [lindex $supply 0]} {
        error "CLOSE asserted at the ramp's first offset"
    }
    set edges [crossings $times $close [logic_levels $supply]]
    if {[count_edges $edges rise] == 0} {
        error "CLOSE never rose over the ramp"
    }
    say margin_mv [expr {-1e3 * [value_at $times $offsets [first_edge $edges rise]]}]
}

# One mismatch sample of the whole circuit after a 10 us ramp: every PG rise,
# the release, the output at release against its final value, and the
# settling time against the mean of the last 5 ms. The release is the last
# fall of SU_ACTIVE, since below about 0.4 V of supply its inverters can
# cross half the supply and back while the start-up is still active; the
# falls are counted and printed.
proc measure::report_su_mc {folder} {
    load [file join $folder top.txt] time times v(vdd) supply v(vref) vref \
        v(pg) pg v(xdut.su_active) active
    set end [lindex $times end]
    set edges [logic_edges $times $supply $pg]
    say pg_rises [count_edges $edges rise]
    set final [window_mean $times $vref [expr {$end - 5e-3}] $end]
    say settle_ms [expr {1e3 * [settle_time $times $vref 0 $final 0.01 0.7e-3 [expr {$end - 7e-3}]]}]
    set falls [count_edges [logic_edges $times $supply $active] fall]
    say su_falls $falls
    set release [last_fall $times $supply $active]
    if {$release ne {}} {
        say release_ms [expr {1e3 * $release}]
        say vref_at_release_mv [expr {1e3 * abs($final - [value_at $times $vref $release])}]
    }
}

# Last fall of a flag below half the supply, judged from 0.3 V of supply,
# or nothing if the flag is high at the end.
proc measure::last_fall {times supply flag} {
    set last {}
    set high 0
    foreach t $times s $supply a $flag {
        if {$s < 0.3} { continue }
        if {$a > 0.5 * $s} {
            set high 1
        } elseif {$high} {
            set high 0
            set last $t
        }
    }
    if {$high} { return {} }
    return $last
}

# First fall of a flag that was high, judged from 0.3 V of supply.
proc measure::falls_after_high {times supply flag} {
    set seen_high 0
    foreach t $times s $supply a $flag {
        if {$s < 0.3} { continue }
        if {$a > 0.5 * $s} {
            set seen_high 1
        } elseif {$seen_high} {
            return $t
        }
    }
    return {}
}

# ---- Command line -------------------------------------------------------------

if {[info exists argv0] && [file tail $argv0] eq "measure.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh bench/measure.tcl BENCH"
        exit 2
    }
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 2
    }
    set bench [lindex $argv 0]
    if {[info commands measure::report_$bench] eq {}} {
        puts stderr "no report for bench $bench"
        exit 2
    }
    if {[catch {measure::report_$bench $env(SIGNOFF_DIR)} message]} {
        puts stderr "measure $bench: $message"
        exit 1
    }
}
