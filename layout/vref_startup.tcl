# ------------------------------------------------------------------------------
# vref_startup.tcl : start-up layout, drawn from its device table
# ------------------------------------------------------------------------------

# ---- Devices --------------------------------------------------------------------
# One line per device of xschem/vref_startup.sch. Finger width and length in
# um, fingers per unit (ng) and units (the instance count of the group).
# Place: pair (units interdigitated about one centre), wide (columns beside
# the pair), mirror and slew (one column each, bottom row first, between
# dummy rows), and the blocks of plain rows, each unit taking the first
# later one that fits above it. Every device of a block shares its bulk,
# which ties the block's ring and its dummies.
#    group      type  w     l      ng units  drain       gate        source      bulk  place
set devices {
    {MPAIRV     pmos  2.0   2.0     1   5    MIRROR      VREF        TAIL        TAIL  pair}
    {MPAIRC     pmos  2.0   2.0     1   8    NEAR        VREFC       TAIL        TAIL  pair}
    {MWIDE      pmos  1.0   1.0     1   9    WIDE        VREFC       TAIL        TAIL  wide}
    {MWIDESW    pmos  0.15  0.13    1   1    NEAR        SU_ACTIVE   WIDE        TAIL  wide}
    {MTAIL1     pmos  1.0   2.0     1   1    TAIL1       VBP         VDD         VDD   bias}
    {MLOAD1     pmos  1.0   2.0     1   1    LOAD1       VBP         VDD         VDD   bias}
    {MTIM1      pmos  1.0   2.0     1   1    TIM1        VBP         VDD         VDD   bias}
    {MTAIL2     pmos  1.0   2.0     1   1    TAIL2       VBP         TAIL1       VDD   bias}
    {MLOAD2     pmos  1.0   2.0     1   1    LOAD2       VBP         LOAD1       VDD   bias}
    {MTIM2      pmos  1.0   2.0     1   1    TIM2        VBP         TIM1        VDD   bias}
    {MTAIL3     pmos  1.0   2.0     1   1    TAIL3       VBP         TAIL2       VDD   bias}
    {MLOAD3     pmos  1.0   2.0     1   1    LOAD3       VBP         LOAD2       VDD   bias}
    {MTIM3      pmos  1.0   2.0     1   1    TIM3        VBP         TIM2        VDD   bias}
    {MTAIL4     pmos  1.0   2.0     1   1    TAIL        VBP         TAIL3       VDD   bias}
    {MLOAD4     pmos  1.0   2.0     1   1    FAR_FLAG    VBP         LOAD3       VDD   bias}
    {MTIM4      pmos  1.0   2.0     1   1    TIMER       VBP         TIM3        VDD   bias}
    {MCLOSEP    pmos  0.15  0.13    1   1    CLOSE       FAR_FLAG    VDD         VDD   bias}
    {MCLOSEBP   pmos  0.15  0.13    1   1    CLOSE_B     CLOSE       VDD         VDD   bias}
    {MFARSET    pmos  0.15  0.13    1   1    FAR_FLAG    RUN         VDD         VDD   bias}
    {MMIRROR2   nmos  0.5   50.0    1   1    NEAR        MIRROR      VSS         VSS   mirror}
    {MMIRROR1   nmos  0.5   50.0    1   1    MIRROR      MIRROR      VSS         VSS   mirror}
    {MGAIN      nmos  0.5   50.0    1   1    FAR_FLAG    NEAR        VSS         VSS   mirror}
    {MDROPN     nmos  0.5   50.0    1   1    DROP        MIRROR      VSS         VSS   mirror}
    {MSLEWD     nmos  0.15  40.0    1   1    SLEW        SLEW        VSS         VSS   slew}
    {MSLEWM     nmos  0.15  40.0    1   1    SET_N       SLEW        VSS         VSS   slew}
    {MREFHYS    pmos  0.5   0.13   16   1    REF_HYS     VDD         VDD         VDD   psettle}
    {MREF       pmos  0.5   0.13   16   1    SET_N       VDD         VDD         VDD   psettle}
    {MRUNUP     pmos  1.5   0.13    2   1    RUN_B       VDD         VDD         VDD   prun}
    {MRUNP      pmos  0.15  0.13    1   1    RUN         RUN_B       VDD         VDD   prun}
    {MINJP      pmos  0.15  0.13    1   1    INJECT      RUN         VDD         VDD   prun}
    {MHOLDD     pmos  10.0  1.0     1   1    HOLD        HOLD        VDD         HOLD  hold}
    {MDROP      pmos  0.15  2.0     1   1    DROP        VDD         HOLD        HOLD  hold}
    {MREFSW     pmos  0.5   0.13    1   1    SET_N       SET_B       REF_HYS     VDD   psettle}
    {MSETP      pmos  0.5   0.13    1   1    SET_B       SET_N       VDD         VDD   psettle}
    {MACTPB     pmos  0.15  0.13    1   1    ACTIVE_RAW  RUN         VDD         VDD   prelease}
    {MACTPD     pmos  0.15  0.13    1   1    ACTIVE_RAW  FED_OK      VDD         VDD   prelease}
    {MACTPE     pmos  0.15  0.13    1   1    ACTIVE_RAW  REF_OK      VDD         VDD   prelease}
    {MTRIGP1    pmos  0.5   0.13    1   1    TRIGP       TIMER       VDD         VDD   prelease}
    {MTRIGP2    pmos  0.5   0.13    1   1    HELD        TIMER       TRIGP       VDD   prelease}
    {MTRIGPF    pmos  0.3   0.13    1   1    TRIGP       HELD        VSS         VDD   prelease}
    {MSHARP2P   pmos  0.15  0.13    1   1    HELD_P      HELD        VDD         VDD   prelease}
    {MSHARP2Q   pmos  0.15  0.13    1   1    HELD_Q      CLOSE_B     HELD_P      VDD   prelease}
    {MSHARP2R   pmos  0.15  0.13    1   1    HELD_B      SET_B       HELD_Q      VDD   prelease}
    {MGATEP     pmos  0.15  0.13    1   1    GATE_S      HELD_B      VDD         VDD   prelease}
    {MSHARP3P   pmos  0.15  0.13    1   1    HELD_C      GATE_S      VDD         VDD   prelease}
    {MSHARP4P   pmos  1.0   0.13    1   1    SU_ACTIVE   HELD_C      VDD         VDD   prelease}
    {MWIDEDUMP  nmos  0.15  0.13    1   1    WIDE        SU_ACTIVE   VSS         VSS   ncomp}
    {MCLOSEN    nmos  0.15  0.13    1   1    CLOSE       FAR_FLAG    VSS         VSS   ncomp}
    {MCLOSEBN   nmos  0.15  0.13    1   1    CLOSE_B     CLOSE       VSS         VSS   ncomp}
    {MNEARRST   nmos  0.15  0.13    1   1    NEAR        INJECT      MIRROR      VSS   ncomp}
    {MMIRRST    nmos  0.15  0.13    1   1    MIRROR      INJECT      VSS         VSS   ncomp}
    {MRUNDN     nmos  0.15  0.13    1   1    RUN_B       VREFC       VSS         VSS   nrun}
    {MRUNN      nmos  0.15  0.13    1   1    RUN         RUN_B       VSS         VSS   nrun}
    {MINJN      nmos  0.15  0.13    1   1    INJECT      RUN         VSS         VSS   nrun}
    {MPULL      nmos  0.5   0.13    1   1    KICK        INJECT      VREFC       VSS   nrun}
    {MPGCLAMP   nmos  1.0   0.13    1   1    PG          DROP        VSS         VSS   nhold}
    {MDRST      nmos  0.5   0.13    1   1    TIMER       DROP        VSS         VSS   nhold}
    {MCLAMP     nmos  0.15  0.13    1   1    VSS         VSS         SLEW        VSS   nsettle}
    {MSETN      nmos  0.5   0.13    1   1    SET_B       SET_N       VSS         VSS   nsettle}
    {MACTNB     nmos  0.15  0.13    1   1    ACTIVE_RAW  RUN         ACTIVE_MID2 VSS   nrelease}
    {MACTND     nmos  0.15  0.13    1   1    ACTIVE_MID2 FED_OK      ACTIVE_MID4 VSS   nrelease}
    {MACTNE     nmos  0.15  0.13    1   1    ACTIVE_MID4 REF_OK      VSS         VSS   nrelease}
    {MTIMRST    nmos  0.15  0.13    1   1    TIMER       ACTIVE_RAW  VSS         VSS   nrelease}
    {MTRIGN1    nmos  0.5   0.13    1   1    TRIGN       TIMER       VSS         VSS   nrelease}
    {MTRIGN2    nmos  0.5   0.13    1   1    HELD        TIMER       TRIGN       VSS   nrelease}
    {MTRIGNF    nmos  0.3   0.13    1   1    TRIGN       HELD        VDD         VSS   nrelease}
    {MSHARP2N   nmos  0.15  0.13    1   1    HELD_B      HELD        VSS         VSS   nrelease}
    {MSHARP2M   nmos  0.15  0.13    1   1    HELD_B      CLOSE_B     VSS         VSS   nrelease}
    {MSHARP2S   nmos  0.15  0.13    1   1    HELD_B      SET_B       VSS         VSS   nrelease}
    {MGATEN     nmos  0.15  0.13    1   1    GATE_S      HELD_B      VSS         VSS   nrelease}
    {MSHARP3N   nmos  0.15  0.13    1   1    HELD_C      GATE_S      VSS         VSS   nrelease}
    {MSHARP4N   nmos  1.0   0.13    1   1    SU_ACTIVE   HELD_C      VSS         VSS   nrelease}
}

# MIM capacitors, width and length in um
#    name     w   l   top    bottom
set capacitors {
    {CSENSE   18  18  VREFC  SLEW}
    {CRUNUP    5   5  VDD    RUN_B}
    {CTIMER   30  30  TIMER  VSS}
    {CHOLD    10  10  HOLD   VSS}
}

set ports     {VDD VSS VBP VREFC VREF REF_OK FED_OK KICK SU_ACTIVE PG}
set cell_name vref_startup

# Rows of the pair array, and the longest dummy gate of a matched unit in um.
# Units of the other places get dummies of the shortest gate.
set pair_rows     5
set dummy_longest 2.0
set dummy_short   0.13
set matched       {pair wide mirror slew}

# Floorplan, left to right: NMOS blocks and capacitors below the channel,
# PMOS blocks and capacitors above it. Blocks of one function face each
# other across the channel, so that the leakage-set nets stay short.
set lower_row {mirror ncomp nrun nhold CHOLD nrelease nsettle slew}
set upper_row {pair bias CTIMER CRUNUP prun hold prelease psettle CSENSE}

# Blocks that hold more places than their own
set block_places {pair {pair wide}}

# Nets set by leakage or carrying the reference get no strap beside them.
# In the PMOS blocks the core's node also keeps its trunks spaced and its
# gate buses clear of the supply ties.
set quiet  {VREFC VREF VBP SLEW SET_N REF_HYS RUN_B HOLD TIMER}
set loud   {VDD}
set spaced {VREFC}

# ---- Setup ----------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here devices.tcl]

# ---- Unit cells ------------------------------------------------------------------

units internal
drc off

set unit_cells {}
proc unit_cell {type width length fingers dummy} {
    global unit_cells cell_name
    set key "${type}_w[nm $width]_l[nm $length]_f$fingers"
    if {[nm $dummy] != [nm $length]} {
        append key "_d[nm $dummy]"
    }
    if {![dict exists $unit_cells $key]} {
        set cell "${cell_name}_$key"
        set geometry [draw::unit $cell $type [nm $width] [nm $length] $fingers [nm $dummy]]
        dict set unit_cells $key [dict create cell $cell geometry $geometry]
    }
    return [dict get $unit_cells $key]
}

set groups {}
foreach entry $devices {
    lassign $entry group type width length fingers count drain gate source bulk place
    if {$place in $matched} {
        set dummy [expr {min($length, $dummy_longest)}]
    } else {
        set dummy $dummy_short
    }
    set unit [dict merge [unit_cell $type $width $length $fingers $dummy] \
                  [dict create group $group s $source d $drain g $gate]]
    dict set groups $group [dict create type $type bulk $bulk count $count place $place unit $unit]
}

# Type and bulk of a block, which all its groups must share
proc block_kind {name} {
    global groups block_places
    set places $name
    if {[dict exists $block_places $name]} {
        set places [dict get $block_places $name]
    }
    set members [concat {*}[lmap place $places {groups_at $place}]]
    if {![llength $members]} {
        error "block $name holds no device"
    }
    foreach key {type bulk} {
        set values [lsort -unique [lmap group $members {dict get $groups $group $key}]]
        if {[llength $values] != 1} {
            error "block $name mixes the $key of its devices: $values"
        }
        lappend kind [lindex $values 0]
    }
    return $kind
}

# A unit of the same cell with every terminal on the bulk, which LVS drops
proc dummy_of {group bulk name} {
    return [dict merge [unit_of $group] [dict create group $name s $bulk d $bulk g $bulk]]
}

# ---- Rows of the blocks ---------------------------------------------------------

# Pair array, bottom row first, then the wide units in columns on its right.
# Empty slots of either take dummies.
proc pair_rows {rows bulk} {
    global groups
    set names [lsort [groups_at pair]]
    set counts [lmap group $names {dict get $groups $group count}]
    set total [tcl::mathop::+ {*}$counts]
    set columns [expr {($total + $rows - 1) / $rows}]
    for {set tries 0} {$tries < 4} {incr tries} {
        if {![catch {draw::centroid_order $names $counts [expr {$rows * $columns}]} order]} {
            break
        }
        incr columns
    }
    if {$tries == 4} {
        error "pair: $order"
    }
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            set group [lindex $order [expr {$r * $columns + $c}]]
            if {$group eq ""} {
                lappend row [dummy_of [lindex $names 0] $bulk PAIR_DUMMY]
            } else {
                lappend row [unit_of $group]
            }
        }
        lappend result $row
    }

    foreach group [groups_at wide] {
        set count [dict get $groups $group count]
        set wide_columns [expr {($count + $rows - 1) / $rows}]
        for {set k 0} {$k < $wide_columns * $rows} {incr k} {
            set r [expr {$k % $rows}]
            if {$k < $count} {
                set unit [unit_of $group]
            } else {
                set unit [dummy_of $group $bulk DUMMY]
            }
            lset result $r [concat [lindex $result $r] [list $unit]]
        }
    }
    puts "layout: pair array of $rows rows of $columns units, top row first"
    for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
        set slots [lrange $order [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
        puts "layout:   [lmap group $slots {expr {$group eq "" ? "dummy" : $group}}]"
    }
    return $result
}

# One column, a dummy row at each end
proc column_rows {place bulk} {
    global groups
    set members [groups_at $place]
    set rows [list [list [dummy_of [lindex $members 0] $bulk DUMMY]]]
    foreach group $members {
        for {set k 0} {$k < [dict get $groups $group count]} {incr k} {
            lappend rows [list [unit_of $group]]
        }
    }
    lappend rows [list [dummy_of [lindex $members end] $bulk DUMMY]]
    return $rows
}

# Two rows: each unit in table order takes the first later unit that fits
# above it in its column.
proc packed_rows {place bulk quiet} {
    global groups
    set units {}
    foreach group [groups_at $place] {
        for {set k 0} {$k < [dict get $groups $group count]} {incr k} {
            lappend units [unit_of $group]
        }
    }
    set used [lrepeat [llength $units] 0]
    set lower {}
    set upper {}
    for {set i 0} {$i < [llength $units]} {incr i} {
        if {[lindex $used $i]} continue
        set unit [lindex $units $i]
        lset used $i 1
        set partner ""
        for {set j [expr {$i + 1}]} {$j < [llength $units]} {incr j} {
            if {![lindex $used $j] && [draw::column_offsets [list $unit [lindex $units $j]] $bulk $quiet] ne ""} {
                set partner [lindex $units $j]
                lset used $j 1
                break
            }
        }
        lappend lower $unit
        lappend upper $partner
    }
    if {[llength [lsearch -all -not -exact $upper ""]] == 0} {
        return [list $lower]
    }
    return [list $lower $upper]
}

# ---- Blocks ---------------------------------------------------------------------

# Each block is drawn in its own cell with its lower left corner at the
# origin, and holds the place of its name (the pair block the wide units
# as well).
set blocks {}
foreach name [concat $lower_row $upper_row] {
    if {[lsearch -index 0 $capacitors $name] >= 0} continue
    lassign [block_kind $name] type bulk
    set block_quiet [expr {$type eq "pmos" ? $spaced : {}}]
    set gap 0
    if {$name eq "pair"} {
        set rows [pair_rows $pair_rows $bulk]
    } elseif {$name in $matched} {
        set rows [column_rows $name $bulk]
    } else {
        set rows [packed_rows $name $bulk $block_quiet]
        set gap 400
    }
    draw::new_cell ${cell_name}_$name
    set outline [draw::block $type $bulk $rows 0 0 0 $gap $block_quiet]
    dict set blocks $name [dict merge $outline [dict create type $type bulk $bulk]]
}
draw::new_cell $cell_name

# Centroids of the pair groups against the centre of the pair array
set sums {}
set array_points {}
foreach {group x y} [dict get $blocks pair centres] {
    dict lappend sums $group [list $x $y]
    if {$group in [concat [groups_at pair] PAIR_DUMMY]} {
        lappend array_points [list $x $y]
    }
}
proc mean {points index} {
    return [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point $index}]] / [llength $points]}]
}
set centre_x [mean $array_points 0]
set centre_y [mean $array_points 1]
foreach group [groups_at pair] {
    set points [dict get $sums $group]
    puts "layout: $group centroid off the centre by [expr {[mean $points 0] - $centre_x}],\
          [expr {[mean $points 1] - $centre_y}] nm"
}

# ---- Capacitors -----------------------------------------------------------------

# Each capacitor takes part in the floorplan as a block whose two trunks are
# its via stacks, facing the channel.
foreach entry $capacitors {
    lassign $entry name width length top bottom
    set side [expr {$name in $lower_row ? "up" : "down"}]
    set outline [draw::capacitor_outline $width $length $side]
    dict set blocks $name [dict create x1 0 y1 0 \
        x2 [dict get $outline width] y2 [dict get $outline height] \
        side $side width $width length $length type "" bulk "" \
        trunks [list $top [lindex [dict get $outline top] 0] \
                     $bottom [lindex [dict get $outline bottom] 0]] \
        stacks [list $top [lindex [dict get $outline top] 1] \
                     $bottom [lindex [dict get $outline bottom] 1]]]
}

# ---- Floorplan --------------------------------------------------------------------

# Lower row with tops aligned, channel, upper row with bottoms aligned. A
# capacitor keeps a margin from the channel. All in nm.
set block_gap 1500
set cap_gap   1000

proc width_of {outline} {
    return [expr {[dict get $outline x2] - [dict get $outline x1]}]
}
proc height_of {outline} {
    return [expr {[dict get $outline y2] - [dict get $outline y1]}]
}
proc is_capacitor {name} {
    global capacitors
    return [expr {[lsearch -index 0 $capacitors $name] >= 0}]
}

# Wells of two neighbours on different nets keep the kit's well space.
proc gap_between {left right} {
    global blocks block_gap
    set first [dict get $blocks $left]
    set second [dict get $blocks $right]
    if {[dict get $first type] eq "pmos" && [dict get $second type] eq "pmos"
        && [dict get $first bulk] ne [dict get $second bulk]} {
        return [expr {max($block_gap, $draw::rule(well_space) + 2 * $draw::rule(well_margin))}]
    }
    return $block_gap
}

foreach row [list $lower_row $upper_row] {
    set x 0
    set previous ""
    foreach name $row {
        if {$previous ne ""} {
            incr x [gap_between $previous $name]
        }
        dict set blocks $name x $x
        incr x [width_of [dict get $blocks $name]]
        set previous $name
    }
}
set lower_top 0
foreach name $lower_row {
    set extra [expr {[is_capacitor $name] ? $cap_gap : 0}]
    set lower_top [expr {max($lower_top, [height_of [dict get $blocks $name]] + $extra)}]
}

# ---- Channel ---------------------------------------------------------------------

# Every trunk of a block enters the channel, except that the bulk enters
# once per block, its ring joining the others. Upper entries end at their
# height above the channel top for now.
proc block_entries {name side} {
    global blocks cap_gap lower_top
    set block [dict get $blocks $name]
    set entries {}
    set bulk_done 0
    foreach {net x} [dict get $block trunks] {
        if {$net eq [dict get $block bulk]} {
            if {$bulk_done} continue
            set bulk_done 1
        }
        if {[is_capacitor $name]} {
            set y [dict get [dict get $block stacks] $net]
            if {$side eq "below"} {
                set end [expr {$lower_top - $cap_gap - [height_of $block] + $y}]
            } else {
                set end [expr {$cap_gap + $y}]
            }
        } else {
            set end [expr {$side eq "below" ? $lower_top : 0}]
        }
        lappend entries [list $net [expr {[dict get $block x] + $x}] $side $end]
    }
    return $entries
}

set entries {}
foreach name $lower_row {
    lappend entries {*}[block_entries $name below]
}
foreach name $upper_row {
    lappend entries {*}[block_entries $name above]
}

# Nets with one entry need no strap
set counts {}
foreach entry $entries {
    dict incr counts [lindex $entry 0]
}
set strap_nets [lmap net [dict keys $counts] {expr {[dict get $counts $net] > 1 ? $net : [continue]}}]
set single_nets [lmap net [dict keys $counts] {expr {[dict get $counts $net] == 1 ? $net : [continue]}}]
set channel_entries [lmap entry $entries {
    expr {[lindex $entry 0] in $strap_nets ? $entry : [continue]}
}]
set plan [draw::channel_plan $channel_entries $quiet $loud]
set channel_top [expr {$lower_top + [draw::channel_height [dict get $plan count]]}]
puts "layout: channel of [dict get $plan count] tracks for [llength $strap_nets] nets"

proc placed {entries} {
    global channel_top
    return [lmap entry $entries {
        lassign $entry net x side end
        if {$side eq "above"} {
            incr end $channel_top
        }
        list $net $x $side $end
    }]
}
set entries [placed $entries]
set channel_entries [placed $channel_entries]

# ---- Drawing ---------------------------------------------------------------------

foreach name [concat $lower_row $upper_row] {
    set block [dict get $blocks $name]
    set x [dict get $block x]
    if {$name in $lower_row} {
        set y [expr {$lower_top - [height_of $block]}]
    } else {
        set y $channel_top
    }
    if {[is_capacitor $name]} {
        set y [expr {$name in $lower_row ? $y - $cap_gap : $y + $cap_gap}]
        draw::capacitor $name [dict get $block width] [dict get $block length] $x $y \
            [dict get $block side]
    } else {
        box values [draw::grid $x] [draw::grid $y] [draw::grid $x] [draw::grid $y]
        getcell ${cell_name}_$name child 0 0 parent [draw::grid $x] [draw::grid $y]
    }
}

set channel [draw::channel $lower_top $channel_entries $plan]

# ---- Labels ---------------------------------------------------------------------

dict for {net strap} [dict get $channel straps] {
    lassign $strap y x1 x2
    draw::name $net m4 $x1 [expr {$y - 150}] [expr {$x1 + 600}] [expr {$y + 150}] \
        [expr {$net in $ports}]
}

# A net of one trunk is labelled on the trunk where it leaves its block
foreach entry $entries {
    lassign $entry net x side end
    if {$net ni $single_nets} continue
    if {$side eq "below"} {
        draw::name $net m3 [expr {$x - 150}] [expr {$end - 600}] [expr {$x + 150}] $end \
            [expr {$net in $ports}]
    } else {
        draw::name $net m3 [expr {$x - 150}] $end [expr {$x + 150}] [expr {$end + 600}] \
            [expr {$net in $ports}]
    }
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
