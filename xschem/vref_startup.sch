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
C {opin.sym} -560 -730 0 0 {name=p6 lab=KICK}
C {opin.sym} -560 -700 0 0 {name=p7 lab=SU_ACTIVE}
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
C {lab_pin.sym} -480 -40 0 0 {name=l20 lab=VDD}
T {5 units on VREF against 8 on VREFC: releases 13 to 17 mV below VREFC} -440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 90 0 0 {name=MPAIRC l=2u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 60 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -520 90 0 0 {name=l22 lab=VREFC}
C {lab_pin.sym} -480 120 0 0 {name=l23 lab=NEAR}
C {lab_pin.sym} -480 90 0 0 {name=l24 lab=VDD}
T {4 um2 units for 1.2 mV of offset sigma} -440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 220 0 0 {name=MWIDE l=1u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 190 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -520 220 0 0 {name=l26 lab=VREFC}
C {lab_pin.sym} -480 250 0 0 {name=l27 lab=WIDE}
C {lab_pin.sym} -480 220 0 0 {name=l28 lab=VDD}
T {9 more units of the same W/L once released: re-arms near 40 mV, small gate on VREFC} -440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 350 0 0 {name=MWIDESW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 320 0 0 {name=l29 lab=WIDE}
C {lab_pin.sym} -520 350 0 0 {name=l30 lab=ACTIVE_RAW}
C {lab_pin.sym} -480 380 0 0 {name=l31 lab=NEAR}
C {lab_pin.sym} -480 350 0 0 {name=l32 lab=VDD}
T {joins WIDE to NEAR when released} -440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 480 0 0 {name=MWIDEDUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 450 0 0 {name=l33 lab=WIDE}
C {lab_pin.sym} -520 480 0 0 {name=l34 lab=ACTIVE_RAW}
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
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1520 0 0 {name=MCLOSEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1490 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} -520 1520 0 0 {name=l66 lab=FAR_FLAG}
C {lab_pin.sym} -480 1550 0 0 {name=l67 lab=CLOSE}
C {lab_pin.sym} -480 1520 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1650 0 0 {name=MCLOSEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1620 0 0 {name=l69 lab=CLOSE}
C {lab_pin.sym} -520 1650 0 0 {name=l70 lab=FAR_FLAG}
C {lab_pin.sym} -480 1680 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} -480 1650 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 1780 0 0 {name=MFARSET l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 1750 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -520 1780 0 0 {name=l74 lab=RUN}
C {lab_pin.sym} -480 1810 0 0 {name=l75 lab=FAR_FLAG}
C {lab_pin.sym} -480 1780 0 0 {name=l76 lab=VDD}
T {reads far until the core runs: starved pair cannot claim near} -440 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 1910 0 0 {name=MNEARRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 1880 0 0 {name=l77 lab=NEAR}
C {lab_pin.sym} -520 1910 0 0 {name=l78 lab=INJECT}
C {lab_pin.sym} -480 1940 0 0 {name=l79 lab=MIRROR}
C {lab_pin.sym} -480 1910 0 0 {name=l80 lab=VSS}
T {NEAR to the mirror diode until RUN; no VDS once running, so its leakage cannot block release} -440 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 2040 0 0 {name=MMIRRST l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -480 2010 0 0 {name=l81 lab=MIRROR}
C {lab_pin.sym} -520 2040 0 0 {name=l82 lab=INJECT}
C {lab_pin.sym} -480 2070 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} -480 2040 0 0 {name=l84 lab=VSS}
T {mirror diode to VSS until RUN; its leakage can only widen the window} -440 2030 0 0 0.2 0.2 {}
T {Core running, and the kick} 100 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MRUNUP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -590 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 180 -560 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 220 -530 0 0 {name=l87 lab=RUN_B}
C {lab_pin.sym} 220 -560 0 0 {name=l88 lab=VDD}
T {leaker pull-up, RUN near 0.1 V of VREFC} 260 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -430 0 0 {name=MRUNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -460 0 0 {name=l89 lab=RUN_B}
C {lab_pin.sym} 180 -430 0 0 {name=l90 lab=VREFC}
C {lab_pin.sym} 220 -400 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 220 -430 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -300 0 0 {name=CRUNUP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -330 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 200 -270 0 0 {name=l94 lab=RUN_B}
T {RUN_B follows a fast ramp} 260 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -170 0 0 {name=MRUNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -200 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 180 -170 0 0 {name=l96 lab=RUN_B}
C {lab_pin.sym} 220 -140 0 0 {name=l97 lab=RUN}
C {lab_pin.sym} 220 -170 0 0 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -40 0 0 {name=MRUNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l99 lab=RUN}
C {lab_pin.sym} 180 -40 0 0 {name=l100 lab=RUN_B}
C {lab_pin.sym} 220 -10 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 220 -40 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 90 0 0 {name=MINJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 60 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 180 90 0 0 {name=l104 lab=RUN}
C {lab_pin.sym} 220 120 0 0 {name=l105 lab=INJECT}
C {lab_pin.sym} 220 90 0 0 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=MINJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l107 lab=INJECT}
C {lab_pin.sym} 180 220 0 0 {name=l108 lab=RUN}
C {lab_pin.sym} 220 250 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 220 220 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 350 0 0 {name=MPULL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 320 0 0 {name=l111 lab=KICK}
C {lab_pin.sym} 180 350 0 0 {name=l112 lab=INJECT}
C {lab_pin.sym} 220 380 0 0 {name=l113 lab=VREFC}
C {lab_pin.sym} 220 350 0 0 {name=l114 lab=VSS}
T {ties the cascode gate to VREFC until RUN} 260 340 0 0 0.2 0.2 {}
T {Supply headroom over the core} 800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=MFEDD1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -590 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 880 -560 0 0 {name=l116 lab=FEDS1}
C {lab_pin.sym} 920 -530 0 0 {name=l117 lab=FEDS1}
C {lab_pin.sym} 920 -560 0 0 {name=l118 lab=VDD}
T {two diodes: FED at VDD - VREFC of 0.27 to 0.43 V} 960 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -430 0 0 {name=MFEDD2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -460 0 0 {name=l119 lab=FEDS1}
C {lab_pin.sym} 880 -430 0 0 {name=l120 lab=FEDS2}
C {lab_pin.sym} 920 -400 0 0 {name=l121 lab=FEDS2}
C {lab_pin.sym} 920 -430 0 0 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MFEDP l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l123 lab=FEDS2}
C {lab_pin.sym} 880 -300 0 0 {name=l124 lab=VREFC}
C {lab_pin.sym} 920 -270 0 0 {name=l125 lab=FED_N}
C {lab_pin.sym} 920 -300 0 0 {name=l126 lab=VDD}
T {sense, gate on VREFC} 960 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -170 0 0 {name=MFEDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -200 0 0 {name=l127 lab=FED_N}
C {lab_pin.sym} 880 -170 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 920 -140 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 920 -170 0 0 {name=l130 lab=VSS}
T {leaker pull-down, tracks the sense over corners} 960 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MFEDBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 880 -40 0 0 {name=l132 lab=FED_N}
C {lab_pin.sym} 920 -10 0 0 {name=l133 lab=FED_B}
C {lab_pin.sym} 920 -40 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 90 0 0 {name=MFEDBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 60 0 0 {name=l135 lab=FED_B}
C {lab_pin.sym} 880 90 0 0 {name=l136 lab=FED_N}
C {lab_pin.sym} 920 120 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 920 90 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MFEDP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l139 lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l140 lab=FED_B}
C {lab_pin.sym} 920 250 0 0 {name=l141 lab=FED}
C {lab_pin.sym} 920 220 0 0 {name=l142 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 350 0 0 {name=MFEDN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 0 {name=l143 lab=FED}
C {lab_pin.sym} 880 350 0 0 {name=l144 lab=FED_B}
C {lab_pin.sym} 920 380 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 920 350 0 0 {name=l146 lab=VSS}
T {Core settled, VREFC no longer rising} 1500 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -560 0 0 {name=CSENSE model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -590 0 0 {name=l147 lab=VREFC}
C {lab_pin.sym} 1600 -530 0 0 {name=l148 lab=SLEW}
T {0.5 pF, about a third of VREFC's charging current} 1660 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -430 0 0 {name=MSLEWD l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -460 0 0 {name=l149 lab=SLEW}
C {lab_pin.sym} 1580 -430 0 0 {name=l150 lab=SLEW}
C {lab_pin.sym} 1620 -400 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1620 -430 0 0 {name=l152 lab=VSS}
T {long: rest leakage a fifth of the reference} 1660 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MSLEWM l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l153 lab=SET_N}
C {lab_pin.sym} 1580 -300 0 0 {name=l154 lab=SLEW}
C {lab_pin.sym} 1620 -270 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 1620 -300 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -170 0 0 {name=MCLAMP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -200 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1580 -170 0 0 {name=l158 lab=VSS}
C {lab_pin.sym} 1620 -140 0 0 {name=l159 lab=SLEW}
C {lab_pin.sym} 1620 -170 0 0 {name=l160 lab=VSS}
T {holds SLEW near VSS while VREFC falls} 1660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -40 0 0 {name=MREF l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -70 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 1580 -40 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 1620 -10 0 0 {name=l163 lab=SET_N}
C {lab_pin.sym} 1620 -40 0 0 {name=l164 lab=VDD}
T {16 fingers of the core leaker's 0.5 um kind, 1/162 of it} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 90 0 0 {name=MREFHYS l=0.13u w=8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 60 0 0 {name=l165 lab=VDD}
C {lab_pin.sym} 1580 90 0 0 {name=l166 lab=VDD}
C {lab_pin.sym} 1620 120 0 0 {name=l167 lab=REF_HYS}
C {lab_pin.sym} 1620 90 0 0 {name=l168 lab=VDD}
T {doubles the reference once settled: snap and hysteresis} 1660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 220 0 0 {name=MREFSW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 190 0 0 {name=l169 lab=REF_HYS}
C {lab_pin.sym} 1580 220 0 0 {name=l170 lab=SET_B}
C {lab_pin.sym} 1620 250 0 0 {name=l171 lab=SET_N}
C {lab_pin.sym} 1620 220 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 350 0 0 {name=MSETP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l173 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l174 lab=SET_N}
C {lab_pin.sym} 1620 380 0 0 {name=l175 lab=SET_B}
C {lab_pin.sym} 1620 350 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 480 0 0 {name=MSETN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 450 0 0 {name=l177 lab=SET_B}
C {lab_pin.sym} 1580 480 0 0 {name=l178 lab=SET_N}
C {lab_pin.sym} 1620 510 0 0 {name=l179 lab=VSS}
C {lab_pin.sym} 1620 480 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 610 0 0 {name=MSETP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 580 0 0 {name=l181 lab=VDD}
C {lab_pin.sym} 1580 610 0 0 {name=l182 lab=SET_B}
C {lab_pin.sym} 1620 640 0 0 {name=l183 lab=SETTLED}
C {lab_pin.sym} 1620 610 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 740 0 0 {name=MSETN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 710 0 0 {name=l185 lab=SETTLED}
C {lab_pin.sym} 1580 740 0 0 {name=l186 lab=SET_B}
C {lab_pin.sym} 1620 770 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 1620 740 0 0 {name=l188 lab=VSS}
T {Release, NAND of four levels} 2200 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -560 0 0 {name=MACTPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -590 0 0 {name=l189 lab=VDD}
C {lab_pin.sym} 2280 -560 0 0 {name=l190 lab=CLOSE}
C {lab_pin.sym} 2320 -530 0 0 {name=l191 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -560 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -430 0 0 {name=MACTPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -460 0 0 {name=l193 lab=VDD}
C {lab_pin.sym} 2280 -430 0 0 {name=l194 lab=RUN}
C {lab_pin.sym} 2320 -400 0 0 {name=l195 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -430 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MACTPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 0 {name=l197 lab=VDD}
C {lab_pin.sym} 2280 -300 0 0 {name=l198 lab=SETTLED}
C {lab_pin.sym} 2320 -270 0 0 {name=l199 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -300 0 0 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -170 0 0 {name=MACTPD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -200 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 2280 -170 0 0 {name=l202 lab=FED}
C {lab_pin.sym} 2320 -140 0 0 {name=l203 lab=ACTIVE_RAW}
C {lab_pin.sym} 2320 -170 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -40 0 0 {name=MACTNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -70 0 0 {name=l205 lab=ACTIVE_RAW}
C {lab_pin.sym} 2280 -40 0 0 {name=l206 lab=CLOSE}
C {lab_pin.sym} 2320 -10 0 0 {name=l207 lab=ACTIVE_MID1}
C {lab_pin.sym} 2320 -40 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 90 0 0 {name=MACTNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 60 0 0 {name=l209 lab=ACTIVE_MID1}
C {lab_pin.sym} 2280 90 0 0 {name=l210 lab=RUN}
C {lab_pin.sym} 2320 120 0 0 {name=l211 lab=ACTIVE_MID2}
C {lab_pin.sym} 2320 90 0 0 {name=l212 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 220 0 0 {name=MACTNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 190 0 0 {name=l213 lab=ACTIVE_MID2}
C {lab_pin.sym} 2280 220 0 0 {name=l214 lab=SETTLED}
C {lab_pin.sym} 2320 250 0 0 {name=l215 lab=ACTIVE_MID3}
C {lab_pin.sym} 2320 220 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 350 0 0 {name=MACTND l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 320 0 0 {name=l217 lab=ACTIVE_MID3}
C {lab_pin.sym} 2280 350 0 0 {name=l218 lab=FED}
C {lab_pin.sym} 2320 380 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 2320 350 0 0 {name=l220 lab=VSS}
T {Sharpener, Schmitt trigger first} 2900 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -560 0 0 {name=MTRIGP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -590 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 2980 -560 0 0 {name=l222 lab=ACTIVE_RAW}
C {lab_pin.sym} 3020 -530 0 0 {name=l223 lab=TRIGP}
C {lab_pin.sym} 3020 -560 0 0 {name=l224 lab=VDD}
T {one clean edge from a slow NAND output} 3060 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -430 0 0 {name=MTRIGP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -460 0 0 {name=l225 lab=TRIGP}
C {lab_pin.sym} 2980 -430 0 0 {name=l226 lab=ACTIVE_RAW}
C {lab_pin.sym} 3020 -400 0 0 {name=l227 lab=ACTIVE_B}
C {lab_pin.sym} 3020 -430 0 0 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=MTRIGN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l229 lab=ACTIVE_B}
C {lab_pin.sym} 2980 -300 0 0 {name=l230 lab=ACTIVE_RAW}
C {lab_pin.sym} 3020 -270 0 0 {name=l231 lab=TRIGN}
C {lab_pin.sym} 3020 -300 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -170 0 0 {name=MTRIGN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -200 0 0 {name=l233 lab=TRIGN}
C {lab_pin.sym} 2980 -170 0 0 {name=l234 lab=ACTIVE_RAW}
C {lab_pin.sym} 3020 -140 0 0 {name=l235 lab=VSS}
C {lab_pin.sym} 3020 -170 0 0 {name=l236 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -40 0 0 {name=MTRIGPF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 0 {name=l237 lab=VSS}
C {lab_pin.sym} 2980 -40 0 0 {name=l238 lab=ACTIVE_B}
C {lab_pin.sym} 3020 -10 0 0 {name=l239 lab=TRIGP}
C {lab_pin.sym} 3020 -40 0 0 {name=l240 lab=VDD}
T {feedback pair sets the hysteresis} 3060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 90 0 0 {name=MTRIGNF l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 60 0 0 {name=l241 lab=TRIGN}
C {lab_pin.sym} 2980 90 0 0 {name=l242 lab=ACTIVE_B}
C {lab_pin.sym} 3020 120 0 0 {name=l243 lab=VDD}
C {lab_pin.sym} 3020 90 0 0 {name=l244 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 220 0 0 {name=MSHARP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 190 0 0 {name=l245 lab=VDD}
C {lab_pin.sym} 2980 220 0 0 {name=l246 lab=ACTIVE_B}
C {lab_pin.sym} 3020 250 0 0 {name=l247 lab=ACTIVE_C}
C {lab_pin.sym} 3020 220 0 0 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 350 0 0 {name=MSHARP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 320 0 0 {name=l249 lab=ACTIVE_C}
C {lab_pin.sym} 2980 350 0 0 {name=l250 lab=ACTIVE_B}
C {lab_pin.sym} 3020 380 0 0 {name=l251 lab=VSS}
C {lab_pin.sym} 3020 350 0 0 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 480 0 0 {name=MSHARP3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 450 0 0 {name=l253 lab=VDD}
C {lab_pin.sym} 2980 480 0 0 {name=l254 lab=ACTIVE_C}
C {lab_pin.sym} 3020 510 0 0 {name=l255 lab=ACTIVE_D}
C {lab_pin.sym} 3020 480 0 0 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 610 0 0 {name=MSHARP3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 580 0 0 {name=l257 lab=ACTIVE_D}
C {lab_pin.sym} 2980 610 0 0 {name=l258 lab=ACTIVE_C}
C {lab_pin.sym} 3020 640 0 0 {name=l259 lab=VSS}
C {lab_pin.sym} 3020 610 0 0 {name=l260 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 740 0 0 {name=MSHARP4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 710 0 0 {name=l261 lab=VDD}
C {lab_pin.sym} 2980 740 0 0 {name=l262 lab=ACTIVE_D}
C {lab_pin.sym} 3020 770 0 0 {name=l263 lab=SU_ACTIVE}
C {lab_pin.sym} 3020 740 0 0 {name=l264 lab=VDD}
T {drives the power-good gate} 3060 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 870 0 0 {name=MSHARP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 840 0 0 {name=l265 lab=SU_ACTIVE}
C {lab_pin.sym} 2980 870 0 0 {name=l266 lab=ACTIVE_D}
C {lab_pin.sym} 3020 900 0 0 {name=l267 lab=VSS}
C {lab_pin.sym} 3020 870 0 0 {name=l268 lab=VSS}
T {Junction areas are left to the kit wrappers, which compute as, ad, ps and pd from w and ng} -600 -1100 0 0 0.2 0.2 {}
