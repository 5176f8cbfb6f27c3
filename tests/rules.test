# ------------------------------------------------------------------------------
# rules.test : known answers for the LU.b and wide-metal checks
# ------------------------------------------------------------------------------

package require tcltest 2
namespace import tcltest::*
configure {*}$argv

set here    [file dirname [file normalize [info script]]]
set root    [file dirname $here]
set checker [expr {[info exists env(RULES_CHECKER)] ? $env(RULES_CHECKER) : [file join $root rules layout_rules.py]}]
set python  [expr {[info exists env(RULES_PYTHON)] ? $env(RULES_PYTHON) : "python3"}]
set cases   [expr {[info exists env(RULES_CASES)] ? $env(RULES_CASES) : [file join $root build rules_cases]}]

# ---- Layouts ------------------------------------------------------------------

file delete -force $cases
if {[catch {exec $python [file join $here cases rules make_layouts.py] $cases 2>@1} message]} {
    puts "rules.test: the test layouts were not written: $message"
    puts "rules: 0 passed, 1 failed"
    exit 1
}

# ---- Helpers ------------------------------------------------------------------

# Run the checker and return its exit status and everything it printed.
proc run {args} {
    global python checker
    set status 0
    if {[catch {exec $python $checker {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc case {check name args} {
    global cases
    return [run --check $check [file join $cases $name.gds] $name {*}$args]
}

proc figure {result name} {
    set pattern "^[string map [list . {\.}] $name] = (\\S+)$"
    if {[regexp -line $pattern [lindex $result 1] -> value]} {
        return $value
    }
    return none
}

proc violations {result} {
    return [regexp -all -line -inline {^violation .*$} [lindex $result 1]]
}

# Exit status, farthest N+ distance and violation count
proc latchup {name args} {
    set result [case lub $name {*}$args]
    list [lindex $result 0] [figure $result lub.worst_um] [figure $result lub.violations]
}

# Exit status, violation count and the closest space printed for one rule
proc metal {name rule args} {
    set result [case wide_metal $name {*}$args]
    list [lindex $result 0] [figure $result wide_metal.violations] [figure $result wide_metal.$rule.space_um]
}

proc first_violation {check name} {
    return [lindex [violations [case $check $name]] 0]
}

# Numbers match within 2 nm, the resolution of the LU.b distance, and words
# match exactly.
proc near_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    if {[llength $expected] > 1} {
        foreach want $expected got $actual {
            if {![near_match $want $got]} {
                return 0
            }
        }
        return 1
    }
    if {$expected eq $actual} {
        return 1
    }
    if {![string is double -strict $expected] || ![string is double -strict $actual]} {
        return 0
    }
    return [expr {abs($expected - $actual) <= 0.002}]
}
customMatch near near_match

# A check that cannot run exits 2, names the cause and prints no figure.
proc refused {result pattern} {
    lassign $result status output
    list $status [string match $pattern $output] [regexp -line {^\S+ = } $output]
}

# ---- LU.b ---------------------------------------------------------------------

test lub-1 {N+ 19 um right of a tie passes} -body {
    latchup lub_pass_right
} -match near -result {0 19.000 0}

test lub-2 {N+ 21 um right of a tie fails} -body {
    latchup lub_fail_right
} -match near -result {1 21.000 1}

test lub-3 {N+ 19 um left of a tie, written first, passes} -body {
    latchup lub_pass_left
} -match near -result {0 19.000 0}

test lub-4 {N+ 21 um left of a tie, written first, fails} -body {
    latchup lub_fail_left
} -match near -result {1 21.000 1}

test lub-5 {the violation is placed at the far end, either side} -body {
    list [first_violation lub lub_fail_right] [first_violation lub lub_fail_left]
} -result [list \
    "violation LU.b N+ Activ at (22.00, 1.00) um: 21.000 um from the nearest substrate tie, limit 20 um" \
    "violation LU.b N+ Activ at (0.00, 1.00) um: 21.000 um from the nearest substrate tie, limit 20 um"]

# 14 um and 15 um across and up from the tie corner: 19.799 and 21.213 um
test lub-6 {distance is Euclidean on the diagonal} -body {
    list [latchup lub_pass_diagonal] [latchup lub_fail_diagonal]
} -match near -result {{0 19.7990 0} {1 21.2132 1}}

test lub-7 {N+ between two ties is judged by the nearer one} -body {
    list {*}[latchup lub_two_ties] [string match "*at (21.50, 1.00) um: 20.500 um*" [first_violation lub lub_two_ties]]
} -match near -result {1 20.500 1 1}

test lub-8 {N+ at the centre of a guard ring} -body {
    list [latchup lub_pass_ring] [latchup lub_fail_ring]
} -match near -result {{0 19.000 0} {1 24.000 1}}

# Nearest point is the corner (40, 40) of the block inside the ring
test lub-9 {N+ off a convex corner on the outline of a hole} -body {
    list [latchup lub_pass_hole] [latchup lub_fail_hole]
} -match near -result {{0 19.7990 0} {1 21.2132 1}}

# Nearest points are the convex corners (10, 1) and (1, 10) of the L
test lub-10 {N+ beyond the inner corner of an L-shaped tie} -body {
    list [latchup lub_pass_corner] [latchup lub_fail_corner]
} -match near -result {{0 16.1555 0} {1 22.8254 1}}

# Nearest point is the middle of the 45 degree edge, 14 and 15 times sqrt(2) away
test lub-11 {N+ off the chamfer of a tie} -body {
    list [latchup lub_pass_chamfer] [latchup lub_fail_chamfer]
} -match near -result {{0 19.7990 0} {1 21.2132 1}}

# Nearest point is the corner (3, 0) of the chamfer, 7 and 18 or 8 and 20 um away
test lub-12 {N+ off a vertex of a chamfered tie} -body {
    list [latchup lub_pass_vertex] [latchup lub_fail_vertex]
} -match near -result {{0 19.3132 0} {1 21.5407 1}}

test lub-13 {N+ butted against its tie} -body {
    latchup lub_butted
} -match near -result {0 9.000 0}

test lub-14 {tie in a rotated child cell} -body {
    latchup lub_hierarchy
} -match near -result {0 19.000 0}

test lub-15 {N+ in NWell and Activ under nSD:block are not measured} -body {
    latchup lub_not_nplus
} -match near -result {0 14.000 0}

test lub-16 {P+ in NWell is no substrate tie} -body {
    latchup lub_nwell_ptap
} -match near -result {1 25.000 1}

test lub-17 {P+ in PWell:block is no substrate tie} -body {
    latchup lub_block_ptap
} -match near -result {1 25.000 1}

test lub-18 {N+ with no tie at all fails} -body {
    set result [case lub lub_no_tie]
    list [lindex $result 0] [figure $result lub.worst_um] [figure $result lub.violations] \
        [string match "*no substrate tie*" [lindex $result 1]]
} -result {1 inf 1 1}

test lub-19 {a cell without Activ cannot be judged} -body {
    refused [case lub lub_no_activ] "*holds no Activ.drawing*"
} -result {2 1 0}

test lub-20 {a layer file without pSD stops the check} -body {
    refused [case lub lub_pass_right --layers [file join $cases no_psd.lyp]] "*has no pSD.drawing*"
} -result {2 1 0}

# ---- Metal1 -------------------------------------------------------------------

test m1-1 {0.35 um line, 0.21 um space, 2 um run, wide line left and first} -body {
    metal m1_e_fail_left m1_e
} -result {1 1 0.210}

test m1-2 {the same with the wide line right and second} -body {
    metal m1_e_fail_right m1_e
} -result {1 1 0.210}

test m1-3 {the same turned, wide line below and second} -body {
    metal m1_e_fail_below m1_e
} -result {1 1 0.210}

test m1-4 {the same turned, wide line above and first} -body {
    metal m1_e_fail_above m1_e
} -result {1 1 0.210}

test m1-5 {the violation names rule, layer, place, space and run} -body {
    list [first_violation wide_metal m1_e_fail_left] [first_violation wide_metal m1_e_fail_right]
} -result [list \
    "violation M1.e Metal1 at (0.46, 1.00) um: space 0.210 um, limit 0.22 um, run 2.000 um, beside a line wider than 0.3 um" \
    "violation M1.e Metal1 at (0.30, 1.00) um: space 0.210 um, limit 0.22 um, run 2.000 um, beside a line wider than 0.3 um"]

test m1-6 {0.23 um beside a 0.35 um line passes} -body {
    metal m1_e_pass_space m1_e
} -result {0 0 0.230}

test m1-7 {0.21 um beside a 0.25 um line passes, the line is not wide} -body {
    metal m1_e_pass_narrow m1_e
} -result {0 0 none}

test m1-8 {a 0.30 um line is not wider than 0.3 um} -body {
    metal m1_e_pass_width m1_e
} -result {0 0 none}

test m1-9 {a 0.31 um line is} -body {
    metal m1_e_fail_width m1_e
} -result {1 1 0.210}

test m1-10 {a 0.9 um run passes} -body {
    metal m1_e_pass_run m1_e
} -result {0 0 none}

test m1-11 {a 1.1 um run fails} -body {
    set result [case wide_metal m1_e_fail_run]
    list [lindex $result 0] [string match "*run 1.100 um*" [lindex [violations $result] 0]]
} -result {1 1}

test m1-12 {two wide lines give one violation} -body {
    metal m1_e_both_wide m1_e
} -result {1 1 0.210}

test m1-13 {a notch beside a wide arm of one shape} -body {
    metal m1_e_notch m1_e
} -result {1 1 0.210}

test m1-14 {neighbour in a rotated child cell} -body {
    metal m1_e_hierarchy m1_e
} -result {1 1 0.210}

test m1-15 {12 um line, 0.5 um space, 12 um run, wide line left and first} -body {
    metal m1_f_fail_left m1_f
} -result {1 1 0.500}

test m1-16 {the same with the wide line right and second} -body {
    metal m1_f_fail_right m1_f
} -result {1 1 0.500}

test m1-17 {the 10 um rule is M1.f with 0.6 um} -body {
    string match "violation M1.f Metal1 * space 0.500 um, limit 0.6 um, run 12.000 um, *" \
        [first_violation wide_metal m1_f_fail_left]
} -result 1

test m1-18 {0.65 um beside a 12 um line passes} -body {
    metal m1_f_pass_space m1_f
} -result {0 0 0.650}

test m1-19 {a 9 um run beside a 12 um line passes} -body {
    metal m1_f_pass_run m1_f
} -result {0 0 none}

test m1-20 {0.5 um beside a 9 um line passes} -body {
    metal m1_f_pass_width m1_f
} -result {0 0 none}

# ---- Metal2 to Metal5 ---------------------------------------------------------

test mn-1 {0.23 um beside a 0.40 um Metal2 line fails} -body {
    list {*}[metal m2_e_fail m2_e] [string match "violation M2.e Metal2 *limit 0.24 um*wider than 0.39 um" \
        [first_violation wide_metal m2_e_fail]]
} -result {1 1 0.230 1}

test mn-2 {0.25 um beside it passes} -body {
    metal m2_e_pass_space m2_e
} -result {0 0 0.250}

test mn-3 {0.23 um beside a 0.35 um Metal2 line passes} -body {
    metal m2_e_pass_width m2_e
} -result {0 0 none}

test mn-4 {every layer from Metal2 to Metal5 is checked} -body {
    set result [case wide_metal m2_m5_fail]
    list [lindex $result 0] [figure $result wide_metal.violations] \
        [lmap line [violations $result] {lrange $line 1 2}]
} -result {1 4 {{M2.e Metal2} {M3.e Metal3} {M4.e Metal4} {M5.e Metal5}}}

test mn-5 {12 um Metal4 line at 0.5 um fails M4.f} -body {
    metal m4_f_fail m4_f
} -result {1 1 0.500}

# ---- TopMetal2 ----------------------------------------------------------------

test tm2-1 {4.5 um beside a 6 um line over 60 um, wide line left and first} -body {
    metal tm2_fail_left tm2_br
} -result {1 1 4.500}

test tm2-2 {the same with the wide line right and second} -body {
    metal tm2_fail_right tm2_br
} -result {1 1 4.500}

test tm2-3 {the violation is TM2.bR with 5 um} -body {
    string match "violation TM2.bR TopMetal2 * space 4.500 um, limit 5 um, run 60.000 um, *" \
        [first_violation wide_metal tm2_fail_left]
} -result 1

test tm2-4 {5.5 um passes} -body {
    metal tm2_pass_space tm2_br
} -result {0 0 5.500}

test tm2-5 {a 40 um run passes} -body {
    metal tm2_pass_run tm2_br
} -result {0 0 none}

test tm2-6 {a 4 um line is not wide} -body {
    metal tm2_pass_width tm2_br
} -result {0 0 none}

test tm2-7 {TopMetal1 is not checked} -body {
    metal tm1_not_checked tm2_br
} -result {0 0 none}

test tm2-8 {a cell without metal cannot be judged} -body {
    refused [case wide_metal no_metal] "*holds no Metal1*"
} -result {2 1 0}

# ---- Both checks --------------------------------------------------------------

test both-1 {one run gives both sets of figures} -body {
    set result [case all all_checks]
    list [lindex $result 0] [figure $result lub.violations] [figure $result lub.worst_um] \
        [figure $result wide_metal.violations] [figure $result wide_metal.m1_e.space_um]
} -result {1 1 21.000 0 0.230}

# ---- Broken inputs ------------------------------------------------------------

test input-1 {missing file} -body {
    refused [run [file join $cases missing.gds] missing] "*no layout file*"
} -result {2 1 0}

test input-2 {garbled records after a GDS header} -body {
    refused [run [file join $cases garbled.gds]] "*cannot read*"
} -result {2 1 0}

test input-3 {truncated GDS} -body {
    refused [run [file join $cases truncated.gds]] "*cannot read*"
} -result {2 1 0}

test input-4 {text file} -body {
    refused [run [file join $cases text.gds]] "*is not a GDS file*"
} -result {2 1 0}

test input-5 {empty file} -body {
    refused [run [file join $cases empty.gds]] "*is not a GDS file*"
} -result {2 1 0}

test input-6 {missing cell} -body {
    refused [run [file join $cases lub_pass_right.gds] vref_core] "*has no cell vref_core*"
} -result {2 1 0}

test input-7 {two top cells and none named} -body {
    refused [run [file join $cases two_tops.gds]] "*2 top cells*"
} -result {2 1 0}

test input-8 {garbled layer file} -body {
    refused [run --layers [file join $cases garbled.lyp] [file join $cases lub_pass_right.gds]] \
        "*not valid XML*"
} -result {2 1 0}

test input-9 {missing layer file} -body {
    refused [run --layers [file join $cases missing.lyp] [file join $cases lub_pass_right.gds]] \
        "*cannot read layer file*"
} -result {2 1 0}

# ---- Summary ------------------------------------------------------------------

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "rules: $passed passed, $failed failed"
exit [expr {$failed > 0}]
