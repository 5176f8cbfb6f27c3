# ------------------------------------------------------------------------------
# review_runs.tcl : design-review runs outside CI
# ------------------------------------------------------------------------------
#
#   tclsh bench/review_runs.tcl near_trip|rate|hot_mismatch|slow_release|skewed_pg|supply_events OUT DOC
#
# Runs the benches of one review case through signoff sim into OUT, and
# writes what they gave between ".. NAME-begin" and ".. NAME-end" of DOC
# (NAME is the case with '_' as '-'). A run that leaves no figures stops the
# script; a missed row is recorded, not hidden.

set corners {tt_1p20V_27C ss_1p08V_0C ff_1p32V_70C}

# ---- Runs ---------------------------------------------------------------------

proc sim {out bench args} {
    sim_in signoff/hairline_vref.toml $out $bench {*}$args
}

proc sim_in {config out bench args} {
    file delete -force $out
    # signoff sim exits 1 when a row is missed; the figures are read below
    set cores [expr {[info exists ::env(REVIEW_CORES)] ? $::env(REVIEW_CORES) : 2}]
    catch {exec signoff sim $config $bench --out $out -j $cores {*}$args >& $out.log}
    if {![file exists [file join $out spec values.csv]]} {
        error "signoff sim $bench left no values.csv in $out (see $out.log)"
    }
}

# "name = value" lines of every post.log of a run, by run folder
proc figures {out bench} {
    set result [dict create]
    set logs [glob -nocomplain [file join $out spec $bench * post.log]]
    if {[llength $logs] == 0} { error "no post.log of $bench under $out" }
    foreach log [lsort -dictionary $logs] {
        set run [file tail [file dirname $log]]
        set handle [open $log r]
        foreach line [split [read $handle] \n] {
            if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
                dict lappend result $run $name $value
            }
        }
        close $handle
    }
    return $result
}

proc first {figures run name} {
    if {![dict exists $figures $run]} { error "run $run gave no figures" }
    set values [dict get $figures $run]
    if {![dict exists $values $name]} { error "run $run printed no $name" }
    return [lindex [dict get $values $name] 0]
}

# every value printed under name, since a post may print one per edge
proc all {figures run name} {
    set values {}
    foreach {key value} [dict get $figures $run] {
        if {$key eq $name} { lappend values $value }
    }
    return $values
}

# ---- Cases --------------------------------------------------------------------

# Ramps that stop 5 and 15 mV below the rising trip give no PG rise, and dips
# to 5 and 15 mV below the falling trip give one PG fall and a valid output
# at the next rise. The falling trip is that of the bod run at 20 mV/ms,
# whose delay puts it under the static one; the rising trip is bracketed by
# holds.
proc near_trip {out} {
    global corners
    set lines {}
    lappend lines "Corner       Trip (V)  Stop (mV under)  Case                      Result"

    set bod [file join $out bod]
    sim $bod bod --corner [join $corners ,]
    set trips [figures $bod bod]

    foreach corner $corners {
        set key [lsearch -inline -glob [dict keys $trips] "${corner}*"]
        if {$key eq ""} { error "no bod run at $corner under $bod" }
        set ramp_rise [first $trips $key trip_rise_v]
        set fall [first $trips $key trip_fall_v]

        # Held supplies bracket the static rising trip, which differs from the
        # 20 mV/ms one by several mV: the comparator's delay lifts a ramp's
        # trip at ss, and at ff a held supply trips above it. The trip is
        # taken as the lowest hold, in 2 mV steps from 12 mV under to 8 mV
        # over the ramp's trip, that gives a PG rise within 25 ms.
        set holds [lmap step {-12 -10 -8 -6 -4 -2 0 2 4 6 8} { format %.4f [expr {$ramp_rise + $step * 1e-3}] }]
        set bracket [file join $out holds_$corner]
        sim $bracket ramps_low --corner $corner --at vfinal=[join $holds ,] --at ramp_ms=1
        set hold_figures [figures $bracket ramps_low]
        set rise ""
        foreach run [dict keys $hold_figures] {
            regexp {vfinal_([0-9.]+)} $run -> vfinal
            if {[first $hold_figures $run rise_edges] > 0 && ($rise eq "" || $vfinal < $rise)} {
                set rise $vfinal
            }
        }
        if {$rise eq ""} { error "no hold up to 8 mV over the ramp's trip [format %.4f $ramp_rise] V gave a PG rise at $corner" }
        if {$rise == [lindex $holds 0]} { error "the lowest hold gave a PG rise at $corner, so the trip is not bracketed" }
        lappend lines [format "%-12s %-9.4f %-16s %-25s %s" $corner $ramp_rise "" \
            "ramp at 20 mV/ms" "static trip taken as [format %.4f $rise] V"]

        set stops [lmap margin {5 15} { format %.4f [expr {$rise - $margin * 1e-3}] }]
        set ramps [file join $out ramps_$corner]
        sim $ramps ramps_low --corner $corner --at vfinal=[join $stops ,] --at ramp_ms=1,10
        set ramp_figures [figures $ramps ramps_low]
        foreach run [dict keys $ramp_figures] {
            regexp {ramp_ms_([0-9.]+)_vfinal_([0-9.]+)} $run -> ramp_ms vfinal
            set under [format %.0f [expr {1e3 * ($rise - $vfinal)}]]
            set edges [first $ramp_figures $run rise_edges]
            lappend lines [format "%-12s %-9.4f %-16s %-25s %s" $corner $rise $under \
                "ramp up in $ramp_ms ms" "[expr {$edges == 0 ? {met} : {MISSED}}], $edges PG rises"]
        }

        set dips [lmap margin {5 15} { format %.4f [expr {$fall - $margin * 1e-3}] }]
        set dip_out [file join $out dips_$corner]
        sim $dip_out dips --corner $corner --at vdip=[join $dips ,] --at dip_ms=10
        set dip_figures [figures $dip_out dips]
        foreach run [dict keys $dip_figures] {
            regexp {vdip_([0-9.]+)} $run -> vdip
            set under [format %.0f [expr {1e3 * ($fall - $vdip)}]]
            set falls [first $dip_figures $run fall_edges]
            set errors [all $dip_figures $run vref_at_pg_mv]
            set worst [tcl::mathfunc::max {*}$errors]
            set met [expr {$falls == 1 && [llength $errors] == 2 && $worst <= 13}]
            lappend lines [format "%-12s %-9.4f %-16s %-25s %s" $corner $fall $under \
                "dip for 10 ms" "[expr {$met ? {met} : {MISSED}}], $falls PG falls, [llength $errors] rises, VREF within [format %.2f $worst] mV"]
        }
    }
    return $lines
}

# The whole-circuit trips at 20 and 10 mV/ms agree within 5 mV at ss.
proc rate {out} {
    set run [file join $out bod_rate]
    sim $run bod --corner ss_1p08V_0C --at ramp_ms=66,132
    set trips [figures $run bod]
    set lines {}
    lappend lines "Ramp               Rising trip (V)  Falling trip (V)"
    foreach ramp_ms {66 132} {
        # signoff names the run folder after the value as it parsed it (66.0)
        set key [lsearch -inline -regexp [dict keys $trips] "_ramp_ms_${ramp_ms}(\\.0)?\$"]
        if {$key eq ""} { error "no bod run at ramp_ms $ramp_ms under $run" }
        set rise($ramp_ms) [first $trips $key trip_rise_v]
        set fall($ramp_ms) [first $trips $key trip_fall_v]
        lappend lines [format "%-18s %-16.4f %.4f" "[expr {1320 / $ramp_ms}] mV/ms" $rise($ramp_ms) $fall($ramp_ms)]
    }
    set rise_shift [expr {1e3 * abs($rise(66) - $rise(132))}]
    set fall_shift [expr {1e3 * abs($fall(66) - $fall(132))}]
    set met [expr {$rise_shift <= 5 && $fall_shift <= 5}]
    lappend lines [format "Shift              %-16s %s (%s against 5 mV)" \
        "[format %.2f $rise_shift] mV" "[format %.2f $fall_shift] mV" [expr {$met ? "met" : "MISSED"}]]
    return $lines
}

# The start-up's release margin at 70 C under mismatch, 30 samples, at tt
# (moved to 70 C) and ff, and at the fs crossing moved to 70 C.
proc hot_mismatch {out} {
    set lines {}
    lappend lines "Corner                     Release margin, mean less 3 sigma (mV)"
    set runs [list \
        [list tt_1p20V_27C signoff/hairline_vref.toml {--at temp=70}] \
        [list ff_1p32V_70C signoff/hairline_vref.toml {}] \
        [list fs_1p20V_27C crossings/crossings.toml {--at temp=70}]]
    foreach entry $runs {
        lassign $entry corner config extra
        set run [file join $out release_$corner]
        sim_in $config $run release --corner $corner --samples 30 {*}$extra
        set label [expr {$extra eq "" ? $corner : "$corner at 70 C"}]
        lappend lines [format "%-26s %s" $label [margin_or_samples $run]]
    }
    return $lines
}

# The release margin at ss, 0 C with the offset ramped at 1 mV/ms: at the
# bench's 10 mV/ms the ramp outruns the comparator, whose bias is smallest
# there.
proc slow_release {out} {
    set run [file join $out release_ss]
    sim $run release --corner ss_1p08V_0C --samples 30 --at ramp_ms=90
    set lines {}
    lappend lines "Corner                     Release margin, mean less 3 sigma (mV)"
    lappend lines [format "%-26s %s" "ss_1p08V_0C, 1 mV/ms" [margin_or_samples $run]]
    return $lines
}

# A sample that fails leaves the row unmeasured; the samples that gave a
# margin are then listed by their count and smallest margin.
proc margin_or_samples {run} {
    if {![catch {release_margin $run} margin]} { return $margin }
    set margins {}
    dict for {sample values} [figures $run release] {
        if {[dict exists $values margin_mv]} { lappend margins [lindex [dict get $values margin_mv] 0] }
    }
    if {[llength $margins] == 0} { error "no release sample under $run gave a margin" }
    return [format "not measured: %d of 30 samples gave a margin, the smallest %.2f mV" \
        [llength $margins] [tcl::mathfunc::min {*}$margins]]
}

proc release_margin {run} {
    set handle [open [file join $run spec values.csv] r]
    set found {}
    # row,where,value,unit,netlist, where "where" may hold a quoted comma
    foreach line [lrange [split [string trim [read $handle]] \n] 1 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "release_margin"} { lappend found [lindex $fields end-2] }
    }
    close $handle
    if {[llength $found] == 0} { error "no release_margin in $run/spec/values.csv" }
    # signoff gives mean less and mean plus 3 sigma; the row's bar is a minimum
    set value [tcl::mathfunc::min {*}$found]
    return [format "%.2f (%s)" $value [expr {$value >= 0 ? "met" : "MISSED"}]]
}

# ---- Reference out of range ----------------------------------------------------

# PG at the skewed crossings, where the core leaves 0.30 to 0.42 V: the
# crossing row pg_low_skewed, PG's largest share of VDD once the supply is up.
proc skewed_pg {out} {
    set lines {}
    lappend lines "Corner         VREF (V)  PG's largest share of VDD  Result"
    foreach corner {sf_1p20V_27C fs_1p20V_27C} {
        set run [file join $out pg_low_$corner]
        sim_in crossings/crossings.toml $run pg_low --corner $corner --samples 0
        set found [figures $run pg_low]
        set key [lsearch -inline -glob [dict keys $found] "${corner}*"]
        if {$key eq ""} { error "no pg_low run at $corner under $run" }
        set share [first $found $key pg_high_frac]
        lappend lines [format "%-14s %-9.4f %-26.3g %s" $corner [first $found $key vref_v] $share \
            [expr {$share <= 0.1 ? "met" : "MISSED"}]]
    }
    return $lines
}

# ---- Supply events ------------------------------------------------------------

# Bench events at every corner: 24 events each, the output's largest distance
# from its final value while PG is high against 13 mV. A case that gives no
# figure is listed with the reason from its log.
proc supply_events {out} {
    global corners
    set events {}
    for {set event 1} {$event <= 24} {incr event} { lappend events $event }
    foreach corner $corners {
        sim [file join $out $corner] events --corner $corner --at event=[join $events ,]
    }
    return [event_lines $out $corners $events]
}

# The event of each number, as the table of bench/events.spice has it
proc event_words {event} {
    set kind [expr {($event - 1) / 4}]
    set hold [lindex {"10 µs" "100 µs" "1 ms" "10 ms"} [expr {($event - 1) % 4}]]
    if {$kind == 5} { return "switched off for $hold" }
    set level [lindex {"0 V" "0.3 V" "0.6 V" "15 mV under the falling trip" "30 mV over the falling trip"} $kind]
    return "dip to $level for $hold"
}

proc event_lines {out corners events} {
    set limit_mv 13
    set lines {}
    set header "%-13s %-6s %-48s %-11s %-9s %-9s %s"
    lappend lines [format $header Corner Event "Supply event" "Error (mV)" "PG rises" "PG final" Result]
    set worst_lines {}
    foreach corner $corners {
        set folder [file join $out $corner]
        # a corner whose every run failed has no post.log at all
        if {[catch {figures $folder events} found]} { set found [dict create] }
        set measured {}
        set unmeasured {}
        foreach event $events {
            set run [lsearch -inline -regexp [dict keys $found] "^${corner}_event_${event}(\\.0)?\$"]
            set error_mv {}
            if {$run ne ""} {
                set values [dict get $found $run]
                if {[dict exists $values vref_error_pg_high_mv]} {
                    set error_mv [first $found $run vref_error_pg_high_mv]
                    set rises [first $found $run pg_rises]
                    set final [first $found $run pg_final_frac]
                }
            }
            if {$error_mv eq ""} {
                lappend unmeasured $event
                lappend lines [format $header $corner $event [event_words $event] "no figure" "" "" \
                    [event_failure $folder $corner $event]]
                continue
            }
            lappend measured [list $event $error_mv]
            lappend lines [format $header $corner $event [event_words $event] [format %.2f $error_mv] \
                [format %.0f $rises] [format %.3f $final] [expr {$error_mv <= $limit_mv ? "met" : "missed"}]]
        }
        # cases without a figure rank first, since nothing bounds them
        set ranked [lmap event $unmeasured { set event "$event (no figure)" }]
        foreach entry [lsort -real -decreasing -index 1 $measured] {
            lappend ranked [lindex $entry 0]
        }
        lappend worst_lines "Worst six at $corner: events [join [lrange $ranked 0 5] {, }]"
    }
    return [concat $lines $worst_lines]
}

# The reason an event gave no figure: the first error in its post or run log
proc event_failure {folder corner event} {
    set runs [glob -nocomplain -directory [file join $folder spec events] ${corner}_event_$event ${corner}_event_$event.0]
    if {[llength $runs] == 0} { return "no run (see $folder.log)" }
    set run [lindex $runs 0]
    foreach name {post.log run.log} {
        set path [file join $run $name]
        if {![file readable $path]} { continue }
        set handle [open $path r]
        set text [read $handle]
        close $handle
        foreach line [split $text \n] {
            if {[regexp {^\s*(measure events: .*|(?:(?:Error|ERROR|Fatal|FATAL)\y(?!\s*=)|error:|.*Timestep too small|.*simulation\(s\) aborted).*)$} $line -> reason]} {
                return [string trim $reason]
            }
        }
    }
    return "no figure printed (see $run)"
}

# ---- Document -----------------------------------------------------------------

proc write_block {doc name command lines} {
    set begin ".. $name-begin"
    set end ".. $name-end"
    set handle [open $doc r]
    set text [split [read $handle] \n]
    close $handle
    set first [lsearch -exact $text $begin]
    set last [lsearch -exact $text $end]
    if {$first < 0 || $last < $first} { error "$doc needs the lines '$begin' and '$end'" }
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no -- . :!doc] ne ""} {
        append commit " with changes not yet committed"
    }
    set block [list $begin "" "Written by \`$command\` on commit $commit." "" "::" ""]
    foreach line $lines { lappend block "  $line" }
    lappend block "" $end
    set text [lreplace $text $first $last {*}$block]
    set handle [open $doc w]
    puts -nonewline $handle [join $text \n]
    close $handle
}

# ---- Command line -------------------------------------------------------------

# Sourced by the tests for the writers alone
if {![info exists argv0] || [file tail $argv0] ne "review_runs.tcl"} { return }

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh bench/review_runs.tcl near_trip|rate|hot_mismatch|slow_release|skewed_pg|supply_events OUT DOC"
    exit 2
}
lassign $argv case out doc
if {$case ni {near_trip rate hot_mismatch slow_release skewed_pg supply_events}} {
    puts stderr "unknown case $case"
    exit 2
}
set command [expr {$case eq "supply_events" ? "make supply-events" : "make review-runs"}]
file mkdir $out
if {[catch {
    set lines [$case $out]
    write_block $doc [string map {_ -} $case] $command $lines
    puts [join $lines \n]
} message]} {
    puts stderr "review_runs: $message"
    exit 1
}
