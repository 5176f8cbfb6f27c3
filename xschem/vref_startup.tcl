# ------------------------------------------------------------------------------
# vref_startup.tcl : writes vref_startup.sch from its device table
# ------------------------------------------------------------------------------
#
# tclsh xschem/vref_startup.tcl > xschem/vref_startup.sch
#
# The start-up is regular (inverter chains, unit stacks), so its schematic is
# typed out from the table below. Edit the table, never the .sch.

set title "vref_startup.sch : start-up, release and re-arm of the core"
set ports {VDD iopin VSS iopin VBP ipin VREFC ipin VREF ipin REF_OK ipin FED_OK ipin KICK opin SU_ACTIVE opin PG iopin}

# ---- Device table ----------------------------------------------------------------
# group title, then rows of: name kind size nets comment
# kind nmos/pmos: size {w l ng m}, nets {d g s b}
# kind cmim:      size {w l},      nets {top bottom}
# kind wire:      size {value},    nets {node}
set groups {
    {"Comparator, VREF against VREFC" {
        {MTAIL1  pmos {1u 2u 1 1}    {TAIL1 VBP VDD VDD}        "tail of four units in series, IU/4"}
        {MTAIL2  pmos {1u 2u 1 1}    {TAIL2 VBP TAIL1 VDD}      ""}
        {MTAIL3  pmos {1u 2u 1 1}    {TAIL3 VBP TAIL2 VDD}      ""}
        {MTAIL4  pmos {1u 2u 1 1}    {TAIL VBP TAIL3 VDD}       ""}
        {MPAIRV  pmos {2u 2u 1 5}    {MIRROR VREF TAIL TAIL}    "5 units on VREF against 8 on VREFC: releases 13 to 17 mV below VREFC"}
        {MPAIRC  pmos {2u 2u 1 8}    {NEAR VREFC TAIL TAIL}     "4 um2 units for 1.2 mV of offset sigma; well on TAIL, so a supply step reaches VREFC through no gate-to-well capacitance"}
        {MWIDE   pmos {1u 1u 1 9}    {WIDE VREFC TAIL TAIL}      "9 more units of the same W/L once released: re-arms near 40 mV, small gate on VREFC"}
        {MWIDESW pmos {0.15u 0.13u 1 1} {NEAR SU_ACTIVE WIDE TAIL} "joins WIDE to NEAR once released"}
        {MWIDEDUMP nmos {0.15u 0.13u 1 1} {WIDE SU_ACTIVE VSS VSS} "WIDE to VSS while active, keeps the tail split"}
        {MMIRROR1 nmos {0.5u 50u 1 1} {MIRROR MIRROR VSS VSS}   "W/L 1/100: VGS above 4 UT at ff and 70 C"}
        {MMIRROR2 nmos {0.5u 50u 1 1} {NEAR MIRROR VSS VSS}     ""}
        {MLOAD1  pmos {1u 2u 1 1}    {LOAD1 VBP VDD VDD}        "second stage load, IU/4"}
        {MLOAD2  pmos {1u 2u 1 1}    {LOAD2 VBP LOAD1 VDD}      ""}
        {MLOAD3  pmos {1u 2u 1 1}    {LOAD3 VBP LOAD2 VDD}      ""}
        {MLOAD4  pmos {1u 2u 1 1}    {FAR_FLAG VBP LOAD3 VDD}   ""}
        {MGAIN   nmos {0.5u 50u 1 1} {FAR_FLAG NEAR VSS VSS}    "same size as the mirror"}
        {MCLOSEP pmos {0.15u 0.13u 1 1} {CLOSE FAR_FLAG VDD VDD} ""}
        {MCLOSEN nmos {0.15u 0.13u 1 1} {CLOSE FAR_FLAG VSS VSS} ""}
        {MCLOSEBP pmos {0.15u 0.13u 1 1} {CLOSE_B CLOSE VDD VDD} "clean far flag for the release gate"}
        {MCLOSEBN nmos {0.15u 0.13u 1 1} {CLOSE_B CLOSE VSS VSS} ""}
        {MFARSET pmos {0.15u 0.13u 1 1} {FAR_FLAG RUN VDD VDD}  "reads far until the core runs: starved pair cannot claim near"}
        {MNEARRST nmos {0.15u 0.13u 1 1} {NEAR INJECT MIRROR VSS} "NEAR to the mirror diode until RUN; no VDS once running, so its leakage cannot block release"}
        {MMIRRST nmos {0.15u 0.13u 1 1} {MIRROR INJECT VSS VSS} "mirror diode to VSS until RUN; its leakage can only widen the window"}
    }}
    {"Core running, and the kick" {
        {MRUNUP  pmos {3u 0.13u 2 1} {RUN_B VDD VDD VDD}        "leaker pull-up, RUN at 0.125 to 0.141 V of VREFC"}
        {MRUNDN  nmos {0.15u 0.13u 1 1} {RUN_B VREFC VSS VSS}   ""}
        {CRUNUP  cmim {5u 5u}        {VDD RUN_B}                "RUN_B follows a fast ramp"}
        {MRUNP   pmos {0.15u 0.13u 1 1} {RUN RUN_B VDD VDD}      ""}
        {MRUNN   nmos {0.15u 0.13u 1 1} {RUN RUN_B VSS VSS}      ""}
        {MINJP   pmos {0.15u 0.13u 1 1} {INJECT RUN VDD VDD}     ""}
        {MINJN   nmos {0.15u 0.13u 1 1} {INJECT RUN VSS VSS}     ""}
        {MPULL   nmos {0.5u 0.13u 1 1} {KICK INJECT VREFC VSS}  "ties the cascode gate to VREFC until RUN"}
    }}
    {"Supply drop clamp" {
        {MHOLDD  pmos {10u 1u 1 1}    {HOLD HOLD VDD HOLD}       "wide: HOLD within 20 mV of VDD soon after a ramp; well on HOLD, so it keeps its charge when VDD falls"}
        {CHOLD   cmim {10u 10u}      {HOLD VSS}                 "0.15 pF: holds the supply's last level"}
        {MDROP   pmos {0.15u 2u 1 1} {DROP VDD HOLD HOLD}       "long: off for in-range steps (0.24 V), on when VDD falls a threshold below HOLD"}
        {MDROPN  nmos {0.5u 50u 1 1} {DROP MIRROR VSS VSS}      "IU/8 from the comparator mirror: HOLD tracks falls under 1 V/ms at ss"}
        {MPGCLAMP nmos {1u 0.13u 1 1} {PG DROP VSS VSS}         "PG to VSS, gate driven from HOLD however low VDD is"}
        {MDRST   nmos {0.5u 0.13u 1 1} {TIMER DROP VSS VSS}     "restarts the release timer"}
    }}
    {"Core settled, VREFC no longer rising" {
        {CSENSE  cmim {18u 18u}      {VREFC SLEW}               "0.5 pF, about a third of VREFC's charging current"}
        {MSLEWD  nmos {0.15u 40u 1 1} {SLEW SLEW VSS VSS}       "long: rest leakage a fifth of the reference"}
        {MSLEWM  nmos {0.15u 40u 1 1} {SET_N SLEW VSS VSS}      ""}
        {MCLAMP  nmos {0.15u 0.13u 1 1} {VSS VSS SLEW VSS}      "holds SLEW near VSS while VREFC falls"}
        {MREF    pmos {8u 0.13u 16 1} {SET_N VDD VDD VDD}       "16 fingers of the core leaker's 0.5 um kind, 1/162 of it"}
        {MREFHYS pmos {8u 0.13u 16 1} {REF_HYS VDD VDD VDD}     "doubles the reference once settled: snap and hysteresis"}
        {MREFSW  pmos {0.5u 0.13u 1 1} {SET_N SET_B REF_HYS VDD} ""}
        {MSETP   pmos {0.5u 0.13u 1 1} {SET_B SET_N VDD VDD}    "0.5 um, not the logic's 0.15 um: SET_N sits under VDD at ss, and this inverter's threshold is the settle threshold"}
        {MSETN   nmos {0.5u 0.13u 1 1} {SET_B SET_N VSS VSS}    ""}
    }}
    {"Timer clear, NAND of the core's three levels" {
        {MACTPB  pmos {0.15u 0.13u 1 1} {ACTIVE_RAW RUN VDD VDD}     "logic at 0.15 um: its off-state leakage sets the running current at ff, 70 C (a longer gate leaks more here)"}
        {MACTPD  pmos {0.15u 0.13u 1 1} {ACTIVE_RAW FED_OK VDD VDD}  ""}
        {MACTPE  pmos {0.15u 0.13u 1 1} {ACTIVE_RAW REF_OK VDD VDD}  ""}
        {MACTNB  nmos {0.15u 0.13u 1 1} {ACTIVE_RAW RUN ACTIVE_MID2 VSS}     ""}
        {MACTND  nmos {0.15u 0.13u 1 1} {ACTIVE_MID2 FED_OK ACTIVE_MID4 VSS} ""}
        {MACTNE  nmos {0.15u 0.13u 1 1} {ACTIVE_MID4 REF_OK VSS VSS}  ""}
    }}
    {"Release timer" {
        {MTIM1   pmos {1u 2u 1 1}    {TIM1 VBP VDD VDD}         "four units in series, IU/4"}
        {MTIM2   pmos {1u 2u 1 1}    {TIM2 VBP TIM1 VDD}        ""}
        {MTIM3   pmos {1u 2u 1 1}    {TIM3 VBP TIM2 VDD}        ""}
        {MTIM4   pmos {1u 2u 1 1}    {TIMER VBP TIM3 VDD}       ""}
        {CTIMER  cmim {30u 30u}      {TIMER VSS}                "1.35 pF: 2.4 ms at ss, 0 C, twice the core's recovery from a deep dip"}
        {MTIMRST nmos {0.15u 0.13u 1 1} {TIMER ACTIVE_RAW VSS VSS} "any level failing restarts the timer"}
    }}
    {"Sharpener, Schmitt trigger first" {
        {MTRIGP1 pmos {0.5u 0.13u 1 1} {TRIGP TIMER VDD VDD}       "one clean edge from the timer's ramp"}
        {MTRIGP2 pmos {0.5u 0.13u 1 1} {HELD TIMER TRIGP VDD}      ""}
        {MTRIGN2 nmos {0.5u 0.13u 1 1} {HELD TIMER TRIGN VSS}      ""}
        {MTRIGN1 nmos {0.5u 0.13u 1 1} {TRIGN TIMER VSS VSS}       ""}
        {MTRIGPF pmos {0.3u 0.13u 1 1} {TRIGP HELD VSS VDD}        "feedback pair sets the hysteresis"}
        {MTRIGNF nmos {0.3u 0.13u 1 1} {TRIGN HELD VDD VSS}        ""}
        {MSHARP2P pmos {0.15u 0.13u 1 1} {HELD_P HELD VDD VDD}      "NOR of the timer, far and not settled: CLOSE and SETTLED gate the release but do not clear the timer, so on a slow ramp the buffer's and the core's last approach run alongside it"}
        {MSHARP2Q pmos {0.15u 0.13u 1 1} {HELD_Q CLOSE_B HELD_P VDD} ""}
        {MSHARP2R pmos {0.15u 0.13u 1 1} {HELD_B SET_B HELD_Q VDD}  ""}
        {MSHARP2N nmos {0.15u 0.13u 1 1} {HELD_B HELD VSS VSS}      ""}
        {MSHARP2M nmos {0.15u 0.13u 1 1} {HELD_B CLOSE_B VSS VSS}   ""}
        {MSHARP2S nmos {0.15u 0.13u 1 1} {HELD_B SET_B VSS VSS}     ""}
        {MGATEP  pmos {0.15u 0.13u 1 1} {GATE_S HELD_B VDD VDD}    "two stages of gain: CLOSE and SETTLED arrive slowly"}
        {MGATEN  nmos {0.15u 0.13u 1 1} {GATE_S HELD_B VSS VSS}    ""}
        {MSHARP3P pmos {0.15u 0.13u 1 1}   {HELD_C GATE_S VDD VDD}  ""}
        {MSHARP3N nmos {0.15u 0.13u 1 1}   {HELD_C GATE_S VSS VSS}  ""}
        {MSHARP4P pmos {1u 0.13u 1 1}      {SU_ACTIVE HELD_C VDD VDD} "drives the power-good gate"}
        {MSHARP4N nmos {1u 0.13u 1 1}      {SU_ACTIVE HELD_C VSS VSS} ""}
    }}
}

# ---- Writers ----------------------------------------------------------------------
proc text {string x y size} {
    puts "T {$string} $x $y 0 0 $size $size {}"
}

proc pin {x y net} {
    global label_count
    incr label_count
    puts "C {lab_pin.sym} $x $y 0 0 {name=l$label_count lab=$net}"
}

proc device {name kind size nets x y} {
    switch -- $kind {
        nmos - pmos {
            lassign $size w l ng m
            lassign $nets drain gate source bulk
            puts "C {sg13g2_pr/sg13_lv_$kind.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=$m model=sg13_lv_$kind spiceprefix=X}"
            # the PMOS symbol has its source on top
            if {$kind eq "pmos"} {
                lassign [list $source $drain] drain source
            }
            pin [expr {$x + 20}] [expr {$y - 30}] $drain
            pin [expr {$x - 20}] $y $gate
            pin [expr {$x + 20}] [expr {$y + 30}] $source
            pin [expr {$x + 20}] $y $bulk
        }
        cmim {
            lassign $size w l
            lassign $nets top bottom
            puts "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X}"
            pin $x [expr {$y - 30}] $top
            pin $x [expr {$y + 30}] $bottom
        }
        wire {
            puts "C {capa.sym} $x $y 0 0 {name=$name value=$size m=1}"
            pin $x [expr {$y - 30}] [lindex $nets 0]
            pin $x [expr {$y + 30}] VSS
        }
        default { error "unknown kind $kind of $name" }
    }
}

# ---- Sheet ------------------------------------------------------------------------
set label_count 0
puts "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} { puts "$key {}" }
text $title -600 -1020 0.4
text [string repeat - 65] -600 -990 0.3
text "Typed out by xschem/vref_startup.tcl from its device table" -600 -960 0.2

text Ports -600 -920 0.3
set y -880
set index 0
foreach {port kind} $ports {
    incr index
    puts "C {$kind.sym} -560 $y 0 0 {name=p$index lab=$port}"
    incr y 30
}

set column 0
foreach group $groups {
    lassign $group heading rows
    set x [expr {-500 + 700 * $column}]
    text $heading [expr {$x - 100}] -640 0.3
    set y -560
    foreach row $rows {
        lassign $row name kind size nets comment
        device $name $kind $size $nets $x $y
        if {$comment ne ""} {
            text $comment [expr {$x + 60}] [expr {$y - 10}] 0.2
        }
        incr y 130
    }
    incr column
}
text "Junction areas are left to the kit wrappers, which compute as, ad, ps and pd from w and ng" -600 -1100 0.2
