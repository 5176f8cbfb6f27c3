# ------------------------------------------------------------------------------
# bench.tcl : block runs, model fit and model against transistors
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here fit.tcl]

namespace eval bench {
    variable running [dict create]
    variable finished [dict create]
    variable slots 2

    # Temperature steps of the sweeps (C), ramp of the brown-out check
    variable core_step  5
    variable top_step   2
    variable ramp_rate  10.0
    variable ramp_top   1.10
    variable trip_low   0.80
    variable trip_high  1.06
    variable trip_rate  20.0
    variable su_stop    40e-3

    # The ladder and comparator see VREF near the trips, so the source that
    # stands for VREF there is set from the fitted model at this supply.
    variable trip_supply 0.92
}

# ---- Environment --------------------------------------------------------------

proc bench::require {name} {
    global env
    if {![info exists env($name)] || $env($name) eq {}} {
        error "$name is not set"
    }
    return $env($name)
}

proc bench::read_file {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc bench::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The include lines of every deck: the corner's header and leaves, the kit's
# standard cells (the leaves do not bring them), and the top with its logic
# for the decks of the whole circuit. bench::main has set PDK_ROOT.
proc bench::includes {whole} {
    global root env
    set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $cells]} { error "no standard cells at $cells" }
    set lines [list \
        ".include [require SIGNOFF_HEADER]" \
        ".include [require SIGNOFF_NETLIST]" \
        ".include $cells"]
    if {$whole} {
        set top [file join $root spice hairline_vref.spice]
        set logic [file join $root spice pg_logic.spice]
        set text [read_file $top]
        if {[regexp -nocase {\mpg_logic\M} $text]} {
            if {![file readable $logic]} { error "the top places pg_logic and $logic is missing" }
            if {![regexp -nocase -line {^\s*\.include\s+\S*pg_logic\.spice} $text]} {
                lappend lines ".include $logic"
            }
        }
        lappend lines ".include $top"
    }
    return [join $lines \n]
}

proc bench::deck {template name map} {
    global here root
    set text [read_file [file join $here $template]]
    set text [string map [concat [list @BENCH@ [file join $root bench] @NAME@ $name] $map] $text]
    if {[regexp {@[A-Z_]+@} $text token]} { error "deck $name leaves $token unset" }
    write_file $name.sp $text
    return $name
}

# ---- Runs ---------------------------------------------------------------------

# At most two ngspice runs at a time. Each is started from the event loop and
# its exit status is kept, so that a failed run fails the bench.
proc bench::start {name} {
    variable running
    variable slots
    for {set guard 0} {[dict size $running] >= $slots && $guard < 1000} {incr guard} {
        vwait bench::finished
    }
    set log [open $name.log w]
    set channel [open |[list ngspice -b $name.sp 2>@1] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list bench::drain $name $channel $log]
    dict set running $name $channel
}

proc bench::drain {name channel log} {
    variable running
    variable finished
    puts -nonewline $log [read $channel]
    if {![eof $channel]} { return }
    close $log
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice failed: [string range $message 0 200]"
    }
    dict unset running $name
    dict set finished $name $status
}

proc bench::wait {names {tolerated {}}} {
    variable finished
    foreach name $names {
        for {set guard 0} {![dict exists $finished $name] && $guard < 1000} {incr guard} {
            vwait bench::finished
        }
        if {![dict exists $finished $name]} { error "run $name never finished" }
        set status [dict get $finished $name]
        if {$status ne "ok"} { error "$name: $status" }
        check_log $name [expr {$name in $tolerated}]
    }
}

# A run that printed an error, or whose operating point came only from the
# transient fallback, is refused.
proc bench::check_log {name {fallback 0}} {
    set log [read_file $name.log]
    if {!$fallback && [regexp -nocase {transient op started} $log]} {
        error "$name: operating point reached only through the transient fallback"
    }
    foreach line [split $log \n] {
        if {[regexp {^\s*Error} $line]} { error "$name: $line" }
    }
}

proc bench::run {names {tolerated {}}} {
    foreach name $names { start $name }
    wait $names $tolerated
}

# ---- Checks of the running state ----------------------------------------------

proc bench::require_released {table} {
    measure::require_released [measure::column $table v(vdd)] [measure::column $table v(su_active)]
}

proc bench::require_core_current {table} {
    foreach current [measure::column $table i(vcore)] {
        if {abs($current) < 0.2e-9} {
            error [format "core current %.3g A: the core is in its zero-current state" $current]
        }
    }
}

# ---- Fits ---------------------------------------------------------------------

# The fitted core output as an expression of temper, for a B source.
proc bench::core_expression {core vdd} {
    dict with core {
        set dt "(temper-$tnom)"
        return [format "%.10g - %.10g*%s + %.10g*%.10g*(temper+273.15) + %.10g*%s*%s + %.10g*%s*%s*%s + %.10g" \
            $vtd0 $vtd_slope $dt $nlnk $fit::k_over_q $bow2 $dt $dt $bow3 $dt $dt $dt [expr {$line * ($vdd - $vnom)}]]
    }
}

# Frequency where a falling gain first crosses 1/sqrt(2) of its first value.
proc bench::corner_frequency {frequencies gains} {
    set start [lindex $gains 0]
    set level [expr {$start / sqrt(2.0)}]
    set edges [measure::crossings $frequencies $gains $level]
    if {[llength $edges] == 0} { error "follower gain never falls 3 dB" }
    return [lindex $edges 0 0]
}

# Trip on the monotonic part of a supply ramp, from the time given on.
proc bench::ramp_trip {path from direction} {
    set table [measure::read_table $path]
    set supplies {}
    set flags {}
    foreach t [measure::column $table time] s [measure::column $table v(vdd)] flag [measure::column $table v(bod_ok)] {
        if {$t < $from} { continue }
        lappend supplies $s
        lappend flags $flag
    }
    return [fit::trip $supplies $flags $direction]
}

# ---- Bench ----------------------------------------------------------------------

proc bench::main {} {
    global env here root
    variable core_step
    variable top_step
    variable ramp_rate
    variable ramp_top
    variable trip_low
    variable trip_high
    variable trip_rate
    variable su_stop
    variable trip_supply

    set folder  [require SIGNOFF_DIR]
    set corner  [require SIGNOFF_CORNER]
    set vdd     [require SIGNOFF_VDD]
    set temp    [require SIGNOFF_TEMP]
    require SIGNOFF_PROCESS
    cd $folder

    # ---- Kit and model ----------------------------------------------------------
    set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
    set env(PDK_ROOT) $pdk_root
    set env(PDK) ihp-sg13g2
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] .spiceinit
    set osdi [file join $folder hairline_vref.osdi]
    if {[catch {exec openvaf [file join $here hairline_vref.va] -o $osdi 2>@1} message]} {
        error "openvaf failed: $message"
    }
    if {![file exists $osdi]} { error "openvaf wrote no $osdi" }

    set blocks [includes 0]
    set whole [includes 1]

    # ---- Block runs: core, start-up, whole circuit ------------------------------
    # The start-up transient is the longest run, so it starts first.
    deck startup.spice startup [list @INCLUDE@ $blocks @TSTOP@ $su_stop]
    start startup

    set supplies [lsort -real -unique [list $vdd 1.08 1.32]]
    set core_decks {}
    foreach supply $supplies {
        set name core_[string map {. p} [format %.2f $supply]]
        set analysis [join [list \
            "op" \
            "wrdata ${name}_op.txt v(vdd) v(su_active) i(vcore) v(vrefc) v(vref)" \
            "ac dec 10 1 1g" \
            "let re_h = real(v(vref)/v(vdd))" \
            "let im_h = imag(v(vref)/v(vdd))" \
            "wrdata ${name}_ac.txt re_h im_h" \
            "dc temp 0 70 $core_step" \
            "wrdata $name.txt v(vdd) v(su_active) i(vcore) v(vrefc) v(vref)"] \n]
        deck core.spice $name [list @INCLUDE@ $blocks @VDD@ $supply @ANALYSIS@ $analysis]
        lappend core_decks $name
        if {$supply == $vdd} { set corner_core $name }
    }

    # The supply sweep has its own deck. At ss its first point needs the
    # transient fallback even where a plain op converges, so that point is
    # held against the direct operating point of the same circuit instead.
    deck core.spice core_sweep [list @INCLUDE@ $blocks @VDD@ $vdd @ANALYSIS@ \
        "dc vsupply $vdd 0.2 -0.005\nwrdata core_sweep.txt v(vdd) v(vref)"]
    deck top.spice top [list @INCLUDE@ $whole @TSTEP@ $top_step]
    run [concat $core_decks core_sweep top] core_sweep

    # ---- Core fit -------------------------------------------------------------------
    set temperatures {}
    set outputs {}
    set core_supplies {}
    foreach name $core_decks {
        bench::require_released [measure::read_table ${name}_op.txt]
        set table [measure::read_table $name.txt]
        require_released $table
        require_core_current $table
        lappend temperatures {*}[measure::column $table temp-sweep]
        lappend outputs {*}[measure::column $table v(vrefc)]
        lappend core_supplies {*}[measure::column $table v(vdd)]
    }
    set core [fit::core $temperatures $core_supplies $outputs $vdd]

    set ac [measure::read_table ${corner_core}_ac.txt]
    set frequencies [measure::column $ac frequency]
    set real_parts [measure::column $ac re_h]
    set imaginary_parts [measure::column $ac im_h]
    if {[lindex $frequencies end] < 100e6} { error "AC table stops below 100 MHz" }
    set rational [fit::rational $frequencies $real_parts $imaginary_parts 4 1e5]
    lassign [fit::response_error $rational $frequencies $real_parts $imaginary_parts] psr_err_db psr_err_deg
    set rejection [fit::supply_rejection $rational]

    set sweep [measure::read_table core_sweep.txt]
    set direct [lindex [measure::column [measure::read_table ${corner_core}_op.txt] v(vref)] 0]
    set first [lindex [measure::column $sweep v(vref)] 0]
    if {abs($first - $direct) > 0.2e-3} {
        error [format "supply sweep starts at VREF %.5f V, the direct operating point gives %.5f V" $first $direct]
    }
    set vdd_run [fit::run_supply [measure::column $sweep v(vdd)] [measure::column $sweep v(vref)] 0.01]
    set vdd_start [fit::run_supply [measure::column $sweep v(vdd)] [measure::column $sweep v(vref)] 0.5]

    # ---- Buffer alone -----------------------------------------------------------------
    deck buffer.spice buffer [list @INCLUDE@ $blocks @TSTEP@ $core_step \
        @VREFC_OF_TEMPER@ "\{[core_expression $core $vdd]\}"]
    run buffer
    set point [measure::read_table buffer_op.txt]
    require_released $point
    set table [measure::read_table buffer.txt]
    require_released $table
    set offsets {}
    foreach out [measure::column $table v(vref)] in [measure::column $table v(inp)] {
        lappend offsets [expr {$out - $in}]
    }
    set buffer_temperatures [measure::column $table temp-sweep]
    set offset [fit::offset $buffer_temperatures $offsets]
    set follower [measure::read_table buffer_ac.txt]
    set cload [measure::mean [lrange [measure::column $follower cload] 0 4]]
    if {$cload < 1e-12 || $cload > 20e-12} { error [format "load capacitance %.3g F" $cload] }
    set f3db [corner_frequency [measure::column $follower frequency] [measure::column $follower gain]]
    set gm [expr {2.0 * acos(-1) * $f3db * $cload}]
    set islew [expr {abs([lindex [measure::column $point i(vbuffer)] 0])}]
    if {$islew <= 0} { error "buffer draws no current" }

    # ---- Ladder and comparator alone ------------------------------------------------
    set vref_trip [expr {[fit::core_value $core $temp $trip_supply] + [fit::offset_value $offset $temp]}]
    set turn 2e-3
    set rise_stop [expr {$turn + ($trip_high - $trip_low) / $trip_rate}]
    set fall_stop [expr {($vdd - $trip_low) / $trip_rate}]
    deck bod.spice bod_rise [list @INCLUDE@ $blocks @VREF@ $vref_trip @HYS@ "Vhys hys 0 0" @BOD_OK@ "\{vdd\}" \
        @VSTART@ $vdd @SUPPLY@ "pwl(0 \{vdd\} $turn $trip_low $rise_stop $trip_high)" \
        @ANALYSIS@ "tran 10u $rise_stop 0 20u"]
    deck bod.spice bod_fall [list @INCLUDE@ $blocks @VREF@ $vref_trip @HYS@ "Vhys hys vdd 0" @BOD_OK@ "\{vdd\}" \
        @VSTART@ $vdd @SUPPLY@ "pwl(0 \{vdd\} $fall_stop $trip_low)" \
        @ANALYSIS@ "tran 10u $fall_stop 0 20u"]
    run {bod_rise bod_fall}
    set trip_rise [ramp_trip bod_rise.txt $turn rise]
    set trip_fall [ramp_trip bod_fall.txt 0 fall]

    # ---- Start-up times ------------------------------------------------------------
    wait startup
    set table [measure::read_table startup.txt]
    set times [measure::column $table time]
    set vref [measure::column $table v(vref)]
    set final [lindex [measure::column [measure::read_table ${corner_core}_op.txt] v(vref)] 0]
    set t_start [measure::settle_time $times $vref 0 $final 0.01 1e-3 [expr {0.8 * $su_stop}]]
    set t_release [measure::last_fall $times [measure::column $table v(vdd)] [measure::column $table v(su_active)]]
    if {$t_release eq {}} { error "SU_ACTIVE never fell in the start-up run" }
    set t_start [expr {max($t_start, 1e-6)}]

    # ---- Parameter file -----------------------------------------------------------
    set params [dict merge $core $offset $rejection]
    dict set params gm $gm
    dict set params islew $islew
    dict set params cload $cload
    dict set params vdd_start $vdd_start
    dict set params vdd_run $vdd_run
    dict set params t_start $t_start
    dict set params t_release $t_release
    dict set params k_rise [expr {$vref_trip / $trip_rise}]
    dict set params k_fall [expr {$vref_trip / $trip_fall}]
    set comments [list "Supply rejection fit of order 4, largest error [format %.2f $psr_err_db] dB and [format %.1f $psr_err_deg] degrees" \
        "over 1 Hz to 1 GHz. Poles and zeros (Hz):"]
    foreach pole [dict get $rational poles] {
        lappend comments [format "  pole %12.5g %+12.5gj" [expr {[lindex $pole 0] * 1e5}] [expr {[lindex $pole 1] * 1e5}]]
    }
    foreach zero [dict get $rational zeros] {
        lappend comments [format "  zero %12.5g %+12.5gj" [expr {[lindex $zero 0] * 1e5}] [expr {[lindex $zero 1] * 1e5}]]
    }
    lappend comments [format "Trips with VREF at %.5f V from a source: rising %.5f V, falling %.5f V." $vref_trip $trip_rise $trip_fall]
    dict set params comments $comments
    set params_file [file join $folder hairline_vref_params.spice]
    fit::write_params $params_file $corner $params

    # ---- Model runs -------------------------------------------------------------------
    deck model_tc.spice model_tc [list @INCLUDE@ $blocks @PARAMS@ $params_file @OSDI@ $osdi @TSTEP@ $top_step]
    set t_top [expr {$ramp_top / $ramp_rate}]
    deck model_ramp.spice model_ramp [list @INCLUDE@ $blocks @PARAMS@ $params_file @OSDI@ $osdi \
        @VTOP@ $ramp_top @TTOP@ $t_top @TSTOP@ [expr {2.0 * $t_top}] @TSTEP@ 20u]
    run {model_tc model_ramp}

    # ---- Model against transistors ---------------------------------------------------
    set top [measure::read_table top.txt]
    require_released [dict create v(vdd) [measure::column $top v(vdd)] v(su_active) [measure::column $top v(xdut.su_active)]]
    set model [measure::read_table model_tc.txt]
    set top_temperatures [measure::column $top temp-sweep]
    set model_temperatures [measure::column $model temp-sweep]
    if {$top_temperatures ne $model_temperatures} { error "model and transistor sweeps differ" }
    set err 0.0
    foreach a [measure::column $top v(vref)] b [measure::column $model v(vref)] {
        set err [expr {max($err, abs($a - $b))}]
    }
    foreach pg [measure::column $model v(pg)] supply [measure::column $model v(vdd)] {
        if {$pg < 0.9 * $supply} { error "model PG low at [format %.3f $supply] V in the temperature sweep" }
    }

    lassign [fit::pg_edge_errors model_ramp.txt [dict get $params k_rise] [dict get $params k_fall]] \
        ramp_rise_err ramp_fall_err

    # ---- Figures -----------------------------------------------------------------------
    measure::say err_mv [expr {1e3 * $err}]
    measure::say vref_v [measure::value_at $model_temperatures [measure::column $model v(vref)] $temp]
    measure::say trip_rise_v $trip_rise
    measure::say trip_fall_v $trip_fall
    measure::say hyst_mv [expr {1e3 * ($trip_rise - $trip_fall)}]
    measure::say ramp_rise_err_mv [expr {1e3 * $ramp_rise_err}]
    measure::say ramp_fall_err_mv [expr {1e3 * $ramp_fall_err}]
    measure::say start_ms [expr {1e3 * $t_start}]
    measure::say release_ms [expr {1e3 * $t_release}]
    measure::say vdd_start_v $vdd_start
    measure::say vdd_run_v $vdd_run
    measure::say psr_fit_err_db $psr_err_db
    measure::say core_fit_err_mv [expr {1e3 * [dict get $core residual]}]
    measure::say offset_fit_err_mv [expr {1e3 * [dict get $offset residual]}]
}

if {[catch bench::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
