v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_startup.sch : start-up, release and re-arm of the core} -600 -1020 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -600 -990 0 0 0.3 0.3 {}
T {Typed out by xschem/vref_startup.tcl from its device table} -600 -960 0 0 0.2 0.2 {}
T {Ports} -600 -920 0 0 0.3 0.3 {}
C {iopin.sym} -560 -880 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -850 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -820 0 0 {name=p3 lab=VBP}
C {ipin.sym} -560 -790 0 0 {name=p4 lab=VREFC}
C {ipin.sym} -560 -760 0 0 {name=p5 lab=VREF}
C {ipin.sym} -560 -730 0 0 {name=p6 lab=REF_OK}
C {ipin.sym} -560 -700 0 0 {name=p7 lab=FED_OK}
C {opin.sym} -560 -670 0 0 {name=p8 lab=KICK}
C {opin.sym} -560 -640 0 0 {name=p9 lab=SU_ACTIVE}
C {iopin.sym} -560 -610 0 0 {name=p10 lab=PG}
T {Comparator, VREF against VREFC} -600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -560 0 0 {name=MTAIL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -590 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -520 -560 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -480 -530 0 0 {name=l3 lab=TAIL1}
C {lab_pin.sym} -480 -560 0 0 {name=l4 lab=VDD}
T {tail of four units in series, IU/4} -440 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -430 0 0 {name=MTAIL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -460 0 0 {name=l5 lab=TAIL1}
C {lab_pin.sym} -520 -430 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -480 -400 0 0 {name=l7 lab=TAIL2}
C {lab_pin.sym} -480 -430 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -300 0 0 {name=MTAIL3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -330 0 0 {name=l9 lab=TAIL2}
C {lab_pin.sym} -520 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} -480 -270 0 0 {name=l11 lab=TAIL3}
C {lab_pin.sym} -480 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -170 0 0 {name=MTAIL4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -200 0 0 {name=l13 lab=TAIL3}
C {lab_pin.sym} -520 -170 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} -480 -140 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} -480 -170 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -40 0 0 {name=MPAIRV l=2u w=2u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 -70 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -520 -40 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} -480 -10 0 0 {name=l19 lab=MIRROR}
C {lab_pin.sym} -480 -40 0 0 {name=l20 lab=TAIL}
T {5 units on VREF against 8 on VREFC: releases 13 to 17 mV below VREFC} -440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 90 0 0 {name=MPAIRC l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 60 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -520 90 0 0 {name=l22 lab=VREFC}
C {lab_pin.sym} -480 120 0 0 {name=l23 lab=NEAR}
C {lab_pin.sym} -480 90 0 0 {name=l24 lab=TAIL}
T {4 um2 units for 1.2 mV of offset sigma; well on TAIL, so a supply step reaches VREFC through no gate-to-well capacitance} -440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 220 0 0 {name=MWIDE l=1u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 190 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -520 220 0 0 {name=l26 lab=VREFC}
C {lab_pin.sym} -480 250 0 0 {name=l27 lab=WIDE}
C {lab_pin.sym} -480 220 0 0 {name=l28 lab=TAIL}
T {9 more units of the same W/L once released: re-arms near 40 mV, small gate on VREFC} -440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 350 0 0 {name=MWIDESW l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 0 {name=l29 lab=WIDE}
C {lab_pin.sym} -520 350 0 0 {name=l30 lab=SU_ACTIVE}
C {lab_pin.sym} -480 380 0 0 {name=l31 lab=NEAR}
C {lab_pin.sym} -480 350 0 0 {name=l32 lab=TAIL}
T {joins WIDE to NEAR once released} -440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 480 0 0 {name=MWIDEDUMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 450 0 0 {name=l33 lab=WIDE}
C {lab_pin.sym} -520 480 0 0 {name=l34 lab=SU_ACTIVE}
C {lab_pin.sym} -480 510 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -480 480 0 0 {name=l36 lab=VSS}
T {WIDE to VSS while active, keeps the tail split} -440 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 610 0 0 {name=MMIRROR1 l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 580 0 0 {name=l37 lab=MIRROR}
C {lab_pin.sym} -520 610 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} -480 640 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -480 610 0 0 {name=l40 lab=VSS}
T {W/L 1/100: VGS above 4 UT at ff and 70 C} -440 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 740 0 0 {name=MMIRROR2 l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 710 0 0 {name=l41 lab=NEAR}
C {lab_pin.sym} -520 740 0 0 {name=l42 lab=MIRROR}
C {lab_pin.sym} -480 770 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} -480 740 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 870 0 0 {name=MLOAD1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 840 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -520 870 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} -480 900 0 0 {name=l47 lab=LOAD1}
C {lab_pin.sym} -480 870 0 0 {name=l48 lab=VDD}
T {second stage load, IU/4} -440 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1000 0 0 {name=MLOAD2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 970 0 0 {name=l49 lab=LOAD1}
C {lab_pin.sym} -520 1000 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} -480 1030 0 0 {name=l51 lab=LOAD2}
C {lab_pin.sym} -480 1000 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1130 0 0 {name=MLOAD3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1100 0 0 {name=l53 lab=LOAD2}
C {lab_pin.sym} -520 1130 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} -480 1160 0 0 {name=l55 lab=LOAD3}
C {lab_pin.sym} -480 1130 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1260 0 0 {name=MLOAD4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1230 0 0 {name=l57 lab=LOAD3}
C {lab_pin.sym} -520 1260 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} -480 1290 0 0 {name=l59 lab=FAR_FLAG}
C {lab_pin.sym} -480 1260 0 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1390 0 0 {name=MGAIN l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1360 0 0 {name=l61 lab=FAR_FLAG}
C {lab_pin.sym} -520 1390 0 0 {name=l62 lab=NEAR}
C {lab_pin.sym} -480 1420 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} -480 1390 0 0 {name=l64 lab=VSS}
T {same size as the mirror} -440 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1520 0 0 {name=MCLOSEP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -520 1520 0 0 {name=l66 lab=FAR_FLAG}
C {lab_pin.sym} -480 1550 0 0 {name=l67 lab=CLOSE}
C {lab_pin.sym} -480 1520 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1650 0 0 {name=MCLOSEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1620 0 0 {name=l69 lab=CLOSE}
C {lab_pin.sym} -520 1650 0 0 {name=l70 lab=FAR_FLAG}
C {lab_pin.sym} -480 1680 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -480 1650 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1780 0 0 {name=MCLOSEBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -520 1780 0 0 {name=l74 lab=CLOSE}
C {lab_pin.sym} -480 1810 0 0 {name=l75 lab=CLOSE_B}
C {lab_pin.sym} -480 1780 0 0 {name=l76 lab=VDD}
T {clean far flag for the release gate} -440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1910 0 0 {name=MCLOSEBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1880 0 0 {name=l77 lab=CLOSE_B}
C {lab_pin.sym} -520 1910 0 0 {name=l78 lab=CLOSE}
C {lab_pin.sym} -480 1940 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} -480 1910 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 2040 0 0 {name=MFARSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 2010 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} -520 2040 0 0 {name=l82 lab=RUN}
C {lab_pin.sym} -480 2070 0 0 {name=l83 lab=FAR_FLAG}
C {lab_pin.sym} -480 2040 0 0 {name=l84 lab=VDD}
T {reads far until the core runs: starved pair cannot claim near} -440 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2170 0 0 {name=MNEARRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2140 0 0 {name=l85 lab=NEAR}
C {lab_pin.sym} -520 2170 0 0 {name=l86 lab=INJECT}
C {lab_pin.sym} -480 2200 0 0 {name=l87 lab=MIRROR}
C {lab_pin.sym} -480 2170 0 0 {name=l88 lab=VSS}
T {NEAR to the mirror diode until RUN; no VDS once running, so its leakage cannot block release} -440 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2300 0 0 {name=MMIRRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2270 0 0 {name=l89 lab=MIRROR}
C {lab_pin.sym} -520 2300 0 0 {name=l90 lab=INJECT}
C {lab_pin.sym} -480 2330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} -480 2300 0 0 {name=l92 lab=VSS}
T {mirror diode to VSS until RUN; its leakage can only widen the window} -440 2290 0 0 0.2 0.2 {}
T {Core running, and the kick} 100 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MRUNUP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 220 -530 0 0 {name=l95 lab=RUN_B}
C {lab_pin.sym} 220 -560 0 0 {name=l96 lab=VDD}
T {leaker pull-up, RUN at 0.125 to 0.141 V of VREFC} 260 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -430 0 0 {name=MRUNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -460 0 0 {name=l97 lab=RUN_B}
C {lab_pin.sym} 180 -430 0 0 {name=l98 lab=VREFC}
C {lab_pin.sym} 220 -400 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 220 -430 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CRUNUP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 200 -270 0 0 {name=l102 lab=RUN_B}
T {RUN_B follows a fast ramp} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=MRUNP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 180 -170 0 0 {name=l104 lab=RUN_B}
C {lab_pin.sym} 220 -140 0 0 {name=l105 lab=RUN}
C {lab_pin.sym} 220 -170 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MRUNN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l107 lab=RUN}
C {lab_pin.sym} 180 -40 0 0 {name=l108 lab=RUN_B}
C {lab_pin.sym} 220 -10 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MINJP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 180 90 0 0 {name=l112 lab=RUN}
C {lab_pin.sym} 220 120 0 0 {name=l113 lab=INJECT}
C {lab_pin.sym} 220 90 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MINJN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l115 lab=INJECT}
C {lab_pin.sym} 180 220 0 0 {name=l116 lab=RUN}
C {lab_pin.sym} 220 250 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MPULL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l119 lab=KICK}
C {lab_pin.sym} 180 350 0 0 {name=l120 lab=INJECT}
C {lab_pin.sym} 220 380 0 0 {name=l121 lab=VREFC}
C {lab_pin.sym} 220 350 0 0 {name=l122 lab=VSS}
T {ties the cascode gate to VREFC until RUN} 260 340 0 0 0.2 0.2 {}
T {Supply drop clamp} 800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MHOLDD l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 880 -560 0 0 {name=l124 lab=HOLD}
C {lab_pin.sym} 920 -530 0 0 {name=l125 lab=HOLD}
C {lab_pin.sym} 920 -560 0 0 {name=l126 lab=HOLD}
T {wide: HOLD within 20 mV of VDD soon after a ramp; well on HOLD, so it keeps its charge when VDD falls} 960 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -430 0 0 {name=CHOLD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -460 0 0 {name=l127 lab=HOLD}
C {lab_pin.sym} 900 -400 0 0 {name=l128 lab=VSS}
T {0.15 pF: holds the supply's last level} 960 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MDROP l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l129 lab=HOLD}
C {lab_pin.sym} 880 -300 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 920 -270 0 0 {name=l131 lab=DROP}
C {lab_pin.sym} 920 -300 0 0 {name=l132 lab=HOLD}
T {long: off for in-range steps (0.24 V), on when VDD falls a threshold below HOLD} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -170 0 0 {name=MDROPN l=50u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 0 {name=l133 lab=DROP}
C {lab_pin.sym} 880 -170 0 0 {name=l134 lab=MIRROR}
C {lab_pin.sym} 920 -140 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 920 -170 0 0 {name=l136 lab=VSS}
T {IU/8 from the comparator mirror: HOLD tracks falls under 1 V/ms at ss} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MPGCLAMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l137 lab=PG}
C {lab_pin.sym} 880 -40 0 0 {name=l138 lab=DROP}
C {lab_pin.sym} 920 -10 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 920 -40 0 0 {name=l140 lab=VSS}
T {PG to VSS, gate driven from HOLD however low VDD is} 960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=MDRST l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 60 0 0 {name=l141 lab=TIMER}
C {lab_pin.sym} 880 90 0 0 {name=l142 lab=DROP}
C {lab_pin.sym} 920 120 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 920 90 0 0 {name=l144 lab=VSS}
T {restarts the release timer} 960 80 0 0 0.2 0.2 {}
T {Core settled, VREFC no longer rising} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -560 0 0 {name=CSENSE model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -590 0 0 {name=l145 lab=VREFC}
C {lab_pin.sym} 1600 -530 0 0 {name=l146 lab=SLEW}
T {0.5 pF, about a third of VREFC's charging current} 1660 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -430 0 0 {name=MSLEWD l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -460 0 0 {name=l147 lab=SLEW}
C {lab_pin.sym} 1580 -430 0 0 {name=l148 lab=SLEW}
C {lab_pin.sym} 1620 -400 0 0 {name=l149 lab=VSS}
C {lab_pin.sym} 1620 -430 0 0 {name=l150 lab=VSS}
T {long: rest leakage a fifth of the reference} 1660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MSLEWM l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l151 lab=SET_N}
C {lab_pin.sym} 1580 -300 0 0 {name=l152 lab=SLEW}
C {lab_pin.sym} 1620 -270 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -170 0 0 {name=MCLAMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -200 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1580 -170 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1620 -140 0 0 {name=l157 lab=SLEW}
C {lab_pin.sym} 1620 -170 0 0 {name=l158 lab=VSS}
T {holds SLEW near VSS while VREFC falls} 1660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=MREF l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 1580 -40 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 1620 -10 0 0 {name=l161 lab=SET_N}
C {lab_pin.sym} 1620 -40 0 0 {name=l162 lab=VDD}
T {16 fingers of the core leaker's 0.5 um kind, 1/162 of it} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 90 0 0 {name=MREFHYS l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 60 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 1580 90 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1620 120 0 0 {name=l165 lab=REF_HYS}
C {lab_pin.sym} 1620 90 0 0 {name=l166 lab=VDD}
T {doubles the reference once settled: snap and hysteresis} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MREFSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l167 lab=REF_HYS}
C {lab_pin.sym} 1580 220 0 0 {name=l168 lab=SET_B}
C {lab_pin.sym} 1620 250 0 0 {name=l169 lab=SET_N}
C {lab_pin.sym} 1620 220 0 0 {name=l170 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MSETP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l171 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l172 lab=SET_N}
C {lab_pin.sym} 1620 380 0 0 {name=l173 lab=SET_B}
C {lab_pin.sym} 1620 350 0 0 {name=l174 lab=VDD}
T {0.5 um, not the logic's 0.15 um: SET_N sits under VDD at ss, and this inverter's threshold is the settle threshold} 1660 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MSETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l175 lab=SET_B}
C {lab_pin.sym} 1580 480 0 0 {name=l176 lab=SET_N}
C {lab_pin.sym} 1620 510 0 0 {name=l177 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l178 lab=VSS}
T {Timer clear, NAND of the core's three levels} 2200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MACTPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -590 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 2280 -560 0 0 {name=l180 lab=RUN}
C {lab_pin.sym} 2320 -530 0 0 {name=l181 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -560 0 0 {name=l182 lab=VDD}
T {logic at 0.15 um: its off-state leakage sets the running current at ff, 70 C (a longer gate leaks more here)} 2360 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -430 0 0 {name=MACTPD l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -460 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 2280 -430 0 0 {name=l184 lab=FED_OK}
C {lab_pin.sym} 2320 -400 0 0 {name=l185 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -430 0 0 {name=l186 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MACTPE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l188 lab=REF_OK}
C {lab_pin.sym} 2320 -270 0 0 {name=l189 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -300 0 0 {name=l190 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -170 0 0 {name=MACTNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -200 0 0 {name=l191 lab=ACTIVE_RAW}
C {lab_pin.sym} 2280 -170 0 0 {name=l192 lab=RUN}
C {lab_pin.sym} 2320 -140 0 0 {name=l193 lab=ACTIVE_MID2}
C {lab_pin.sym} 2320 -170 0 0 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=MACTND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 0 {name=l195 lab=ACTIVE_MID2}
C {lab_pin.sym} 2280 -40 0 0 {name=l196 lab=FED_OK}
C {lab_pin.sym} 2320 -10 0 0 {name=l197 lab=ACTIVE_MID4}
C {lab_pin.sym} 2320 -40 0 0 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 90 0 0 {name=MACTNE l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 60 0 0 {name=l199 lab=ACTIVE_MID4}
C {lab_pin.sym} 2280 90 0 0 {name=l200 lab=REF_OK}
C {lab_pin.sym} 2320 120 0 0 {name=l201 lab=VSS}
C {lab_pin.sym} 2320 90 0 0 {name=l202 lab=VSS}
T {Release timer} 2900 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -560 0 0 {name=MTIM1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 2980 -560 0 0 {name=l204 lab=VBP}
C {lab_pin.sym} 3020 -530 0 0 {name=l205 lab=TIM1}
C {lab_pin.sym} 3020 -560 0 0 {name=l206 lab=VDD}
T {four units in series, IU/4} 3060 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -430 0 0 {name=MTIM2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -460 0 0 {name=l207 lab=TIM1}
C {lab_pin.sym} 2980 -430 0 0 {name=l208 lab=VBP}
C {lab_pin.sym} 3020 -400 0 0 {name=l209 lab=TIM2}
C {lab_pin.sym} 3020 -430 0 0 {name=l210 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=MTIM3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l211 lab=TIM2}
C {lab_pin.sym} 2980 -300 0 0 {name=l212 lab=VBP}
C {lab_pin.sym} 3020 -270 0 0 {name=l213 lab=TIM3}
C {lab_pin.sym} 3020 -300 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -170 0 0 {name=MTIM4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -200 0 0 {name=l215 lab=TIM3}
C {lab_pin.sym} 2980 -170 0 0 {name=l216 lab=VBP}
C {lab_pin.sym} 3020 -140 0 0 {name=l217 lab=TIMER}
C {lab_pin.sym} 3020 -170 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 3000 -40 0 0 {name=CTIMER model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -70 0 0 {name=l219 lab=TIMER}
C {lab_pin.sym} 3000 -10 0 0 {name=l220 lab=VSS}
T {1.35 pF: 2.4 ms at ss, 0 C, twice the core's recovery from a deep dip} 3060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 90 0 0 {name=MTIMRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 60 0 0 {name=l221 lab=TIMER}
C {lab_pin.sym} 2980 90 0 0 {name=l222 lab=ACTIVE_RAW}
C {lab_pin.sym} 3020 120 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 3020 90 0 0 {name=l224 lab=VSS}
T {any level failing restarts the timer} 3060 80 0 0 0.2 0.2 {}
T {Sharpener, Schmitt trigger first} 3600 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -560 0 0 {name=MTRIGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -590 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 3680 -560 0 0 {name=l226 lab=TIMER}
C {lab_pin.sym} 3720 -530 0 0 {name=l227 lab=TRIGP}
C {lab_pin.sym} 3720 -560 0 0 {name=l228 lab=VDD}
T {one clean edge from the timer's ramp} 3760 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -430 0 0 {name=MTRIGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -460 0 0 {name=l229 lab=TRIGP}
C {lab_pin.sym} 3680 -430 0 0 {name=l230 lab=TIMER}
C {lab_pin.sym} 3720 -400 0 0 {name=l231 lab=HELD}
C {lab_pin.sym} 3720 -430 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -300 0 0 {name=MTRIGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -330 0 0 {name=l233 lab=HELD}
C {lab_pin.sym} 3680 -300 0 0 {name=l234 lab=TIMER}
C {lab_pin.sym} 3720 -270 0 0 {name=l235 lab=TRIGN}
C {lab_pin.sym} 3720 -300 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -170 0 0 {name=MTRIGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -200 0 0 {name=l237 lab=TRIGN}
C {lab_pin.sym} 3680 -170 0 0 {name=l238 lab=TIMER}
C {lab_pin.sym} 3720 -140 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 3720 -170 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -40 0 0 {name=MTRIGPF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -70 0 0 {name=l241 lab=VSS}
C {lab_pin.sym} 3680 -40 0 0 {name=l242 lab=HELD}
C {lab_pin.sym} 3720 -10 0 0 {name=l243 lab=TRIGP}
C {lab_pin.sym} 3720 -40 0 0 {name=l244 lab=VDD}
T {feedback pair sets the hysteresis} 3760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 90 0 0 {name=MTRIGNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 60 0 0 {name=l245 lab=TRIGN}
C {lab_pin.sym} 3680 90 0 0 {name=l246 lab=HELD}
C {lab_pin.sym} 3720 120 0 0 {name=l247 lab=VDD}
C {lab_pin.sym} 3720 90 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 220 0 0 {name=MSHARP2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 190 0 0 {name=l249 lab=VDD}
C {lab_pin.sym} 3680 220 0 0 {name=l250 lab=HELD}
C {lab_pin.sym} 3720 250 0 0 {name=l251 lab=HELD_P}
C {lab_pin.sym} 3720 220 0 0 {name=l252 lab=VDD}
T {NOR of the timer, far and not settled: CLOSE and SETTLED gate the release but do not clear the timer, so on a slow ramp the buffer's and the core's last approach run alongside it} 3760 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 350 0 0 {name=MSHARP2Q l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 320 0 0 {name=l253 lab=HELD_P}
C {lab_pin.sym} 3680 350 0 0 {name=l254 lab=CLOSE_B}
C {lab_pin.sym} 3720 380 0 0 {name=l255 lab=HELD_Q}
C {lab_pin.sym} 3720 350 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 480 0 0 {name=MSHARP2R l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 450 0 0 {name=l257 lab=HELD_Q}
C {lab_pin.sym} 3680 480 0 0 {name=l258 lab=SET_B}
C {lab_pin.sym} 3720 510 0 0 {name=l259 lab=HELD_B}
C {lab_pin.sym} 3720 480 0 0 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 610 0 0 {name=MSHARP2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 580 0 0 {name=l261 lab=HELD_B}
C {lab_pin.sym} 3680 610 0 0 {name=l262 lab=HELD}
C {lab_pin.sym} 3720 640 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 3720 610 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 740 0 0 {name=MSHARP2M l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 710 0 0 {name=l265 lab=HELD_B}
C {lab_pin.sym} 3680 740 0 0 {name=l266 lab=CLOSE_B}
C {lab_pin.sym} 3720 770 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 3720 740 0 0 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 870 0 0 {name=MSHARP2S l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 840 0 0 {name=l269 lab=HELD_B}
C {lab_pin.sym} 3680 870 0 0 {name=l270 lab=SET_B}
C {lab_pin.sym} 3720 900 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 3720 870 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1000 0 0 {name=MGATEP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 970 0 0 {name=l273 lab=VDD}
C {lab_pin.sym} 3680 1000 0 0 {name=l274 lab=HELD_B}
C {lab_pin.sym} 3720 1030 0 0 {name=l275 lab=GATE_S}
C {lab_pin.sym} 3720 1000 0 0 {name=l276 lab=VDD}
T {two stages of gain: CLOSE and SETTLED arrive slowly} 3760 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1130 0 0 {name=MGATEN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1100 0 0 {name=l277 lab=GATE_S}
C {lab_pin.sym} 3680 1130 0 0 {name=l278 lab=HELD_B}
C {lab_pin.sym} 3720 1160 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 3720 1130 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1260 0 0 {name=MSHARP3P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 1230 0 0 {name=l281 lab=VDD}
C {lab_pin.sym} 3680 1260 0 0 {name=l282 lab=GATE_S}
C {lab_pin.sym} 3720 1290 0 0 {name=l283 lab=HELD_C}
C {lab_pin.sym} 3720 1260 0 0 {name=l284 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1390 0 0 {name=MSHARP3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1360 0 0 {name=l285 lab=HELD_C}
C {lab_pin.sym} 3680 1390 0 0 {name=l286 lab=GATE_S}
C {lab_pin.sym} 3720 1420 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 3720 1390 0 0 {name=l288 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 1520 0 0 {name=MSHARP4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 1490 0 0 {name=l289 lab=VDD}
C {lab_pin.sym} 3680 1520 0 0 {name=l290 lab=HELD_C}
C {lab_pin.sym} 3720 1550 0 0 {name=l291 lab=SU_ACTIVE}
C {lab_pin.sym} 3720 1520 0 0 {name=l292 lab=VDD}
T {drives the power-good gate} 3760 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 1650 0 0 {name=MSHARP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 1620 0 0 {name=l293 lab=SU_ACTIVE}
C {lab_pin.sym} 3680 1650 0 0 {name=l294 lab=HELD_C}
C {lab_pin.sym} 3720 1680 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 3720 1650 0 0 {name=l296 lab=VSS}
T {Junction areas are left to the kit wrappers, which compute as, ad, ps and pd from w and ng} -600 -1100 0 0 0.2 0.2 {}
