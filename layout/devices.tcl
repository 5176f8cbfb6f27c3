# ------------------------------------------------------------------------------
# devices.tcl : unit fingers, ties, trunks and labels in Magic
# ------------------------------------------------------------------------------

# Every coordinate below is in nm on the 5 nm grid. Spacings are the kit's
# rules (Cnt, Gat, M1, M2, V1, V2, NW) with a few tens of nm to spare.

# The fingers are drawn here and not by the kit's generator (sg13_lv_nmos,
# sg13_lv_pmos), which has no dummy gates on the shared end diffusion and
# leaves each contact strip on its own Metal1, with no buses at fixed heights
# for the column trunks to tap.

namespace eval draw {
    variable rule
    array set rule {
        cont          160
        act_cont       70
        cont_gate     110
        pad           300
        pad_gate       70
        gate_end      180
        act_margin    400
        bus_gap       220
        strap_pitch   600
        trunk_pitch   600
        tie           300
        well_margin   400
        well_space   1850
        channel_edge 1000
        quiet_gap    1000
    }
}

# ---- Primitives ---------------------------------------------------------------

proc draw::grid {value} {
    if {$value % 5} {
        error "coordinate $value nm is off the 5 nm grid"
    }
    return [expr {$value / 5}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Magic dispatches on the command's own name, so label is called unqualified
# and this procedure has another name.
proc draw::name {text layer x1 y1 x2 y2 {port 0}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $text c $layer
    if {$port} {
        port make
    }
}

# Every cell is created in memory, so that no stale .mag file on Magic's
# search path is read back and drawn over.
proc draw::new_cell {name} {
    cellname create $name
    load $name -silent
}

# Via cuts are squares-grid layers with a 5 nm border, so a 200 nm square
# gives exactly one 190 nm cut.
proc draw::via {layer x y} {
    rect $layer [expr {$x - 100}] [expr {$y - 100}] [expr {$x + 100}] [expr {$y + 100}]
}

# ---- Via stacks ----------------------------------------------------------------

# Metal1 or Metal2 up to a Metal3 trunk. The Metal2 landing pad is long and
# low (760 by 200) to meet the 0.144 um2 minimum area between bands.
proc draw::stack {x y from} {
    rect m2 [expr {$x - 380}] [expr {$y - 100}] [expr {$x + 380}] [expr {$y + 100}]
    if {$from eq "m1"} {
        via via1 $x $y
    }
    via via2 $x $y
}

# Any metal up to any higher one, with square 400 nm pads on the way.
proc draw::up_stack {x y from to} {
    set levels {m1 m2 m3 m4 m5}
    set vias {via1 via2 via3 via4}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set level $first} {$level <= $last} {incr level} {
        rect [lindex $levels $level] [expr {$x - 200}] [expr {$y - 200}] \
            [expr {$x + 200}] [expr {$y + 200}]
    }
    for {set level $first} {$level < $last} {incr level} {
        via [lindex $vias $level] $x $y
    }
}

# ---- Unit of fingers ------------------------------------------------------------

# One row of nf fingers (width w, length l) on one diffusion, with a dummy
# gate at each end. Source bus (Metal1) below, gate bar and gate bus
# (Metal1) above, drain bus (Metal2) along the middle. Fingers under 300 nm
# get dogbone pads for their contacts. Each dummy shares the diffusion of
# the end region next to it and is tied to that region's net, gate included,
# so that LVS drops it. The dummies are as long as the fingers unless
# dummy_l is given. The cell's origin is the bottom of the source bus.
proc draw::unit {cell type w l nf {dummy_l ""}} {
    variable rule
    if {$dummy_l eq ""} {
        set dummy_l $l
    }
    foreach value [list $w $l $dummy_l] {
        if {$value % 10} {
            error "$cell: $value nm is no multiple of 10 nm"
        }
    }

    # Layers of the flavour
    if {$type eq "nmos"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }

    # Horizontal pitch
    set dogbone [expr {$w < $rule(pad)}]
    if {$dogbone} {
        set cont_gate [expr {$rule(pad_gate) + $rule(act_cont)}]
    } else {
        set cont_gate $rule(cont_gate)
    }
    set pitch [expr {$l + $rule(cont) + 2 * $cont_gate}]
    set dummy_pitch [expr {$dummy_l + $rule(cont) + 2 * $cont_gate}]
    set edge [expr {$rule(cont) / 2 + $rule(act_cont)}]
    set act_left $rule(act_margin)
    set regions [expr {$nf + 3}]
    set x [expr {$act_left + $edge}]
    for {set i 0} {$i < $regions} {incr i} {
        lappend xr $x
        incr x [expr {$i == 0 || $i == $regions - 2 ? $dummy_pitch : $pitch}]
    }
    set act_right [expr {[lindex $xr end] + $edge}]
    set width [expr {$act_right + $rule(act_margin)}]

    # Vertical bands
    set act_low 550
    set half_pad [expr {$rule(pad) / 2}]
    if {$dogbone} {
        set chan_low [expr {$act_low + $half_pad - $w / 2}]
        set act_high [expr {$act_low + $rule(pad)}]
    } else {
        set chan_low $act_low
        set act_high [expr {$act_low + $w}]
    }
    set chan_high [expr {$chan_low + $w}]
    set y_drain [expr {($act_low + $act_high) / 2}]
    set bar_low [expr {$act_high + 220}]
    set bar_high [expr {$act_high + 520}]
    set gbus_low [expr {$act_high + 240}]
    set gbus_high [expr {$act_high + 500}]
    set height $bar_high
    set bus_left [expr {$act_left - 150}]
    set bus_right [expr {$act_right + 150}]

    # Nets of the regions: 1 is a source, then drain and source in turn
    for {set i 1} {$i <= $nf + 1} {incr i} {
        lappend role [expr {$i % 2 ? "s" : "d"}]
    }
    set role [linsert $role 0 [lindex $role 0]]
    lappend role [lindex $role end]

    new_cell $cell
    if {$type eq "pmos"} {
        rect nwell 0 0 $width $height
    }

    # Diffusion and contacts
    rect $diff $act_left $chan_low $act_right $chan_high
    if {$dogbone} {
        foreach x $xr {
            rect $diff [expr {$x - $half_pad}] $act_low [expr {$x + $half_pad}] $act_high
        }
    }
    foreach x $xr {
        rect $contact [expr {$x - 80}] [expr {$act_low + $rule(act_cont)}] \
            [expr {$x + 80}] [expr {$act_high - $rule(act_cont)}]
    }

    # Gates, gate bar and its contacts
    set half_l [expr {$l / 2}]
    for {set j 1} {$j <= $nf} {incr j} {
        set xg [expr {[lindex $xr $j] + $pitch / 2}]
        rect poly [expr {$xg - $half_l}] [expr {$chan_low - $rule(gate_end)}] \
            [expr {$xg + $half_l}] $bar_high
    }
    set bar_left [expr {[lindex $xr 1] + $pitch / 2 - $half_l}]
    set bar_right [expr {[lindex $xr $nf] + $pitch / 2 + $half_l}]
    if {$bar_right - $bar_left < $rule(pad)} {
        set middle [expr {($bar_left + $bar_right) / 2}]
        set bar_left [expr {$middle - $half_pad}]
        set bar_right [expr {$middle + $half_pad}]
    }
    rect poly $bar_left $bar_low $bar_right $bar_high
    rect m1 $bus_left $gbus_low $bus_right $gbus_high
    rect pc [expr {$bar_left + 70}] [expr {$bar_low + 70}] \
        [expr {$bar_right - 70}] [expr {$bar_high - 70}]

    # Dummy gates with their contact pads in the source band
    set half_dummy [expr {$dummy_l / 2}]
    set pad_half [expr {max($half_dummy, $half_pad)}]
    set dummies [list [expr {[lindex $xr 0] + $dummy_pitch / 2}] \
                     [expr {[lindex $xr end-1] + $dummy_pitch / 2}]]
    foreach xg $dummies {
        rect poly [expr {$xg - $half_dummy}] 0 [expr {$xg + $half_dummy}] \
            [expr {$chan_high + $rule(gate_end)}]
        rect poly [expr {$xg - $pad_half}] 0 [expr {$xg + $pad_half}] 300
        rect pc [expr {$xg - 80}] 70 [expr {$xg + 80}] 230
    }

    # Source and drain stubs. Drain stubs are widened and lengthened to the
    # 0.09 um2 minimum area of Metal1, since they carry no bus.
    set drain_low 490
    set drain_high [expr {$act_high + 40}]
    for {set i 0} {$i < $regions} {incr i} {
        set x [lindex $xr $i]
        if {[lindex $role $i] eq "s"} {
            rect m1 [expr {$x - 80}] 0 [expr {$x + 80}] [expr {$act_high - 20}]
        } else {
            rect m1 [expr {$x - 120}] $drain_low [expr {$x + 120}] $drain_high
            via via1 $x $y_drain
        }
    }

    # Source bus, cut short of a dummy tied to the drain
    set sbus_right $bus_right
    if {[lindex $role end] eq "d"} {
        set xg [lindex $dummies 1]
        set sbus_right [expr {$xg - $pad_half - $rule(bus_gap)}]
        rect m1 [expr {$xg - $pad_half}] 0 [expr {$xg + $pad_half}] 300
        rect m2 [expr {$xg - 150}] 0 [expr {$xg + 150}] [expr {$y_drain + 150}]
        via via1 $xg 150
    }
    rect m1 $bus_left 0 $sbus_right 300

    # Drain bus
    rect m2 $bus_left [expr {$y_drain - 150}] $bus_right [expr {$y_drain + 150}]

    # Where trunk taps may land
    set tap_right [expr {$bus_right - 150}]
    set source_right [expr {$sbus_right - 150}]
    if {[lindex $role end] eq "d"} {
        set source_right [expr {min($source_right, [lindex $dummies 1] - 150 - 210 - 380)}]
    }
    return [dict create width $width height $height \
                y_source 150 y_drain $y_drain y_gate [expr {($gbus_low + $gbus_high) / 2}] \
                source_taps [list [expr {$bus_left + 150}] $source_right] \
                taps [list [expr {$bus_left + 150}] $tap_right] \
                channel [list $chan_low $chan_high]]
}

# ---- Ties ---------------------------------------------------------------------

# A strip or column of substrate (psd) or well (nsd) tie with its Metal1.
proc draw::tie {type x1 y1 x2 y2} {
    if {$type eq "nmos"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 70}] [expr {$y1 + 70}] [expr {$x2 - 70}] [expr {$y2 - 70}]
    rect m1 [expr {$x1 + 20}] [expr {$y1 + 20}] [expr {$x2 - 20}] [expr {$y2 - 20}]
}

# ---- Blocks -------------------------------------------------------------------

# Trunk offsets from the centre of a column, one pitch apart in the order
# of nets. A quiet net keeps an empty pitch on either side, to hold its
# sidewall coupling down.
proc draw::trunk_offsets {nets quiet} {
    variable rule
    set slots {}
    set slot 0
    set previous 0
    foreach net $nets {
        set is_quiet [expr {$net in $quiet}]
        if {[llength $slots]} {
            incr slot [expr {$is_quiet || $previous ? 2 : 1}]
        }
        lappend slots $slot
        set previous $is_quiet
    }
    set span [expr {[lindex $slots end] * $rule(trunk_pitch)}]
    set offsets {}
    foreach net $nets slot $slots {
        lappend offsets $net [expr {$slot * $rule(trunk_pitch) - $span / 2}]
    }
    return $offsets
}

# Nets of one column in trunk order, sources first so that short source
# buses reach theirs, the bulk last
proc draw::column_nets {units bulk} {
    set nets {}
    foreach terminal {s d g} {
        foreach unit $units {
            if {$unit ne "" && [dict get $unit $terminal] ni $nets} {
                lappend nets [dict get $unit $terminal]
            }
        }
    }
    if {$bulk ni $nets} {
        lappend nets $bulk
    }
    return $nets
}

# Trunk offsets of a column of units. Quiet nets are tried inside the
# column, from its middle outwards, off the bulk and off the trunks of the
# next columns, spaced where every unit still reaches its trunks. The plain
# order comes last. Empty if no order fits.
proc draw::column_offsets {units bulk quiet} {
    set units [lsearch -all -inline -not -exact $units ""]
    set width [tcl::mathfunc::max {*}[lmap unit $units {dict get $unit geometry width}]]
    set nets [column_nets $units $bulk]
    set held [lmap net $nets {expr {$net in $quiet ? $net : [continue]}}]
    set rest [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]
    set orders {}
    if {[llength $held]} {
        set middle [expr {[llength $rest] / 2}]
        for {set step 0} {$step < [llength $rest]} {incr step} {
            foreach at [list [expr {$middle - $step}] [expr {$middle + $step}]] {
                if {$at < 1 || $at >= [llength $rest] || $bulk in [lrange $rest $at-1 $at]} continue
                set order [linsert $rest $at {*}$held]
                if {$order ni $orders} {
                    lappend orders $order
                }
            }
        }
    }
    set candidates {}
    foreach spaced [list $quiet {}] {
        foreach order $orders {
            lappend candidates $order $spaced
        }
    }
    lappend candidates $nets {}
    foreach {order spaced} $candidates {
        set offsets [trunk_offsets $order $spaced]
        set fits 1
        foreach unit $units {
            set geometry [dict get $unit geometry]
            set shift [expr {($width - [dict get $geometry width]) / 2}]
            foreach {terminal span} {s source_taps g taps d taps} {
                set x [expr {$width / 2 + [dict get $offsets [dict get $unit $terminal]] - $shift}]
                lassign [dict get $geometry $span] low high
                if {$x < $low + 10 || $x > $high - 10} {
                    set fits 0
                }
            }
        }
        if {$fits} {
            return $offsets
        }
    }
    return {}
}

# Rows of units (bottom row first, "" for an empty slot) between tie strips,
# closed by tie columns into a guard ring. Every column carries one Metal3
# trunk per net over its centre, tapped wherever a bus of that net passes.
# A unit is a dict of its cell, its geometry and its nets s, d and g. With
# outline_only set nothing is drawn. Narrow units need a column gap, since
# the trunk pads of neighbouring columns would otherwise come closer than
# the Metal2 space. Quiet nets get spaced trunks. In a PMOS block a row that
# holds a quiet gate gets extra room above it, since its gate bus would
# otherwise run 220 nm from the supply's tie strip.
proc draw::block {type bulk rows x0 y0 {outline_only 0} {column_gap 0} {quiet {}}} {
    variable rule
    set columns 0
    set units 0
    foreach row $rows {
        set columns [expr {max($columns, [llength $row])}]
        incr units [llength [lsearch -all -not -exact $row ""]]
    }
    if {$units == 0} {
        return [dict create x1 $x0 y1 $y0 x2 $x0 y2 $y0 trunks {} centres {}]
    }

    # Column widths and row heights
    set widths [lrepeat $columns 0]
    set heights {}
    foreach row $rows {
        set height 0
        set gap 0
        set c 0
        foreach unit $row {
            if {$unit ne ""} {
                set geometry [dict get $unit geometry]
                lset widths $c [expr {max([lindex $widths $c], [dict get $geometry width])}]
                set height [expr {max($height, [dict get $geometry height])}]
                if {$type eq "pmos" && [dict get $unit g] in $quiet} {
                    set gap $rule(quiet_gap)
                }
            }
            incr c
        }
        lappend heights [expr {$height + $gap}]
    }

    # Column and row edges
    set x [expr {$x0 + 500}]
    foreach width $widths {
        lappend lefts $x
        incr x [expr {$width + $column_gap}]
    }
    set right_tie [expr {$x - $column_gap + 200}]
    set x1 $x0
    set x2 [expr {$right_tie + $rule(tie)}]
    set y $y0
    foreach height $heights {
        lappend ties $y
        lappend bases [expr {$y + 500}]
        set y [expr {$y + 680 + $height}]
    }
    lappend ties $y
    set y1 $y0
    set y2 [expr {$y + $rule(tie)}]
    if {$outline_only} {
        return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 trunks {} centres {}]
    }

    # Well
    if {$type eq "pmos"} {
        set margin $rule(well_margin)
        rect nwell [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]
    }

    # Ties and ring
    foreach y $ties {
        tie $type $x1 $y $x2 [expr {$y + $rule(tie)}]
    }
    tie $type $x1 $y1 [expr {$x1 + $rule(tie)}] $y2
    tie $type $right_tie $y1 $x2 $y2

    # Trunks
    set trunks {}
    for {set c 0} {$c < $columns} {incr c} {
        set column [lmap row $rows {lindex $row $c}]
        set offsets [column_offsets $column $bulk $quiet]
        if {$offsets eq ""} {
            set offsets [trunk_offsets [column_nets $column $bulk] {}]
        }
        set centre [expr {[lindex $lefts $c] + [lindex $widths $c] / 2}]
        set column_trunks {}
        foreach {net offset} $offsets {
            set xt [expr {$centre + $offset}]
            set xt [expr {$xt - $xt % 10}]
            dict set column_trunks $net $xt
            lappend trunks $net $xt
            rect m3 [expr {$xt - 150}] $y1 [expr {$xt + 150}] $y2
        }
        lappend column_map $column_trunks
    }

    # Units and their taps
    set centres {}
    set r 0
    foreach row $rows {
        set c 0
        foreach unit $row {
            if {$unit ne ""} {
                set geometry [dict get $unit geometry]
                set ux [expr {[lindex $lefts $c] + ([lindex $widths $c] - [dict get $geometry width]) / 2}]
                set ux [expr {$ux - $ux % 10}]
                set uy [lindex $bases $r]
                box values [grid $ux] [grid $uy] [grid $ux] [grid $uy]
                getcell [dict get $unit cell] child 0 0 parent [grid $ux] [grid $uy]
                lassign [dict get $geometry channel] low high
                lappend centres [dict get $unit group] \
                    [expr {$ux + [dict get $geometry width] / 2}] [expr {$uy + ($low + $high) / 2}]
                set column_trunks [lindex $column_map $c]
                foreach {terminal band span from} {
                    s y_source source_taps m1
                    g y_gate   taps        m1
                    d y_drain  taps        m2
                } {
                    set xt [dict get $column_trunks [dict get $unit $terminal]]
                    lassign [dict get $geometry $span] low high
                    if {$xt - $ux < $low || $xt - $ux > $high} {
                        error "[dict get $unit cell]: trunk of [dict get $unit $terminal] at $xt nm misses its bus"
                    }
                    stack $xt [expr {$uy + [dict get $geometry $band]}] $from
                }
            }
            incr c
        }
        incr r
    }
    foreach column_trunks $column_map {
        set xt [dict get $column_trunks $bulk]
        foreach y $ties {
            stack $xt [expr {$y + $rule(tie) / 2}] m1
        }
    }

    return [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 trunks $trunks centres $centres]
}

# ---- Common centroid ----------------------------------------------------------

# Slots are numbered row by row from the bottom left, and slot k is the point
# mirror of slot count-1-k. Each group fills mirrored pairs in turn, so every
# group has its centroid at the centre of the array. Empty pairs go to the
# outer rows. Only a group with an odd unit count can take the centre slot.
proc draw::centroid_order {groups units slots} {
    set empty $slots
    foreach count $units {
        incr empty -$count
    }
    if {$empty < 0} {
        error "centroid: $slots slots for more units"
    }
    set order [lrepeat $slots ""]
    set odd {}
    foreach group $groups count $units {
        if {$count % 2} {
            lappend odd $group
        }
    }
    if {[llength $odd] + $empty % 2 > $slots % 2} {
        error "centroid: groups $odd have odd unit counts, no common centre"
    }
    if {[llength $odd] == 1} {
        lset order [expr {$slots / 2}] [lindex $odd 0]
    }

    # Pair tokens, empty pairs first, then groups in turn
    set tokens [lrepeat [expr {$empty / 2}] ""]
    set left [lmap count $units {expr {$count / 2}}]
    set remaining [expr {($slots - $empty) / 2}]
    for {set pass 0} {$remaining > 0 && $pass < $slots} {incr pass} {
        for {set i 0} {$i < [llength $groups]} {incr i} {
            if {[lindex $left $i] > 0} {
                lappend tokens [lindex $groups $i]
                lset left $i [expr {[lindex $left $i] - 1}]
                incr remaining -1
            }
        }
    }
    set k 0
    foreach token $tokens {
        lset order $k $token
        lset order [expr {$slots - 1 - $k}] $token
        incr k
    }
    return $order
}

# ---- Capacitors ---------------------------------------------------------------

# A cap_cmim of w by l um is drawn with its bottom plate 0.6 um beyond the
# MIM on every side. The bottom plate is reached through a via stack in that
# margin. The top plate leaves on a TopMetal1 tab for an island of Metal5
# right of the plate, where TopVia1 and a via stack come down. Both stacks
# end on Metal3 near the edge that faces the channel (side up or down).
# Returns the outline and the stack points, relative to the lower left
# corner of the bottom plate.
proc draw::capacitor_outline {w l side} {
    set plate_width [expr {int(round($w * 1000)) + 1200}]
    set plate_height [expr {int(round($l * 1000)) + 1200}]
    if {$side eq "up"} {
        set yb [expr {$plate_height - 300}]
        set yt [expr {$plate_height - 3000}]
    } else {
        set yb 300
        set yt 3000
    }
    return [dict create width [expr {$plate_width + 2600}] height $plate_height \
                plate $plate_width island [expr {$plate_width + 1400}] \
                top [list [expr {$plate_width + 2200}] $yt] \
                bottom [list [expr {$plate_width - 300}] $yb]]
}

proc draw::capacitor {name w l x y side} {
    set outline [capacitor_outline $w $l $side]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    select cell $name
    lassign [lmap value [select bbox] {expr {$value * 5}}] x1 y1 x2 y2
    if {$x2 - $x1 != [dict get $outline plate] || $y2 - $y1 != [dict get $outline height]} {
        error "$name: plate of [expr {$x2 - $x1}] by [expr {$y2 - $y1}] nm, not as its outline"
    }

    lassign [dict get $outline bottom] xb yb
    up_stack [expr {$x1 + $xb}] [expr {$y1 + $yb}] m3 m5

    lassign [dict get $outline top] xt yt
    set xt [expr {$x1 + $xt}]
    set yt [expr {$y1 + $yt}]
    set island [expr {$x1 + [dict get $outline island]}]
    rect m6 [expr {$x2 - 1500}] [expr {$yt - 820}] [expr {$island + 820}] [expr {$yt + 820}]
    rect m5 [expr {$island - 400}] [expr {$yt - 400}] [expr {$island + 1200}] [expr {$yt + 400}]
    rect via5 [expr {$island - 310}] [expr {$yt - 310}] [expr {$island + 310}] [expr {$yt + 310}]
    up_stack $xt $yt m3 m5
}

# ---- Layered channel ------------------------------------------------------------

# Metal4 straps, one per net, on tracks from y_low upwards. Trunks from below
# rise on Metal3 to their strap. Trunks from above end in a Metal3 to Metal5
# stack just under the upper blocks and come down on Metal5. The two
# directions never share a layer, so any strap order is legal and no trunk
# is bent. An entry is {net x side end}, with end the y where its Metal3
# stops.
proc draw::channel_height {count} {
    variable rule
    return [expr {2 * $rule(channel_edge) + $count * $rule(strap_pitch)}]
}

# Straps that do not overlap share a track, by the left-edge rule. Nets
# reached only from above take the highest free track, the others the
# lowest. A quiet net keeps the tracks on either side free along its
# length, so that no other strap runs beside it, and no loud net takes the
# track beyond those. Returns the track of each net and the track count.
proc draw::channel_plan {entries quiet {loud {}}} {
    set gap 600
    set spans {}
    set xs {}
    set sides {}
    foreach entry $entries {
        lassign $entry net x side
        dict lappend xs $net $x
        dict lappend sides $net $side
    }
    dict for {net list} $xs {
        set x1 [expr {[tcl::mathfunc::min {*}$list] - 380}]
        set x2 [expr {[tcl::mathfunc::max {*}$list] + 380}]
        lappend spans [list $net $x1 $x2 [expr {[lsort -unique [dict get $sides $net]] eq "above"}]]
    }

    set occupied {}
    set tracks {}
    set straps {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net x1 x2 high
        set is_quiet [expr {$net in $quiet}]
        set is_loud [expr {$net in $loud}]
        set count [llength $occupied]
        set candidates {}
        for {set k 0} {$k < $count} {incr k} {
            lappend candidates $k
        }
        if {$high} {
            set candidates [lreverse $candidates]
        }
        lappend candidates $count [expr {$count + 1}] [expr {$count + 2}]
        foreach k $candidates {
            set free 1
            set checks [list $k [expr {$x1 - $gap}] [expr {$x2 + $gap}]]
            if {$is_quiet} {
                lappend checks [expr {$k - 1}] $x1 $x2 [expr {$k + 1}] $x1 $x2
            }
            foreach {track low high} $checks {
                if {$track < 0 || $track >= [llength $occupied]} continue
                foreach interval [lindex $occupied $track] {
                    lassign $interval a b
                    if {$a < $high && $low < $b} {
                        set free 0
                    }
                }
            }
            foreach strap $straps {
                lassign $strap other track a b
                if {abs($track - $k) == 2 && $a < $x2 && $x1 < $b
                    && (($is_quiet && $other in $loud) || ($is_loud && $other in $quiet))} {
                    set free 0
                }
            }
            if {$free} break
        }
        while {[llength $occupied] <= $k + $is_quiet} {
            lappend occupied {}
        }
        lset occupied $k [concat [lindex $occupied $k] [list [list $x1 $x2]]]
        lappend straps [list $net $k $x1 $x2]
        if {$is_quiet} {
            foreach track [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {$track >= 0} {
                    lset occupied $track [concat [lindex $occupied $track] [list [list $x1 $x2]]]
                }
            }
        }
        dict set tracks $net $k
    }
    return [dict create tracks $tracks count [llength $occupied]]
}

proc draw::channel {y_low entries plan} {
    variable rule
    set y_high [expr {$y_low + [channel_height [dict get $plan count]]}]
    set y_stack [expr {$y_high - 400}]

    set straps {}
    dict for {net k} [dict get $plan tracks] {
        set y [expr {$y_low + $rule(channel_edge) + $k * $rule(strap_pitch) + 150}]
        set xs {}
        foreach entry $entries {
            lassign $entry name x side end
            if {$name ne $net} continue
            lappend xs $x
            if {$side eq "below"} {
                rect m3 [expr {$x - 150}] $end [expr {$x + 150}] [expr {$y + 150}]
                via via3 $x $y
            } else {
                rect m3 [expr {$x - 150}] [expr {$y_stack - 250}] [expr {$x + 150}] $end
                rect m4 [expr {$x - 150}] [expr {$y_stack - 250}] [expr {$x + 150}] [expr {$y_stack + 250}]
                via via3 $x $y_stack
                via via4 $x $y_stack
                rect m5 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] [expr {$y_stack + 150}]
                via via4 $x $y
            }
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 380}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 380}]
        rect m4 $x1 [expr {$y - 150}] $x2 [expr {$y + 150}]
        dict set straps $net [list $y $x1 $x2]
    }
    return [dict create y_high $y_high straps $straps]
}

# ---- Device groups ------------------------------------------------------------------
# The generators keep their device groups in the global dict groups.

proc groups_at {place} {
    global groups
    set found {}
    dict for {group info} $groups {
        if {[dict get $info place] eq $place} {
            lappend found $group
        }
    }
    return $found
}

proc unit_of {group} {
    global groups
    return [dict get $groups $group unit]
}

# ---- Output folder and units -------------------------------------------------------

if {[info exists env(LAYOUT_DIR)]} {
    set out_dir [file normalize $env(LAYOUT_DIR)]
} else {
    set out_dir [file normalize build/layout]
}

proc nm {um} {
    return [expr {int(round($um * 1000))}]
}
