# ------------------------------------------------------------------------------
# model.test : known answers for the model fit and its records
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases model]
source [file join $root model records.tcl]

set scratch [makeDirectory model_scratch]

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

# Synthetic core table from known coefficients, 0 to 70 C at three supplies.
proc core_points {vtd0 slope bow2 bow3 line} {
    set temperatures {}
    set supplies {}
    set outputs {}
    foreach vdd {1.08 1.2 1.32} {
        for {set t 0} {$t <= 70} {incr t 5} {
            set dt [expr {$t - 27.0}]
            lappend temperatures $t
            lappend supplies $vdd
            lappend outputs [expr {$vtd0 - $slope * $dt + 2.0 * 8.617333262e-5 * ($t + 273.15)
                + $bow2 * $dt ** 2 + $bow3 * $dt ** 3 + $line * ($vdd - 1.2)}]
        }
    }
    return [list $temperatures $supplies $outputs]
}

# Response of known poles and zeros (rad/s) with DC gain h0, as table columns.
proc ac_points {h0 poles zeros} {
    set frequencies {}
    set real_parts {}
    set imaginary_parts {}
    for {set k 0} {$k <= 90} {incr k} {
        set f [expr {10.0 ** ($k / 10.0)}]
        set s [list 0.0 [expr {2.0 * acos(-1) * $f}]]
        set h [list $h0 0.0]
        foreach z $zeros {
            set h [fit::cmul $h [fit::csub1 $s $z]]
        }
        foreach p $poles {
            set h [fit::cdiv $h [fit::csub1 $s $p]]
        }
        lappend frequencies $f
        lappend real_parts [lindex $h 0]
        lappend imaginary_parts [lindex $h 1]
    }
    return [list $frequencies $real_parts $imaginary_parts]
}

# 1 - s/r, for the synthetic responses
proc fit::csub1 {s r} {
    set q [fit::cdiv $s $r]
    return [list [expr {1.0 - [lindex $q 0]}] [expr {-[lindex $q 1]}]]
}

# ---- Least squares ------------------------------------------------------------

test lstsq-1 {exact solution of a square system} -body {
    lmap value [fit::lstsq {{2 1} {1 3}} {5 10}] { format %.9f $value }
} -result {1.000000000 3.000000000}

test lstsq-2 {too few equations fail} -body {
    fit::lstsq {{1 2 3}} {1}
} -returnCodes error -match glob -result {*1 equations for 3 unknowns}

test lstsq-3 {dependent columns fail} -body {
    fit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*rank deficient*}

test lstsq-4 {garbled matrix fails} -body {
    fit::lstsq {{1 nan} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*holds 'nan'*}

# ---- Core fit -----------------------------------------------------------------

test core-1 {known coefficients are recovered} -body {
    lassign [core_points 0.29 2.1e-4 3.4e-6 -8.6e-9 3.6e-4] temperatures supplies outputs
    set core [fit::core $temperatures $supplies $outputs 1.2]
    list [near [dict get $core vtd0] 0.29 1e-9] [near [dict get $core vtd_slope] 2.1e-4 1e-11] \
        [near [dict get $core bow2] 3.4e-6 1e-12] [near [dict get $core bow3] -8.6e-9 1e-14] \
        [near [dict get $core line] 3.6e-4 1e-9]
} -result {1 1 1 1 1}

test core-2 {a negative line term and slope keep their signs} -body {
    lassign [core_points 0.31 -1.5e-4 1.0e-6 2.0e-9 -7.0e-4] temperatures supplies outputs
    set core [fit::core $temperatures $supplies $outputs 1.2]
    list [format %.3e [dict get $core vtd_slope]] [format %.3e [dict get $core line]]
} -result {-1.500e-04 -7.000e-04}

test core-3 {the fitted value reproduces the table} -body {
    lassign [core_points 0.29 2.1e-4 3.4e-6 -8.6e-9 3.6e-4] temperatures supplies outputs
    set core [fit::core $temperatures $supplies $outputs 1.2]
    near [fit::core_value $core 35 1.08] [lindex $outputs [expr {15 * 0 + 7}]] 1e-9
} -result 1

test core-4 {one supply only fails} -body {
    lassign [core_points 0.29 2.1e-4 3.4e-6 -8.6e-9 3.6e-4] temperatures supplies outputs
    fit::core [lrange $temperatures 0 14] [lrange $supplies 0 14] [lrange $outputs 0 14] 1.2
} -returnCodes error -result {core table has one supply only}

test core-5 {short table fails} -body {
    set table [measure::read_table [file join $cases core_short.txt]]
    fit::core [measure::column $table temp-sweep] [measure::column $table v(vdd)] \
        [measure::column $table v(vrefc)] 1.2
} -returnCodes error -match glob -result {core table has 3 points*}

test core-6 {missing table fails} -body {
    measure::read_table [file join $cases no_such_core.txt]
} -returnCodes error -match glob -result {no table *}

# ---- Buffer offset ------------------------------------------------------------

test offset-1 {known offset polynomial is recovered} -body {
    set temperatures {}
    set offsets {}
    for {set t 0} {$t <= 70} {incr t 5} {
        set dt [expr {$t - 27.0}]
        lappend temperatures $t
        lappend offsets [expr {-2.7e-3 + 8.3e-6 * $dt + 9.2e-8 * $dt ** 2 - 4.6e-10 * $dt ** 3}]
    }
    set offset [fit::offset $temperatures $offsets]
    list [format %.4e [dict get $offset off0]] [format %.4e [dict get $offset off1]] \
        [format %.4e [dict get $offset off2]] [format %.4e [dict get $offset off3]]
} -result {-2.7000e-03 8.3000e-06 9.2000e-08 -4.6000e-10}

# ---- Roots and supply rejection -------------------------------------------------

test roots-1 {roots of (z - 2)(z + 3)(z^2 + 2z + 5)} -body {
    # expanded: z^4 + 3z^3 - z^2 + 13z - 30 ... built from its roots
    set coefficients [fit::from_roots {{2 0} {-3 0} {-1 2} {-1 -2}}]
    set found [lsort -real -index 0 [lmap z [fit::roots $coefficients] {
        list [format %.6f [lindex $z 0]] [format %.6f [expr {abs([lindex $z 1])}]]
    }]]
    set found
} -result {{-3.000000 0.000000} {-1.000000 2.000000} {-1.000000 2.000000} {2.000000 0.000000}}

# Poles at 2 kHz and a 60 kHz pair of Q 0.8, a 5 MHz pole; zeros at 300 Hz,
# 20 kHz, 800 kHz and 12 MHz.
set twopi [expr {2.0 * acos(-1)}]
set w60k [expr {$twopi * 60e3}]
set known_poles [list [list [expr {-$twopi * 2e3}] 0.0] \
    [list [expr {-$w60k / 1.6}] [expr {$w60k * sqrt(1.0 - 1.0 / 2.56)}]] \
    [list [expr {-$w60k / 1.6}] [expr {-$w60k * sqrt(1.0 - 1.0 / 2.56)}]] \
    [list [expr {-$twopi * 5e6}] 0.0]]
set known_zeros [list [list [expr {-$twopi * 300}] 0.0] [list [expr {-$twopi * 20e3}] 0.0] \
    [list [expr {-$twopi * 800e3}] 0.0] [list [expr {-$twopi * 12e6}] 0.0]]

test rational-1 {known poles and zeros are recovered} -body {
    lassign [ac_points 3.6e-4 $known_poles $known_zeros] f re im
    set fitted [fit::rational $f $re $im 4 1e5]
    set poles [lsort -real [lmap p [dict get $fitted poles] { expr {1e5 * [fit::cabs $p]} }]]
    set zeros [lsort -real [lmap z [dict get $fitted zeros] { expr {1e5 * [fit::cabs $z]} }]]
    list [lmap p $poles { format %.4g $p }] [lmap z $zeros { format %.4g $z }] \
        [format %.4e [lindex [dict get $fitted numerator] 0]]
} -result {{2000 6e+04 6e+04 5e+06} {300 2e+04 8e+05 1.2e+07} 3.6000e-04}

test rational-2 {the model's sections give the fitted response} -body {
    lassign [ac_points 3.6e-4 $known_poles $known_zeros] f re im
    set fitted [fit::rational $f $re $im 4 1e5]
    set params [fit::supply_rejection $fitted]
    set worst 0.0
    foreach frequency {1 100 1e4 1e6 1e8} {
        lassign [fit::response $fitted $frequency] db deg
        lassign [fit::sections_response $params $frequency] section_db section_deg
        set worst [expr {max($worst, abs($db - $section_db), abs($deg - $section_deg))}]
    }
    list [expr {$worst < 1e-6}] [format %.4g [dict get $params psr_fp1]] [format %.3f [dict get $params psr_qp1]]
} -result {1 6e+04 0.800}

test rational-3 {a right half-plane zero keeps its sign} -body {
    lassign [ac_points 3.6e-4 $known_poles [lreplace $known_zeros 2 2 [list [expr {$twopi * 800e3}] 0.0]]] f re im
    set fitted [fit::rational $f $re $im 4 1e5]
    set params [fit::supply_rejection $fitted]
    lassign [fit::response $fitted 3e6] db deg
    lassign [fit::sections_response $params 3e6] section_db section_deg
    list [expr {[dict get $params psr_fz2] < 0}] [near $db $section_db 1e-6] [near $deg $section_deg 1e-6]
} -result {1 1 1}

test rational-4 {garbled AC table fails} -body {
    measure::read_table [file join $cases ac_garbled.txt]
} -returnCodes error -match glob -result {*holds 'nan'*}

test rational-5 {short AC table fails} -body {
    set table [measure::read_table [file join $cases ac_short.txt]]
    fit::rational [measure::column $table frequency] [measure::column $table re_h] \
        [measure::column $table im_h] 4 1e5
} -returnCodes error -match glob -result {AC table has 3 points*}

# ---- Start-up and trips -----------------------------------------------------------

test run-1 {supply where VREF leaves its 1 % band} -body {
    set supplies {}
    set outputs {}
    for {set k 0} {$k <= 60} {incr k} {
        set s [expr {1.2 - 0.01 * $k}]
        lappend supplies $s
        lappend outputs [expr {$s > 0.7 ? 0.35 : 0.35 - 0.1 * (0.7 - $s)}]
    }
    format %.4f [fit::run_supply $supplies $outputs 0.01]
} -result 0.6650

test run-2 {a reference that never leaves its band fails} -body {
    fit::run_supply {1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.45 0.4} [lrepeat 10 0.35] 0.01
} -returnCodes error -match glob -result {reference stays within its band*}

test trip-1 {rising and falling trips, both orders} -body {
    set up {}
    set up_flag {}
    set down {}
    set down_flag {}
    for {set k 0} {$k <= 40} {incr k} {
        set s [expr {0.84 + 0.005 * $k}]
        lappend up $s
        lappend up_flag [expr {$s > 0.9125 ? $s : 0.0}]
        set d [expr {1.04 - 0.005 * $k}]
        lappend down $d
        lappend down_flag [expr {$d > 0.8775 ? $d : 0.0}]
    }
    list [format %.4f [fit::trip $up $up_flag rise]] [format %.4f [fit::trip $down $down_flag fall]]
} -result {0.9125 0.8775}

test trip-2 {an edge of the wrong direction fails} -body {
    fit::trip {1.0 0.99 0.98 0.97 0.96 0.95 0.94 0.93 0.92 0.91} {1 0.99 0.98 0.97 0 0 0 0 0 0} rise
} -returnCodes error -result {BOD_OK makes a fall edge, expected rise}

test trip-3 {two crossings fail} -body {
    fit::trip {0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.97 0.98 0.99} {0 0 0.92 0.93 0 0 0.96 0.97 0.98 0.99} rise
} -returnCodes error -match glob -result {trip sweep has 3 crossings*}

test edges-1 {PG edges of a ramp up and down} -body {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 1e-3}]
        set s [expr {$k <= 100 ? 0.011 * $k : 0.011 * (200 - $k)}]
        set pg [expr {($k <= 100 && $s > 0.9055) || ($k > 100 && $s > 0.8705) ? $s : 0.0}]
        lappend rows "$t $s 0.35 $pg"
    }
    set path [write_table ramp.txt "time v(vdd) v(vref) v(pg)" $rows]
    lmap v [fit::pg_edges $path] { format %.3f $v }
} -result {0.907 0.874}

test edges-3 {PG edges against the trips that VREF sets, both orders} -body {
    # VREF 0.35 V on the way up and 0.345 V on the way down, 11 mV steps;
    # PG's rise is read at 0.9075 V against 0.35 / 0.38 = 0.92105 V, and
    # its fall at 0.8855 V against 0.345 / 0.3942 = 0.87519 V
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 1e-3}]
        set s [expr {$k <= 100 ? 0.011 * $k : 0.011 * (200 - $k)}]
        set r [expr {$k <= 100 ? 0.35 : 0.345}]
        set pg [expr {($k <= 100 && $s > 0.9105) || ($k > 100 && $s > 0.8805) ? $s : 0.0}]
        lappend rows "$t $s $r $pg"
    }
    set path [write_table ramp.txt "time v(vdd) v(vref) v(pg)" $rows]
    lmap v [fit::pg_edge_errors $path 0.38 0.3942] { format %.1f [expr {1e3 * $v}] }
} -result {-13.6 10.3}

test edges-2 {a PG that never rises fails} -body {
    set rows {}
    for {set k 0} {$k <= 20} {incr k} { lappend rows "[expr {$k * 1e-3}] [expr {0.05 * $k}] 0.35 0.0" }
    fit::pg_edges [write_table flat.txt "time v(vdd) v(vref) v(pg)" $rows]
} -returnCodes error -match glob -result {PG made 0 edges*}

# ---- Parameter file ----------------------------------------------------------------

proc full_params {} {
    set params [dict create]
    foreach name {tnom vnom vtd0 vtd_slope nlnk bow2 bow3 line off0 off1 off2 off3 gm islew cload
                  psr_dc psr_fp1 psr_qp1 psr_fp2 psr_qp2 psr_fz1 psr_qz1 psr_fz2 psr_qz2
                  vdd_start vdd_run t_start t_release k_rise k_fall} {
        dict set params $name 1.5
    }
    return $params
}

test params-1 {written and read back, with the generator named} -body {
    set path [file join $scratch params.spice]
    fit::write_params $path tt_1p20V_27C [dict replace [full_params] vtd0 0.2944132631 k_fall 0.3942895055]
    set back [fit::read_params $path]
    set handle [open $path r]
    set first [gets $handle]
    close $handle
    list $first [dict get $back vtd0] [dict get $back k_fall] [dict size $back]
} -result {{* Generated by model/fit.tcl from the block runs of corner tt_1p20V_27C.} 0.2944132631 0.3942895055 30}

test params-2 {a parameter left unfitted fails} -body {
    fit::write_params [file join $scratch missing.spice] tt_1p20V_27C [dict remove [full_params] k_rise]
} -returnCodes error -result {parameter k_rise was not fitted}

test params-3 {a garbled parameter fails} -body {
    fit::write_params [file join $scratch garbled.spice] tt_1p20V_27C [dict replace [full_params] gm nan]
} -returnCodes error -result {parameter gm is 'nan'}

# ---- Model source ------------------------------------------------------------------

test va-1 {the model compiles with OpenVAF} -body {
    set osdi [file join $scratch hairline_vref.osdi]
    exec openvaf [file join $root model hairline_vref.va] -o $osdi 2>@1
    file exists $osdi
} -result 1

test va-2 {no discrete-time or event construct in the model} -body {
    set handle [open [file join $root model hairline_vref.va] r]
    set text [read $handle]
    close $handle
    regexp -all -- {\m(cross|timer|transition|idtmod|absdelay|laplace_\w+|\$abstime|@)\M} $text
} -result 0

# ---- Bench and records ---------------------------------------------------------------

test bench-1 {the bench fails without its environment} -body {
    set status 0
    if {[catch {exec env -u SIGNOFF_DIR tclsh [file join $root model bench.tcl] 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set status
} -result 1

test records-1 {the block replaces what lies between the markers} -body {
    set path [file join $scratch target.rst]
    file copy -force [file join $cases records_target.rst] $path
    records::place $path "New block."
    set handle [open $path r]
    set text [read $handle]
    close $handle
    list [string match "*.. records-begin\n\nNew block.\n\n.. records-end*" $text] \
        [string match "*old block*" $text] [string match "*Text after the block.*" $text]
} -result {1 0 1}

test records-2 {a file without markers fails} -body {
    set path [file join $scratch no_markers.rst]
    file copy -force [file join $cases records_no_markers.rst] $path
    records::place $path "New block."
} -returnCodes error -match glob -result {*lacks the lines .. records-begin and .. records-end}

test records-3 {a missing file fails} -body {
    records::place [file join $scratch no_such.rst] "New block."
} -returnCodes error -match glob -result {no file *}

test records-4 {table columns sized to their widest cell} -body {
    records::table {A Bb} {{ccc d}}
} -result "=== ==\nA   Bb\n=== ==\nccc d\n=== =="

# failures of these known-answer tests fail the build
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
