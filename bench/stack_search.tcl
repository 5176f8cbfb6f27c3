# ------------------------------------------------------------------------------
# stack_search.tcl : bounded search of core stack sizes
# ------------------------------------------------------------------------------
#
#   tclsh bench/stack_search.tcl OUTPUT_FOLDER
#
# Writes OUTPUT_FOLDER/table.txt and OUTPUT_FOLDER/mismatch.txt. Every stage is
# a fixed list of candidates, so the run has a fixed size.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench measure.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh bench/stack_search.tcl OUTPUT_FOLDER"
    exit 2
}
set output [file normalize [lindex $argv 0]]
file mkdir $output
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]

# ---- Settings -----------------------------------------------------------------

set jobs          3
set target        0.353
set leak_current  10e-9
set leak_units    16
set mismatch_seed 5220
set samples       30

set corners {
    tt {lib mos_tt vdd 1.20 temp 27 guess 0.36}
    ss {lib mos_ss vdd 1.08 temp 0  guess 0.45}
    ff {lib mos_ff vdd 1.32 temp 70 guess 0.28}
}

set leaker_lengths  {0.13 0.16 0.20}
set leaker_fingers  {0.3 0.5 1.0 2.5}
set cell_lengths    {0.13 0.16 0.20 0.25}
set cell_fingers    {0.15 0.20 0.30 0.45 0.60 1.00}
set cell_counts     {2 3 4 5 6}

# Bias branch as in the schematic: name, drain, gate, source, bulk, type, w (um),
# l, ng. The mirror MMIRROR (l = 4 um) sits on the cell node nearest 0.144 V,
# where the schematic's 2 um gives IU near 9 nA, and its width is scaled for
# the tap's estimated voltage.
set bias_devices {
    MBIAS    VBP  VBP    BSRC VDD pmos 1 2u 1
    MSHIFT   KICK KICK   VBP  VDD pmos 4 1u 1
    MNCAS    KICK VREFC  MID  VSS nmos 1 1u 1
}
set cascode {w 20 l 2u ng 4}
set mirror  {w 2 l 4u voltage 0.144 slope 0.0362}

# ---- Candidates -----------------------------------------------------------------

# A candidate is a dict: leak {l fw w} and cells (bottom first) {{l fw w} ...}.
# With units > 0 every device is split into that many equal instances, for
# mismatch runs.

proc fingers {w fw} {
    return [expr {max(1, round($w / $fw))}]
}

proc device {name drain gate source bulk type w l ng} {
    return [format "X%-9s %-6s %-6s %-6s %-4s sg13_lv_%s w=%su l=%s ng=%d" \
        $name $drain $gate $source $bulk $type [format %.4g $w] $l $ng]
}

# Instances of one device, whole or in units of equal finger count.
proc mirror_for {count} {
    global mirror target
    set best {}
    for {set tap 1} {$tap < $count} {incr tap} {
        set excess [expr {($target * $tap / $count - [dict get $mirror voltage]) / [dict get $mirror slope]}]
        if {$best eq {} || abs($excess) < abs([lindex $best 1])} { set best [list $tap $excess] }
    }
    lassign $best tap excess
    return [list $tap [format %.2f [expr {max(0.3, [dict get $mirror w] * exp(-$excess))}]]]
}

proc devices {name drain gate source bulk type w fw l units} {
    set ng [fingers $w $fw]
    if {$units <= 1 || $ng < $units} {
        return [list [device $name $drain $gate $source $bulk $type [expr {$ng * $fw}] ${l}u $ng]]
    }
    set unit_ng [expr {max(1, round(double($ng) / $units))}]
    set lines {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend lines [device ${name}_$unit $drain $gate $source $bulk $type \
            [expr {$unit_ng * $fw}] ${l}u $unit_ng]
    }
    return $lines
}

proc core_subcircuit {candidate {leak_split 0} {cell_split 0}} {
    global bias_devices cascode
    set lines [list ".subckt core VDD VSS VREFC VBP KICK"]
    lassign [dict get $candidate leak] l fw w
    lappend lines {*}[devices MLEAK LEAKD VDD VDD VDD pmos $w $fw $l $leak_split]
    lappend lines "Vleak LEAKD LEAK 0"
    lappend lines [device MCAS VREFC KICK LEAK VDD pmos \
        [dict get $cascode w] [dict get $cascode l] [dict get $cascode ng]]
    set cells [dict get $candidate cells]
    set count [llength $cells]
    set below VSS
    set index 1
    foreach cell $cells {
        lassign $cell l fw w
        set node [expr {$index == $count ? "VREFC" : "CELL$index"}]
        lappend lines {*}[devices MCELL$index $node $node $below VSS nmos $w $fw $l $cell_split]
        set below $node
        incr index
    }
    foreach {name drain gate source bulk type w l ng} $bias_devices {
        lappend lines [device $name $drain $gate $source $bulk $type $w $l $ng]
    }
    lassign [mirror_for $count] tap width
    lappend lines [device MMIRROR MID CELL$tap VSS VSS nmos $width [dict get $::mirror l] 1]
    lappend lines "Vbias VDD BSRC 0" ".ends"
    return [join $lines \n]
}

# Nodesets near the running state steer the solver away from zero current.
proc nodesets {candidate vdd guess} {
    set count [llength [dict get $candidate cells]]
    set sets [list "v(vrefc)=[format %.4f $guess]" "v(kick)=[expr {$vdd - 0.55}]" \
        "v(vbp)=[expr {$vdd - 0.28}]" "v(xcore.leak)=[expr {$vdd - 0.3}]"]
    for {set cell 1} {$cell < $count} {incr cell} {
        lappend sets "v(xcore.cell$cell)=[format %.4f [expr {$guess * $cell / $count}]]"
    }
    return ".nodeset [join $sets { }]"
}

# ---- Decks ----------------------------------------------------------------------

proc header {title corner {library_suffix ""}} {
    global pdk corners root
    return [join [list $title \
        ".lib [file join $pdk models cornerMOSlv.lib] [dict get $corners $corner lib]$library_suffix" \
        ".include [file join $root build xschem vref_buf.spice]" \
        ".include [file join $root bench stack_search_loads.spice]"] \n]
}

proc circuit {candidate corner guess {leak_split 0} {cell_split 0}} {
    global corners
    set vdd [dict get $corners $corner vdd]
    return [join [list [core_subcircuit $candidate $leak_split $cell_split] \
        "Vsupply vdd 0 $vdd" \
        "Vcore vdd vddc 0" \
        "xcore vddc 0 vrefc vbp kick core" \
        "xloads vdd 0 vrefc vref vbp vrefc_loads" \
        [nodesets $candidate $vdd $guess] \
        ".option reltol=1e-4"] \n]
}

# One candidate at one corner over temperature, swept from the hot end, where
# the currents are largest, or from the cold end.
proc sweep_deck {path corner candidate guess direction} {
    set sweep [expr {$direction eq "down" ? "dc temp 70 0 -5" : "dc temp 0 70 5"}]
    set lines [list [header "stack search $corner" $corner] [circuit $candidate $corner $guess] \
        ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale" $sweep \
        "wrdata [file rootname [file tail $path]].txt v(vrefc) v(vref) i(v.xcore.vleak) i(vcore) i(v.xcore.vbias) v(xcore.leak)" \
        ".endc" ".end"]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# ---- Runs -----------------------------------------------------------------------

proc spice_init {folder} {
    global pdk
    set handle [open [file join $folder .spiceinit] w]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        puts $handle "osdi '[file join $pdk osdi $model.osdi]'"
    }
    close $handle
}

proc launch {} {
    global pending running jobs
    while {$running < $jobs && [llength $pending] > 0} {
        set deck [lindex $pending 0]
        set pending [lrange $pending 1 end]
        set folder [file dirname $deck]
        set log [file rootname $deck].log
        set channel [open "|sh -c [list "cd '$folder' && exec ngspice -b '[file tail $deck]' > '$log' 2>&1"]" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel]
        incr running
    }
}

proc finish {channel} {
    global running finished
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    catch {close $channel}
    incr running -1
    incr finished
    launch
}

# Runs every deck, at most $jobs at once; each wait ends at least one deck.
proc run_decks {decks} {
    global pending running finished
    set pending $decks
    set running 0
    set finished 0
    launch
    for {set count 0} {$count < [llength $decks]} {incr count} {
        if {$finished < [llength $decks]} { vwait finished }
    }
}

# ---- Results ----------------------------------------------------------------------

proc interpolate {xs ys x} {
    return [measure::value_at $xs $ys $x]
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# A run is refused when its operating point fell back to a transient one, when
# the leaker current is near zero, or when the curve jumps by more than a few
# millivolts between neighbouring temperatures.
proc sweep_result {deck} {
    set log [file rootname $deck].log
    if {![file readable $log] || [string match "*Transient op started*" [read_text $log]]} {
        return {}
    }
    if {[catch {measure::read_table [file rootname $deck].txt} table]} { return {} }
    set names {v(vrefc) v(vref) i(v.xcore.vleak) i(vcore) i(v.xcore.vbias) v(xcore.leak)}
    set keys {vrefc vref leak core bias leaknode}
    set temps [dict get $table temp-sweep]
    if {[llength $temps] != 15} { return {} }
    set order [lsort -real -indices $temps]
    set result [dict create temps [lmap i $order {lindex $temps $i}]]
    foreach name $names key $keys {
        if {![dict exists $table $name]} { return {} }
        set column [dict get $table $name]
        dict set result $key [lmap i $order {lindex $column $i}]
    }
    foreach leak [dict get $result leak] core [dict get $result core] {
        if {$leak < 1e-12 || $core < $leak} { return {} }
    }
    set curve [dict get $result vrefc]
    if {[tcl::mathfunc::min {*}$curve] < 0.1} { return {} }
    for {set i 1} {$i < 14} {incr i} {
        set bend [expr {[lindex $curve $i] - 0.5 * ([lindex $curve [expr {$i - 1}]] + [lindex $curve [expr {$i + 1}]])}]
        if {abs($bend) > 0.003} { return {} }
    }
    foreach {a b c} [list 0 1 2 14 13 12] {
        set bend [expr {[lindex $curve $a] - 2 * [lindex $curve $b] + [lindex $curve $c]}]
        if {abs($bend) > 0.006} { return {} }
    }
    return $result
}

# Runs candidates at the corners given, one deck each, and returns results keyed
# by position and corner ({} for a refused run). Guesses are per candidate and
# corner, or the corner's default.
proc simulate {stage candidates corner_list {guesses {}}} {
    global output corners
    set folder [file join $output $stage]
    file mkdir $folder
    spice_init $folder
    set jobs_down {}
    set decks {}
    set position 0
    foreach candidate $candidates {
        foreach corner $corner_list {
            set guess [dict get $corners $corner guess]
            if {[dict exists $guesses $position $corner]} { set guess [dict get $guesses $position $corner] }
            set deck [file join $folder ${corner}_${position}.sp]
            sweep_deck $deck $corner $candidate $guess down
            lappend decks $deck
            lappend jobs_down [list $deck $position $corner $candidate $guess]
        }
        incr position
    }
    run_decks $decks

    set results [dict create]
    set retry {}
    foreach job $jobs_down {
        lassign $job deck position corner candidate guess
        set result [sweep_result $deck]
        dict set results $position $corner $result
        if {$result eq {}} {
            set again [file join $folder ${corner}_${position}_up.sp]
            sweep_deck $again $corner $candidate $guess up
            lappend retry [list $again $position $corner]
        }
    }
    run_decks [lmap job $retry {lindex $job 0}]
    foreach job $retry {
        lassign $job deck position corner
        dict set results $position $corner [sweep_result $deck]
    }
    return $results
}

# ---- Stage 0: leaker width for the branch current -------------------------------

# Each leaker kind is sized for leak_current at tt, 27 C and 0.3 V across it,
# in leak_units equal units.
proc size_leakers {} {
    global output pdk leaker_lengths leaker_fingers leak_current leak_units
    set folder [file join $output leakers]
    file mkdir $folder
    spice_init $folder
    set lines [list "leaker calibration" ".lib [file join $pdk models cornerMOSlv.lib] mos_tt" \
        "Vsupply vdd 0 1.2" "Vdrain vdd drain 0.3"]
    set kinds {}
    set index 0
    foreach l $leaker_lengths {
        foreach fw $leaker_fingers {
            incr index
            lappend lines "Vmeter_$index drain_$index drain 0" \
                [device MLEAK_$index drain_$index vdd vdd vdd pmos [expr {64 * $fw}] ${l}u 64]
            lappend kinds [list $l $fw $index]
        }
    }
    set names [lmap kind $kinds {format i(vmeter_%d) [lindex $kind 2]}]
    lappend lines ".control" "set num_threads=1" "set wr_vecnames" "option temp=27" "op" \
        "wrdata leakers.txt [join $names { }]" ".endc" ".end"
    set handle [open [file join $folder leakers.sp] w]
    puts $handle [join $lines \n]
    close $handle
    run_decks [list [file join $folder leakers.sp]]
    set table [measure::read_table [file join $folder leakers.txt]]
    set leakers {}
    foreach kind $kinds name $names {
        lassign $kind l fw index
        set per_um [expr {abs([lindex [dict get $table $name] 0]) / (64 * $fw)}]
        set unit_fingers [expr {max(1, round($leak_current / $per_um / $fw / $leak_units))}]
        lappend leakers [list $l $fw [expr {$leak_units * $unit_fingers * $fw}]]
    }
    return $leakers
}

# ---- Stage 1: uniform stacks ---------------------------------------------------

proc uniform {leak l fw w count} {
    set cells {}
    for {set cell 0} {$cell < $count} {incr cell} { lappend cells [list $l $fw $w] }
    return [dict create leak $leak cells $cells]
}

proc cell_kinds {} {
    global cell_lengths cell_fingers
    set kinds {}
    foreach l $cell_lengths {
        foreach fw $cell_fingers { lappend kinds [list $l $fw] }
    }
    return $kinds
}

# Every leaker, cell kind and count as a uniform stack at 100 um per cell, at
# tt, then at the width that puts it on the target (slope factor 1.35 assumed
# for the width term), at every corner.
proc uniform_stacks {leakers} {
    global target cell_counts
    set trial {}
    foreach leak $leakers {
        foreach kind [cell_kinds] {
            foreach count $cell_counts {
                lassign $kind l fw
                lappend trial [uniform $leak $l $fw 100 $count]
            }
        }
    }
    set results [simulate calibrate $trial tt]
    set stacks {}
    set position 0
    foreach candidate $trial {
        set result [dict get $results $position tt]
        incr position
        if {$result eq {}} { continue }
        set count [llength [dict get $candidate cells]]
        set v27 [interpolate [dict get $result temps] [dict get $result vrefc] 27]
        set width [expr {100 * exp(($v27 - $target) / ($count * 1.35 * 0.02586))}]
        if {$width < 2 || $width > 3000} { continue }
        lassign [lindex [dict get $candidate cells] 0] l fw
        lappend stacks [uniform [dict get $candidate leak] $l $fw $width $count]
    }
    set results [simulate uniform $stacks {tt ss ff}]
    set ranked {}
    set position 0
    foreach candidate $stacks {
        set result [dict get $results $position]
        incr position
        set figures [evaluate $candidate $result]
        if {$figures eq {}} { continue }
        set curves [dict create]
        foreach corner {tt ss ff} { dict set curves $corner [dict get $result $corner vrefc] }
        dict set figures curves $curves
        lappend ranked [list [dict get $figures score] $candidate $figures uniform]
    }
    return [list [lsort -real -index 0 $ranked] [llength $trial] [llength $stacks]]
}

# ---- Figures --------------------------------------------------------------------

proc box {values} {
    set high [tcl::mathfunc::max {*}$values]
    set low [tcl::mathfunc::min {*}$values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    return [expr {($high - $low) / $mean / 70.0 * 1e6}]
}

# Area estimate of the output sigma in percent, from AVT of 3.9 mV um (NMOS)
# and 2.2 mV um (PMOS); the leaker's threshold enters once per cell.
proc sigma_estimate {leak cells value} {
    lassign $leak l fw w
    set variance [expr {(3.9 ** 2 / ($l * $w) * ([llength $cells] ** 2)) * (2.2 / 3.9) ** 2}]
    foreach cell $cells {
        lassign $cell l fw w
        set variance [expr {$variance + 3.9 ** 2 / ($l * $w)}]
    }
    return [expr {sqrt($variance) / $value / 10.0}]
}

# Figures of one stack from its curves, keyed by corner: box TC, value at the
# corner's own temperature, extremes, spread of the corner values.
proc figures {temps curves} {
    global corners
    set result [dict create]
    set values {}
    set all {}
    foreach corner [dict keys $corners] {
        set curve [dict get $curves $corner]
        dict set result tc_$corner [box $curve]
        set value [interpolate $temps $curve [dict get $corners $corner temp]]
        dict set result v_$corner $value
        lappend values $value
        lappend all {*}$curve
    }
    dict set result ratio [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
    dict set result vmax [tcl::mathfunc::max {*}$all]
    dict set result vmin [tcl::mathfunc::min {*}$all]
    dict set result tc_max [tcl::mathfunc::max [dict get $result tc_tt] \
        [dict get $result tc_ss] [dict get $result tc_ff]]
    return $result
}

# Rows first: every row of the specification that a stack would miss costs 1000
# and its distance, then the worst box TC ranks what is left. VREF is taken as
# VREFC less 3 mV of buffer offset.
proc score {figures sigma} {
    set penalty 0.0
    set vref_tt [expr {[dict get $figures v_tt] - 0.003}]
    set misses [list \
        [expr {max(0, 0.340 - $vref_tt, $vref_tt - 0.360)}] \
        [expr {max(0, 0.305 - [dict get $figures vmin] + 0.003)}] \
        [expr {max(0, [dict get $figures vmax] - 0.003 - 0.415)}] \
        [expr {max(0, [dict get $figures ratio] - 1.25) / 10.0}] \
        [expr {max(0, [dict get $figures tc_tt] - 200) / 1e5}]]
    foreach miss $misses {
        if {$miss > 0} { set penalty [expr {$penalty + 1000 + 1e5 * $miss}] }
    }
    set penalty [expr {$penalty + 200 * max(0, $sigma - 0.7)}]
    return [expr {$penalty + [dict get $figures tc_max]}]
}

# ---- Stage 2: two-kind stacks ----------------------------------------------------

# A stack of n_a cells of one uniform stack's kind and n_b of another's, on the
# same leaker and with the same count, is predicted as the weighted mean of the
# two uniform curves: both sit at the same cell voltage, so each cell keeps its
# own drift and corner shift. Kept when the predicted value at tt lies within
# 6 mV of the target. Returns {score candidate predicted} sorted by score.
proc predict {uniforms} {
    global corners target
    set groups [dict create]
    foreach entry $uniforms {
        set candidate [lindex $entry 1]
        dict lappend groups [list [dict get $candidate leak] [llength [dict get $candidate cells]]] $entry
    }
    set ranked {}
    dict for {key entries} $groups {
        lassign $key leak count
        set size [llength $entries]
        for {set a 0} {$a < $size} {incr a} {
            lassign [lindex $entries $a] _ candidate_a figures_a
            for {set b [expr {$a + 1}]} {$b < $size} {incr b} {
                lassign [lindex $entries $b] _ candidate_b figures_b
                for {set n_a 1} {$n_a < $count} {incr n_a} {
                    set n_b [expr {$count - $n_a}]
                    set curves [dict create]
                    foreach corner [dict keys $corners] {
                        set curve {}
                        foreach va [dict get $figures_a curves $corner] vb [dict get $figures_b curves $corner] {
                            lappend curve [expr {($n_a * $va + $n_b * $vb) / double($count)}]
                        }
                        dict set curves $corner $curve
                    }
                    set predicted [figures [temperatures] $curves]
                    if {abs([dict get $predicted v_tt] - $target) > 0.006} { continue }
                    set cells [concat [lrange [dict get $candidate_a cells] 0 $n_a-1] \
                        [lrange [dict get $candidate_b cells] 0 $n_b-1]]
                    set candidate [dict create leak $leak cells $cells]
                    set sigma [sigma_estimate $leak $cells [dict get $predicted v_tt]]
                    foreach corner [dict keys $corners] {
                        dict set predicted hot_$corner [lindex [dict get $curves $corner] end]
                    }
                    lappend ranked [list [score $predicted $sigma] $candidate $predicted]
                }
            }
        }
    }
    return [lsort -real -index 0 $ranked]
}

proc temperatures {} {
    set temps {}
    for {set temp 0} {$temp <= 70} {incr temp 5} { lappend temps $temp }
    return $temps
}

# ---- Simulated stacks ---------------------------------------------------------------

proc describe_cells {cells} {
    set groups {}
    set previous {}
    set count 0
    foreach cell $cells {
        if {$cell ne $previous && $count > 0} {
            lappend groups "${count}x[join [format_cell $previous] /]"
            set count 0
        }
        set previous $cell
        incr count
    }
    lappend groups "${count}x[join [format_cell $previous] /]"
    return [join $groups +]
}

proc format_cell {cell} {
    lassign $cell l fw w
    return [list $l $fw [format %.1f [expr {[fingers $w $fw] * $fw}]]]
}

proc family {candidate} {
    set kinds [lsort -unique [lmap cell [dict get $candidate cells] {lrange $cell 0 1}]]
    return [list [dict get $candidate leak] $kinds]
}

# Real figures of one simulated candidate, or {} when a corner was refused.
proc evaluate {candidate result} {
    global corners
    set curves [dict create]
    foreach corner [dict keys $corners] {
        if {[dict get $result $corner] eq {}} { return {} }
        dict set curves $corner [dict get $result $corner vrefc]
    }
    set temps [dict get $result tt temps]
    set figures [figures $temps $curves]
    foreach corner [dict keys $corners] {
        set temp [dict get $corners $corner temp]
        foreach key {leak core bias} {
            dict set figures ${key}_$corner [interpolate $temps [dict get $result $corner $key] $temp]
        }
        set vref [interpolate $temps [dict get $result $corner vref] $temp]
        dict set figures vref_$corner $vref
    }
    set sigma [sigma_estimate [dict get $candidate leak] [dict get $candidate cells] [dict get $figures v_tt]]
    dict set figures sigma_est $sigma
    dict set figures score [score $figures $sigma]
    return $figures
}

# Keeps the best per family and count, up to the number asked.
proc pick {ranked count {per_family 2}} {
    set picked {}
    set seen [dict create]
    foreach entry $ranked {
        set candidate [lindex $entry 1]
        set key [family $candidate]
        if {[dict exists $seen $key] && [dict get $seen $key] >= $per_family} { continue }
        dict incr seen $key
        lappend picked $entry
        if {[llength $picked] >= $count} { break }
    }
    return $picked
}

proc simulate_and_rank {stage entries} {
    set candidates [lmap entry $entries {lindex $entry 1}]
    set guesses [dict create]
    set position 0
    foreach entry $entries {
        set predicted [lindex $entry 2]
        foreach corner {tt ss ff} {
            if {[dict exists $predicted hot_$corner]} {
                dict set guesses $position $corner [dict get $predicted hot_$corner]
            }
        }
        incr position
    }
    set results [simulate $stage $candidates {tt ss ff} $guesses]
    set ranked {}
    set refused 0
    set position 0
    foreach candidate $candidates {
        set figures [evaluate $candidate [dict get $results $position]]
        incr position
        if {$figures eq {}} {
            incr refused
            continue
        }
        lappend ranked [list [dict get $figures score] $candidate $figures $stage]
    }
    return [list [lsort -real -index 0 $ranked] $refused]
}

# ---- Stage 3: width and order around the best -------------------------------------

proc scaled {candidate factor} {
    set cells [lmap cell [dict get $candidate cells] {
        lassign $cell l fw w
        list $l $fw [expr {$w * $factor}]
    }]
    dict set candidate cells $cells
    return $candidate
}

proc refinements {entries} {
    set variants {}
    foreach entry $entries {
        set candidate [lindex $entry 1]
        set figures [lindex $entry 2]
        foreach shift {-0.1 -0.05 0.05 0.1} {
            lappend variants [list 0 [scaled $candidate [expr {exp($shift)}]] \
                [dict create hot_tt [dict get $figures v_tt] hot_ss [dict get $figures v_ss] hot_ff [dict get $figures v_ff]]]
        }
        set cells [dict get $candidate cells]
        if {[llength [lsort -unique $cells]] > 1} {
            set reversed $candidate
            dict set reversed cells [lreverse $cells]
            lappend variants [list 0 $reversed \
                [dict create hot_tt [dict get $figures v_tt] hot_ss [dict get $figures v_ss] hot_ff [dict get $figures v_ff]]]
        }
    }
    return $variants
}

# ---- Stage 4: mismatch of the finalists ---------------------------------------------

# Each sample is one deck with its own named seed, built of units as in the
# schematic (leak_units for the leaker, 12 per cell), so that the kit draws
# length and width once per unit as it will in sign-off.
proc mismatch {entries} {
    global output samples mismatch_seed leak_units
    set folder [file join $output mismatch]
    file mkdir $folder
    spice_init $folder
    set decks {}
    set finalist 0
    foreach entry $entries {
        set candidate [lindex $entry 1]
        set guess [dict get [lindex $entry 2] v_tt]
        for {set sample 0} {$sample < $samples} {incr sample} {
            set deck [file join $folder f${finalist}_$sample.sp]
            set lines [list [header "stack mismatch" tt _mismatch] \
                ".option seed=[expr {$mismatch_seed + $sample}]" \
                [circuit $candidate tt $guess $leak_units 12] \
                ".control" "set num_threads=1" "set wr_vecnames" "option temp=27" "op" \
                "wrdata f${finalist}_$sample.txt v(vrefc) v(vref) i(v.xcore.vleak)" ".endc" ".end"]
            set handle [open $deck w]
            puts $handle [join $lines \n]
            close $handle
            lappend decks $deck
        }
        incr finalist
    }
    run_decks $decks

    set summaries {}
    set finalist 0
    foreach entry $entries {
        set vrefc {}
        set vref {}
        set refused 0
        for {set sample 0} {$sample < $samples} {incr sample} {
            set base [file join $folder f${finalist}_$sample]
            if {[string match "*Transient op started*" [read_text $base.log]]
                || [catch {measure::read_table $base.txt} table]
                || [lindex [dict get $table i(v.xcore.vleak)] 0] < 1e-12} {
                incr refused
                continue
            }
            lappend vrefc [lindex [dict get $table v(vrefc)] 0]
            lappend vref [lindex [dict get $table v(vref)] 0]
        }
        lappend summaries [list [lindex $entry 1] [spread $vrefc] [spread $vref] $refused]
        incr finalist
    }
    return $summaries
}

# Mean and sample sigma in percent of the mean.
proc spread {values} {
    set n [llength $values]
    if {$n < 2} { return {0 0} }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    return [list $mean [expr {100 * sqrt($sum / ($n - 1)) / $mean}]]
}

# ---- Tables ---------------------------------------------------------------------------

set columns {
    v_tt v_ss v_ff vref_tt tc_tt tc_ss tc_ff ratio vmax vmin
    leak_tt leak_ss leak_ff core_tt core_ss core_ff bias_tt sigma_est score
}

proc write_table {path ranked} {
    global columns
    set handle [open $path w]
    puts $handle [join [concat {name stage leaker stack} $columns] \t]
    set index 0
    foreach entry $ranked {
        lassign $entry score candidate figures stage
        incr index
        set row [list [format C%03d $index] $stage [join [format_cell [dict get $candidate leak]] /] \
            [describe_cells [dict get $candidate cells]]]
        foreach column $columns {
            lappend row [format %.6g [dict get $figures $column]]
        }
        puts $handle [join $row \t]
    }
    close $handle
}

proc write_mismatch {path summaries ranked} {
    global samples
    set handle [open $path w]
    puts $handle [join {name stack samples refused vrefc_mean vrefc_sigma_pct vref_mean vref_sigma_pct} \t]
    foreach summary $summaries {
        lassign $summary candidate core buffered refused
        set index [lsearch -exact [lmap entry $ranked {lindex $entry 1}] $candidate]
        puts $handle [join [list [format C%03d [expr {$index + 1}]] \
            [describe_cells [dict get $candidate cells]] $samples $refused \
            [format %.5f [lindex $core 0]] [format %.3f [lindex $core 1]] \
            [format %.5f [lindex $buffered 0]] [format %.3f [lindex $buffered 1]]] \t]
    }
    close $handle
}

# ---- Search ---------------------------------------------------------------------------

proc main {} {
    global output
    set start [clock seconds]
    set leakers [size_leakers]
    lassign [uniform_stacks $leakers] uniforms trials placed
    set predicted [predict $uniforms]

    lassign [simulate_and_rank mixed [pick $predicted 200]] mixed refused_mixed
    set best [lsort -real -index 0 [concat $uniforms $mixed]]
    lassign [simulate_and_rank refined [refinements [pick $best 16 1]]] refined refused_refined
    set ranked [lsort -real -index 0 [concat $best $refined]]
    write_table [file join $output table.txt] $ranked

    set summaries [mismatch [pick $ranked 5 1]]
    write_mismatch [file join $output mismatch.txt] $summaries $ranked

    set handle [open [file join $output summary.txt] w]
    puts $handle "leaker kinds          [llength $leakers]"
    puts $handle "cell kinds            [llength [cell_kinds]]"
    puts $handle "uniform trials        $trials"
    puts $handle "uniform stacks        $placed"
    puts $handle "two-kind predicted    [llength $predicted]"
    puts $handle "two-kind simulated    [expr {[llength $mixed] + $refused_mixed}]"
    puts $handle "refinements           [expr {[llength $refined] + $refused_refined}]"
    puts $handle "refused               [expr {$placed - [llength $uniforms] + $refused_mixed + $refused_refined}]"
    puts $handle "decks                 [llength [glob -directory $output */*.sp]]"
    puts $handle "run time (s)          [expr {[clock seconds] - $start}]"
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "stack_search.tcl"} {
    main
}
