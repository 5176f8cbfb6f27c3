# ------------------------------------------------------------------------------
# records.tcl : long records of the model at every corner
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here fit.tcl]

namespace eval records {
    variable corners {tt_1p20V_27C ss_1p08V_0C ff_1p32V_70C}
    variable command "make records"

    # Ripple: 60 mV peak to peak on 1.2 V
    variable ripple_amplitude 0.03
    variable ripple_supply    1.2
    variable ripple_tones     {1e6 10e6 100e6}

    # Slow ramp: 0 to 1.2 V in 1 s and back in 1 s
    variable slow_top  1.2
    variable slow_time 1.0

    # Rows of the specification that these records can miss
    variable tc_limit        200.0
    variable pg_rise_low     0.80
    variable pg_rise_high    1.06
    variable hyst_low        15.0
    variable hyst_high       60.0
    variable psrr_1mhz_limit 25.0
}

# ---- Generated block ----------------------------------------------------------

# Lines of an .rst file and the places of its two marker lines.
proc records::markers {path} {
    if {![file readable $path]} { error "no file $path" }
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set begin [lsearch -exact $lines ".. records-begin"]
    set end [lsearch -exact $lines ".. records-end"]
    if {$begin < 0 || $end < 0} { error "$path lacks the lines .. records-begin and .. records-end" }
    if {$end < $begin} { error "$path has .. records-end before .. records-begin" }
    if {[lsearch -exact [lrange $lines [expr {$begin + 1}] end] ".. records-begin"] >= 0} {
        error "$path has more than one .. records-begin"
    }
    return [list $lines $begin $end]
}

# Replace what lies between the marker lines of an .rst file with text.
proc records::place {path text} {
    lassign [markers $path] lines begin end
    set result [concat [lrange $lines 0 $begin] [list ""] [split [string trimright $text \n] \n] [list ""] \
        [lrange $lines $end end]]
    set handle [open $path w]
    puts -nonewline $handle [join $result \n]
    close $handle
}

# An .rst grid-free table: header row and rows, columns sized to fit.
proc records::table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set i 0
        foreach cell $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $cell])}]
            incr i
        }
    }
    set rule {}
    foreach width $widths { lappend rule [string repeat = $width] }
    set lines [list [join $rule " "]]
    foreach row [concat [list $header] $rows] {
        set cells {}
        foreach cell $row width $widths { lappend cells [format "%-*s" $width $cell] }
        lappend lines [string trimright [join $cells " "]]
        if {$row eq $header} { lappend lines [join $rule " "] }
    }
    lappend lines [join $rule " "]
    return [join $lines \n]
}

# ---- Figures --------------------------------------------------------------------

# Figures printed by a run of the model bench, from its command log.
proc records::bench_figures {log} {
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $name $value
    }
    foreach name {err_mv vref_v trip_rise_v trip_fall_v hyst_mv} {
        if {![dict exists $figures $name]} { error "$log has no figure $name" }
    }
    return $figures
}

# Peak-to-peak of v over the last half of a table.
proc records::ripple_pp {path column} {
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set end [lindex $times end]
    set values [measure::window $times [measure::column $table $column] [expr {0.5 * $end}] $end]
    if {[llength $values] < 20} { error "$path has too few samples in its last half" }
    return [expr {[measure::maximum $values] - [measure::minimum $values]}]
}

# First time from which VREF stays within 1 % of its value at the top of
# the ramp, and the supply then.
proc records::valid_time {times supplies vrefs t_top} {
    set final [measure::value_at $times $vrefs $t_top]
    set band [expr {0.01 * abs($final)}]
    set last {}
    foreach t $times s $supplies v $vrefs {
        if {$t > $t_top} { break }
        if {abs($v - $final) > $band} { set last $t }
    }
    if {$last eq {}} { error "VREF within 1 % from the start of the ramp" }
    return [list $last [measure::value_at $times $supplies $last]]
}

# ---- Runs -------------------------------------------------------------------------

proc records::ngspice {folder name} {
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b [file join $folder $name.sp] >& $log} message]} {
        error "$name failed: see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} { error "$name: $line" }
    }
}

proc records::deck {folder template name map} {
    global here
    set handle [open [file join $here $template] r]
    set text [string map [concat [list @NAME@ $name] $map] [read $handle]]
    close $handle
    if {[regexp {@[A-Z_]+@} $text token]} { error "deck $name leaves $token unset" }
    set handle [open [file join $folder $name.sp] w]
    puts -nonewline $handle $text
    close $handle
}

# Model records of one corner from the folder of its model bench run.
proc records::corner {corner run} {
    global env
    variable ripple_amplitude
    variable ripple_supply
    variable ripple_tones
    variable slow_top
    variable slow_time

    set folder [file normalize [file join $run spec model $corner]]
    set params [file join $folder hairline_vref_params.spice]
    set osdi [file join $folder hairline_vref.osdi]
    foreach path [list $params $osdi [file join $folder header.spice]] {
        if {![file readable $path]} { error "the model bench at $corner left no $path" }
    }
    set figures [bench_figures [file join $folder command.log]]
    set records [file join $folder records]
    file mkdir $records
    set pdk_root [expr {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne {} ? $env(PDK_ROOT) : "/opt/pdk"}]
    set env(PDK_ROOT) $pdk_root
    set env(PDK) ihp-sg13g2
    file copy -force [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit] $records
    set include [join [list ".include [file join $folder header.spice]" \
        ".include [file join $pdk_root ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"] \n]
    set common [list @INCLUDE@ $include @PARAMS@ $params @OSDI@ $osdi]
    set here_dir [pwd]
    cd $records

    # output over temperature
    deck $records model_tc.spice model_tc [concat $common @TSTEP@ 1]
    ngspice $records model_tc
    set table [measure::read_table model_tc.txt]
    set tc [measure::box_ppm [measure::column $table temp-sweep] [measure::column $table v(vref)]]

    # slow ramp up and down
    deck $records model_ramp.spice slow [concat $common @VTOP@ $slow_top @TTOP@ $slow_time \
        @TSTOP@ [expr {2.0 * $slow_time}] @TSTEP@ 0.2m]
    ngspice $records slow
    lassign [fit::pg_edges slow.txt] pg_rise pg_fall
    set table [measure::read_table slow.txt]
    lassign [valid_time [measure::column $table time] [measure::column $table v(vdd)] \
        [measure::column $table v(vref)] $slow_time] valid_s valid_v

    # ripple at each tone
    set ripple {}
    foreach frequency $ripple_tones {
        set name ripple_[format %g [expr {$frequency / 1e6}]]mhz
        set period [expr {1.0 / $frequency}]
        deck $records model_ripple.spice $name [concat $common @VDD@ $ripple_supply \
            @AMPLITUDE@ $ripple_amplitude @FREQUENCY@ $frequency \
            @TSTEP@ [expr {$period / 50.0}] @TSTOP@ [expr {40.0 * $period}]]
        ngspice $records $name
        set pp [ripple_pp $name.txt v(vref)]
        set supply_pp [ripple_pp $name.txt v(vdd)]
        lappend ripple [list $frequency [expr {1e3 * $pp}] [expr {20.0 * log10($pp / $supply_pp)}]]
    }
    cd $here_dir

    return [dict create figures $figures tc $tc pg_rise $pg_rise pg_fall $pg_fall \
        valid_s $valid_s valid_v $valid_v ripple $ripple params [fit::read_params $params]]
}

# ---- Text ---------------------------------------------------------------------------

proc records::text {results} {
    variable command
    variable tc_limit
    variable pg_rise_low
    variable pg_rise_high
    variable hyst_low
    variable hyst_high
    variable psrr_1mhz_limit
    variable ripple_amplitude
    variable slow_top
    variable slow_time

    set commit unknown
    catch {
        set commit [exec git rev-parse --short HEAD]
        if {[exec git status --porcelain --untracked-files=no -- . :!doc] ne ""} {
            append commit " with changes not yet committed"
        }
    }
    set lines {}
    lappend lines "This section is generated by ``$command`` (model/records.tcl) on commit"
    lappend lines "$commit from the Verilog-A model, with the parameters that the model bench"
    lappend lines "fitted from the block runs at each corner, and is rewritten on every run."
    lappend lines ""
    lappend lines "The model was checked against the transistors at every corner listed, on the DC"
    lappend lines "sweep of temperature over 0 to 70 °C of the whole circuit (column err), and its"
    lappend lines "trips are those of the ladder and comparator run alone. The ripple and the slow"
    lappend lines "ramp below were not run on the transistors."
    lappend lines ""

    set rows {}
    foreach {corner result} $results {
        set figures [dict get $result figures]
        lappend rows [list $corner \
            [format %.3f [dict get $figures err_mv]] \
            [format %.4f [dict get $figures vref_v]] \
            [format %.0f [dict get $result tc]] \
            [format %.4f [dict get $figures trip_rise_v]] \
            [format %.1f [dict get $figures hyst_mv]] \
            [format %.4f [dict get $result pg_rise]] \
            [format %.4f [dict get $result pg_fall]] \
            [format %.3f [dict get $result valid_s]] \
            [format %.3f [dict get $result valid_v]]]
    }
    lappend lines "The table gives the model's figures at each corner. The ramp goes from 0 to"
    lappend lines "[format %.1f $slow_top] V in [format %g $slow_time] s and back, and PG is read against half the supply."
    lappend lines ""
    lappend lines [table {Corner "err (mV)" "VREF (V)" "TC (ppm/°C)" "Trip (V)" "Hyst. (mV)" \
        "PG rise (V)" "PG fall (V)" "VREF 1 % (s)" "VDD then (V)"} $rows]
    lappend lines ""

    set rows {}
    foreach {corner result} $results {
        foreach tone [dict get $result ripple] {
            lassign $tone frequency mv db
            lappend rows [list $corner [format %g [expr {$frequency / 1e6}]] [format %.3f $mv] [format %.1f $db]]
        }
    }
    lappend lines "The next table gives the ripple on VREF for a sine of [format %.0f [expr {2e3 * $ripple_amplitude}]] mV peak to peak"
    lappend lines "on 1.2 V, as peak to peak in the last half of a 40-period run."
    lappend lines ""
    lappend lines [table {Corner "Tone (MHz)" "VREF ripple (mV p-p)" "VREF/VDD (dB)"} $rows]
    lappend lines ""

    set misses {}
    foreach {corner result} $results {
        set figures [dict get $result figures]
        if {[dict get $result tc] > $tc_limit} {
            lappend misses [format "TC of %.0f ppm/°C at %s against the specification's %.0f ppm/°C." [dict get $result tc] $corner $tc_limit]
        }
        set rise [dict get $result pg_rise]
        if {$rise < $pg_rise_low || $rise > $pg_rise_high} {
            lappend misses [format "PG rise at %.3f V at %s, outside %.2f to %.2f V." $rise $corner $pg_rise_low $pg_rise_high]
        }
        set hyst [expr {1e3 * ($rise - [dict get $result pg_fall])}]
        if {$hyst < $hyst_low || $hyst > $hyst_high} {
            lappend misses [format "Hysteresis of %.1f mV at %s, outside %.0f to %.0f mV." $hyst $corner $hyst_low $hyst_high]
        }
        foreach tone [dict get $result ripple] {
            lassign $tone frequency mv db
            if {$frequency == 1e6 && -$db < $psrr_1mhz_limit} {
                lappend misses [format "Rejection of %.1f dB at 1 MHz at %s against the specification's %.0f dB (stretch)." [expr {-$db}] $corner $psrr_1mhz_limit]
            }
        }
    }
    if {[llength $misses] == 0} {
        lappend lines "No figure of these records misses the specification."
    } else {
        lappend lines "These figures miss the specification:"
        lappend lines ""
        foreach miss $misses { lappend lines "* $miss" }
    }
    return [join $lines \n]
}

# ---- Command line ------------------------------------------------------------------

proc records::main {target runs} {
    global root
    variable corners
    markers $target
    set results {}
    foreach corner $corners {
        set run [file join $runs model_$corner]
        file delete -force $run
        # signoff sim exits non-zero when a row is missed or unread, so the
        # run is judged by the figures in the bench's own log instead.
        catch {exec signoff sim [file join $root signoff hairline_vref.toml] model --corner $corner --out $run >@ stdout 2>@ stderr}
        lappend results $corner [corner $corner $run]
    }
    place $target [text $results]
}

if {[info exists argv0] && [file tail $argv0] eq "records.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh model/records.tcl FILE.rst RUN_FOLDER"
        exit 2
    }
    cd $root
    if {[catch {records::main [file normalize [lindex $argv 0]] [file normalize [lindex $argv 1]]} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
