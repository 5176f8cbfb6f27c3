# ------------------------------------------------------------------------------
# vref_core.tcl : leakage core layout, drawn from its device table
# ------------------------------------------------------------------------------

# ---- Devices --------------------------------------------------------------------
# One line per device group of xschem/vref_core.sch. Finger width and length
# in um, fingers per unit (ng) and units (the instance count of the group).
# Place: stack (units interdigitated about one centre), leaker (split in two
# mirrored rows about the same centre), pside and nside (single rows beside
# the array).
#    group    type  w      l      ng  units  drain  gate   source place
set devices {
    {MLEAK    pmos  0.5    0.13  162    16   LEAK   VDD    VDD    leaker}
    {MCAS     pmos  5.0    2.0     4     1   VREFC  KICK   LEAK   pside}
    {MCELL4   nmos  0.3    0.2    56    12   VREFC  VREFC  CELL3  stack}
    {MCELL3   nmos  0.3    0.2    56    12   CELL3  CELL3  CELL2  stack}
    {MCELL2   nmos  0.2    0.16  185    12   CELL2  CELL2  CELL1  stack}
    {MCELL1   nmos  0.2    0.16  185    12   CELL1  CELL1  VSS    stack}
    {MBIAS    pmos  1.0    2.0     1     1   VBP    VBP    VDD    pside}
    {MSHIFT   pmos  4.0    1.0     1     1   KICK   KICK   VBP    pside}
    {MNCAS    nmos  1.0    1.0     1     1   KICK   VREFC  MID    nside}
    {MMIRROR  nmos  0.81   4.0     1     1   MID    CELL2  VSS    nside}
}

# MIM capacitors, width and length in um
#    name     w   l   top    bottom
set capacitors {
    {CFILTER  30  30  VREFC  VSS}
    {CKICK    14  14  KICK   VDD}
    {CBIAS    26  26  VBP    VDD}
}

set ports     {VDD VSS VREFC VBP KICK}
set cell_name vref_core

# The core's node takes the strap next to the ground strap, away from the
# straps that follow the supply, and spaced trunks in the side rows.
set quiet  {VREFC}
set shield VSS

# ---- Setup ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# ---- Unit cells ------------------------------------------------------------------

units internal
drc off
draw::new_cell $cell_name

set unit_cells {}
foreach entry $devices {
    lassign $entry group type width length fingers count drain gate source place
    set key "${type}_w[nm $width]_l[nm $length]_f$fingers"
    if {![dict exists $unit_cells $key]} {
        set cell "${cell_name}_$key"
        set geometry [draw::unit $cell $type [nm $width] [nm $length] $fingers]
        dict set unit_cells $key [dict create cell $cell geometry $geometry]
    }
    set unit [dict merge [dict get $unit_cells $key] \
                  [dict create group $group s $source d $drain g $gate]]
    dict set groups $group [dict create type $type count $count place $place unit $unit]
}

# ---- Rows of the blocks ---------------------------------------------------------

proc stack_rows {columns} {
    global groups
    set names [lsort [groups_at stack]]
    set counts [lmap group $names {dict get $groups $group count}]
    set total [tcl::mathop::+ {*}$counts]
    set rows [expr {($total + $columns - 1) / $columns}]
    set order [draw::centroid_order $names $counts [expr {$rows * $columns}]]
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            set group [lindex $order [expr {$r * $columns + $c}]]
            lappend row [expr {$group eq "" ? "" : [unit_of $group]}]
        }
        lappend result $row
    }
    return [list $result $order]
}

proc side_row {place} {
    return [list [lmap group [groups_at $place] {unit_of $group}]]
}

# Half of the leaker's units in a row above the stack and half in the mirror
# image below it, so the leaker shares the stack's centre.
set leaker_group [lindex [groups_at leaker] 0]
set leaker_count [dict get $groups $leaker_group count]
if {$leaker_count % 2} {
    error "leaker: $leaker_count units cannot be split about the centre"
}
set leaker_rows [list [lrepeat [expr {$leaker_count / 2}] [unit_of $leaker_group]]]

# ---- Floorplan --------------------------------------------------------------------

# Bottom to top: leaker row (mirrored), channel, stack, channel, leaker row.
# Risers on the far left join the two channels. The pside row sits beside
# the upper leaker row, the nside row and the capacitors right of the stack,
# the capacitors in one row under the nside row in table order. All in nm.
set nets {}
foreach net [concat {*}[lmap entry $devices {lrange $entry 6 8}] \
                   {*}[lmap entry $capacitors {lrange $entry 3 4}]] {
    if {$net ni $nets} {
        lappend nets $net
    }
}
set margin         1000
set well           $draw::rule(well_margin)
set strap_pitch    $draw::rule(strap_pitch)
set channel_height [expr {2 * $margin + [llength $nets] * $strap_pitch}]
set riser_width    [expr {4 * $strap_pitch}]                  ;# leaker nets
set island_offset  [expr {$margin + 400}]
set cap_extra      [expr {$island_offset + 1200}]

proc size {outline} {
    list [expr {[dict get $outline x2] - [dict get $outline x1]}] \
         [expr {[dict get $outline y2] - [dict get $outline y1]}]
}
lassign [size [draw::block pmos VDD $leaker_rows 0 0 1]] leaker_width leaker_height
lassign [size [draw::block pmos VDD [side_row pside] 0 0 1]] pside_width pside_height
lassign [size [draw::block nmos VSS [side_row nside] 0 0 1]] nside_width nside_height
set cap_width [expr {-$margin}]
foreach entry $capacitors {
    incr cap_width [expr {[nm [lindex $entry 1]] + 1200 + $cap_extra + $margin}]
}
set right_width [expr {max($nside_width, $cap_width)}]

# The stack's column count gives the smallest floorplan.
set best {}
for {set columns 1} {$columns <= 8} {incr columns} {
    if {[catch {stack_rows $columns} result]} {
        continue
    }
    lassign [size [draw::block nmos VSS [lindex $result 0] 0 0 1]] width height
    set half [expr {max($width, $leaker_width + 2 * $well) / 2}]
    set total_width [expr {max(2 * $half + $margin + $right_width,
                               $half + $leaker_width / 2 + 2 * $well + $margin + $pside_width)}]
    set total_height [expr {$height + 2 * ($leaker_height + 2 * $well + $channel_height)}]
    set area [expr {double($total_width) * $total_height}]
    if {$best eq "" || $area < [lindex $best 0]} {
        set best [list $area $columns]
    }
}
set columns [lindex $best 1]
lassign [stack_rows $columns] rows order
lassign [size [draw::block nmos VSS $rows 0 0 1]] stack_width stack_height
puts "layout: stack of [llength $rows] rows of $columns units, top row first"
for {set r [expr {[llength $rows] - 1}]} {$r >= 0} {incr r -1} {
    puts "layout:   [lrange $order [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]"
}

set left [expr {$riser_width + $margin + $well}]
set centre [expr {$left + max($stack_width, $leaker_width + 2 * $well) / 2}]
set centre [expr {$centre - $centre % 10}]
set stack_x [expr {$centre - $stack_width / 2}]
set stack_x [expr {$stack_x - $stack_x % 10}]
set stack_y [expr {$leaker_height + 2 * $well + $channel_height}]
set leaker_x [expr {$centre - $leaker_width / 2}]
set leaker_x [expr {$leaker_x - $leaker_x % 10}]
set lower_y [expr {$stack_y - $channel_height - $well}]
set upper_y [expr {$stack_y + $stack_height + $channel_height + $well}]
set pside_x [expr {$leaker_x + $leaker_width + 2 * $well + $margin}]
set right_x [expr {$stack_x + $stack_width + $margin}]
set nside_y [expr {$stack_y + $stack_height - $nside_height}]

# ---- Blocks -------------------------------------------------------------------

draw::new_cell ${cell_name}_leaker
set leaker [draw::block pmos VDD $leaker_rows 0 0]
load $cell_name -silent
box values [draw::grid $leaker_x] [draw::grid $upper_y] [draw::grid $leaker_x] [draw::grid $upper_y]
getcell ${cell_name}_leaker child 0 0 parent [draw::grid $leaker_x] [draw::grid $upper_y]
getcell ${cell_name}_leaker v child 0 0 parent [draw::grid $leaker_x] [draw::grid $lower_y]

set stack [draw::block nmos VSS $rows $stack_x $stack_y]
set pside [draw::block pmos VDD [side_row pside] $pside_x $upper_y 0 0 $quiet]
set nside [draw::block nmos VSS [side_row nside] $right_x $nside_y 0 0 $quiet]

# Centroids against the centre of the stack, in nm
set centre_y [expr {([dict get $stack y1] + [dict get $stack y2]) / 2}]
set sums {}
foreach {group x y} [dict get $stack centres] {
    dict lappend sums $group [list $x $y]
}
foreach {group x y} [dict get $leaker centres] {
    dict lappend sums $group [list [expr {$leaker_x + $x}] [expr {$upper_y + $y}]] \
        [list [expr {$leaker_x + $x}] [expr {$lower_y - $y}]]
}
dict for {group points} $sums {
    set dx [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / [llength $points] - $centre}]
    set dy [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / [llength $points] - $centre_y}]
    puts "layout: $group centroid off the centre by $dx, $dy nm"
}

# ---- Capacitors ----------------------------------------------------------------

# Bottom plate on Metal5 through a via stack in its margin. The top plate
# leaves on a TopMetal1 tab for an island of Metal5 beside the plate, where
# TopVia1 and a via stack bring it down to Metal3. Both stacks lie right of
# the nside row, so their trunks pass it. Each capacitor is placed right of
# the island of the one before.
set cap_trunks {}
set cap_top [expr {[dict get $nside y1] - 2 * $margin}]
set cap_x $right_x
foreach entry $capacitors {
    lassign $entry name width length top bottom
    set plate [expr {[nm $width] + 1200}]
    set cap_x [expr {max($cap_x, [dict get $nside x2] + $margin + 300 - $plate)}]
    set cap_y [expr {$cap_top - [nm $length] - 1200}]
    box values [draw::grid $cap_x] [draw::grid $cap_y] [draw::grid $cap_x] [draw::grid $cap_y]
    magic::gencell sg13g2::cap_cmim $name w $width l $length
    select cell $name
    lassign [lmap value [select bbox] {expr {$value * 5}}] x1 y1 x2 y2

    set xv [expr {$x2 - 300}]
    set yv [expr {$y2 - 300}]
    draw::up_stack $xv $yv m3 m5
    lappend cap_trunks $bottom $xv $yv

    set yt [expr {$y2 - 3000}]
    set island [expr {$x2 + $island_offset}]
    draw::rect m6 [expr {$x2 - 1500}] [expr {$yt - 820}] [expr {$island + 820}] [expr {$yt + 820}]
    draw::rect m5 [expr {$island - 400}] [expr {$yt - 400}] [expr {$island + 1200}] [expr {$yt + 400}]
    draw::rect via5 [expr {$island - 310}] [expr {$yt - 310}] [expr {$island + 310}] [expr {$yt + 310}]
    draw::up_stack [expr {$island + 800}] $yt m3 m5
    lappend cap_trunks $top [expr {$island + 800}] $yt
    set cap_x [expr {$island + 1200 + $margin}]
}

# ---- Channels -------------------------------------------------------------------

# Metal2 straps, one per net, joined to the Metal3 trunks that reach the
# channel from below and from above. A trunk from below must meet a lower
# strap than any other net's trunk from above at the same place, so the straps
# are sorted on those constraints. Quiet nets go just under the shield net,
# which lies under every net that also comes from above.
proc channel {y_low entries} {
    global margin strap_pitch quiet shield
    set nets {}
    foreach entry $entries {
        lassign $entry net x side
        if {$net ni $nets} {
            lappend nets $net
        }
        dict lappend sides $net $side
    }

    # Constraints and a stable topological order
    set after {}
    foreach net $nets {
        dict set after $net {}
    }
    foreach low $entries {
        lassign $low net_low x_low side_low
        if {$side_low ne "below"} continue
        foreach high $entries {
            lassign $high net_high x_high side_high
            if {$side_high ne "above" || $net_high eq $net_low} continue
            if {abs($x_low - $x_high) < $strap_pitch && $net_high ni [dict get $after $net_low]} {
                dict lappend after $net_low $net_high
            }
        }
    }
    set keyed {}
    foreach net $nets {
        set list [lsort -unique [dict get $sides $net]]
        if {$net in $quiet} {
            set rank 1
        } elseif {$net eq $shield} {
            set rank 2
        } else {
            set rank [expr {$list eq "below" ? 0 : $list eq "above" ? 4 : 3}]
        }
        lappend keyed [list $rank $net]
    }
    set pending [lmap pair [lsort -integer -index 0 [lsort -index 1 $keyed]] {lindex $pair 1}]
    set order {}
    for {set pass 0} {[llength $pending] > 0 && $pass <= [llength $nets]} {incr pass} {
        foreach net $pending {
            set blocked 0
            dict for {low highs} $after {
                if {$net in $highs && $low ni $order} {
                    set blocked 1
                }
            }
            if {!$blocked} {
                lappend order $net
                set pending [lsearch -all -inline -not -exact $pending $net]
                break
            }
        }
    }
    if {[llength $pending]} {
        error "channel at $y_low nm: trunks of $pending cross in every strap order"
    }

    # Straps, trunk ends and vias
    set straps {}
    set k 0
    foreach net $order {
        dict set straps $net [expr {$y_low + $margin + $k * $strap_pitch + 150}]
        incr k
    }
    puts "layout: straps from $y_low nm, bottom first: $order"
    foreach net $order {
        set y [dict get $straps $net]
        set xs {}
        foreach entry $entries {
            lassign $entry name x side end
            if {$name ne $net} continue
            lappend xs $x
            if {$side eq "below"} {
                draw::rect m3 [expr {$x - 150}] $end [expr {$x + 150}] [expr {$y + 150}]
            } else {
                draw::rect m3 [expr {$x - 150}] [expr {$y - 150}] [expr {$x + 150}] $end
            }
            draw::via via2 $x $y
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 380}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 380}]
        draw::rect m2 $x1 [expr {$y - 150}] $x2 [expr {$y + 150}]
        dict set straps $net [list $y $x1 $x2]
    }
    return $straps
}

set lower_top [expr {$lower_y + $well}]
set lower_entries {}
foreach {net x} [dict get $leaker trunks] {
    lappend lower_entries [list $net [expr {$leaker_x + $x}] below $lower_y]
}
set upper_entries {}
foreach {net x} [dict get $stack trunks] {
    lappend upper_entries [list $net $x below [dict get $stack y2]]
}
foreach {net x} [dict get $nside trunks] {
    lappend upper_entries [list $net $x below [dict get $nside y2]]
}
foreach {net x y} $cap_trunks {
    lappend upper_entries [list $net $x below [expr {$y - 200}]]
}
foreach {net x} [dict get $leaker trunks] {
    lappend upper_entries [list $net [expr {$leaker_x + $x}] above $upper_y]
}
foreach {net x} [dict get $pside trunks] {
    lappend upper_entries [list $net $x above [dict get $pside y1]]
}

# Risers on the left carry the nets of the lower channel to the upper one
set upper_nets {}
foreach entry $upper_entries {
    lappend upper_nets [lindex $entry 0]
}
set k 0
set risers {}
foreach net [lsort -unique [lmap entry $lower_entries {lindex $entry 0}]] {
    if {$net ni $upper_nets} continue
    set x [expr {$strap_pitch / 2 + $k * $strap_pitch}]
    lappend lower_entries [list $net $x above $stack_y]
    lappend upper_entries [list $net $x below [dict get $stack y2]]
    lappend risers $x
    incr k
}
set lower_straps [channel $lower_top $lower_entries]
set upper_straps [channel [dict get $stack y2] $upper_entries]
foreach x $risers {
    draw::rect m3 [expr {$x - 150}] $stack_y [expr {$x + 150}] [dict get $stack y2]
}

# ---- Labels ---------------------------------------------------------------------

dict for {net strap} $upper_straps {
    lassign $strap y x1 x2
    draw::name $net m2 $x1 [expr {$y - 150}] [expr {$x1 + 600}] [expr {$y + 150}] \
        [expr {$net in $ports}]
}

# ---- Output ---------------------------------------------------------------------

select top cell
set bbox [select bbox]
puts [format "layout: $cell_name is %.2f x %.2f um" \
          [expr {([lindex $bbox 2] - [lindex $bbox 0]) * 0.005}] \
          [expr {([lindex $bbox 3] - [lindex $bbox 1]) * 0.005}]]
file mkdir $out_dir
cd $out_dir
writeall force
gds write $cell_name
