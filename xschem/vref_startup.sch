v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_startup.sch : start-up, release and re-arm of the core} -600 -1020 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -600 -990 0 0 0.3 0.3 {}
T {Ports} -600 -940 0 0 0.3 0.3 {}
C {iopin.sym} -560 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -870 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -840 0 0 {name=p3 lab=VBP}
C {iopin.sym} -560 -810 0 0 {name=p4 lab=VREFC}
C {iopin.sym} -560 -780 0 0 {name=p5 lab=VREF}
C {iopin.sym} -560 -750 0 0 {name=p6 lab=KICK}
C {iopin.sym} -560 -720 0 0 {name=p7 lab=SU_ACTIVE}
T {Comparator, VREF against VREFC} -600 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -560 0 0 {name=MTAIL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -590 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -580 -560 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -540 -530 0 0 {name=l3 lab=TAIL1}
C {lab_pin.sym} -540 -560 0 0 {name=l4 lab=VDD}
T {unit copies in series, tail near IU/4} -500 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -430 0 0 {name=MTAIL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -460 0 0 {name=l5 lab=TAIL1}
C {lab_pin.sym} -580 -430 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} -540 -400 0 0 {name=l7 lab=TAIL2}
C {lab_pin.sym} -540 -430 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -300 0 0 {name=MTAIL3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -330 0 0 {name=l9 lab=TAIL2}
C {lab_pin.sym} -580 -300 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} -540 -270 0 0 {name=l11 lab=TAIL3}
C {lab_pin.sym} -540 -300 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -170 0 0 {name=MTAIL4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -200 0 0 {name=l13 lab=TAIL3}
C {lab_pin.sym} -580 -170 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} -540 -140 0 0 {name=l15 lab=TAIL}
C {lab_pin.sym} -540 -170 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -40 0 0 {name=MPAIRV l=1u w=1u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 -70 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} -580 -40 0 0 {name=l18 lab=VREF}
C {lab_pin.sym} -540 -10 0 0 {name=l19 lab=MIRROR}
C {lab_pin.sym} -540 -40 0 0 {name=l20 lab=VDD}
T {7 units on VREF, diode side} -500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 90 0 0 {name=MPAIRC l=1u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 60 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -580 90 0 0 {name=l22 lab=VREFC}
C {lab_pin.sym} -540 120 0 0 {name=l23 lab=NEAR}
C {lab_pin.sym} -540 90 0 0 {name=l24 lab=VDD}
T {9 units on VREFC, NEAR side, release near 8 mV} -500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 220 0 0 {name=MWIDE l=1u w=1u ng=1 m=9 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 190 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -580 220 0 0 {name=l26 lab=VREFC}
C {lab_pin.sym} -540 250 0 0 {name=l27 lab=WIDE}
C {lab_pin.sym} -540 220 0 0 {name=l28 lab=VDD}
T {9 more units while idle, re-arm near 30 mV} -500 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 350 0 0 {name=MWIDESW l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -540 320 0 0 {name=l29 lab=WIDE}
C {lab_pin.sym} -580 350 0 0 {name=l30 lab=ACTIVE_RAW}
C {lab_pin.sym} -540 380 0 0 {name=l31 lab=NEAR}
C {lab_pin.sym} -540 350 0 0 {name=l32 lab=VDD}
T {on while ACTIVE_RAW is low} -500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 450 0 0 {name=MWIDEDUMP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -540 420 0 0 {name=l189 lab=WIDE}
C {lab_pin.sym} -580 450 0 0 {name=l190 lab=ACTIVE_RAW}
C {lab_pin.sym} -540 480 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} -540 450 0 0 {name=l192 lab=VSS}
T {dumps WIDE while active, tail current constant} -500 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 -560 0 0 {name=MMIRROR1 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 -590 0 0 {name=l33 lab=MIRROR}
C {lab_pin.sym} -130 -560 0 0 {name=l34 lab=MIRROR}
C {lab_pin.sym} -90 -530 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} -90 -560 0 0 {name=l36 lab=VSS}
T {4 um2 per side, long for VGS above 4 UT} -50 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 -430 0 0 {name=MMIRROR2 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 -460 0 0 {name=l37 lab=NEAR}
C {lab_pin.sym} -130 -430 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} -90 -400 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} -90 -430 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 -300 0 0 {name=MLOAD1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -90 -330 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} -130 -300 0 0 {name=l42 lab=VBP}
C {lab_pin.sym} -90 -270 0 0 {name=l43 lab=LOAD1}
C {lab_pin.sym} -90 -300 0 0 {name=l44 lab=VDD}
T {second stage load, IU/4, FAR_FLAG} -50 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 -170 0 0 {name=MLOAD2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -90 -200 0 0 {name=l45 lab=LOAD1}
C {lab_pin.sym} -130 -170 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} -90 -140 0 0 {name=l47 lab=LOAD2}
C {lab_pin.sym} -90 -170 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 -40 0 0 {name=MLOAD3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -90 -70 0 0 {name=l49 lab=LOAD2}
C {lab_pin.sym} -130 -40 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} -90 -10 0 0 {name=l51 lab=LOAD3}
C {lab_pin.sym} -90 -40 0 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 90 0 0 {name=MLOAD4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -90 60 0 0 {name=l53 lab=LOAD3}
C {lab_pin.sym} -130 90 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} -90 120 0 0 {name=l55 lab=FAR_FLAG}
C {lab_pin.sym} -90 90 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 220 0 0 {name=MGAIN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 190 0 0 {name=l57 lab=FAR_FLAG}
C {lab_pin.sym} -130 220 0 0 {name=l58 lab=NEAR}
C {lab_pin.sym} -90 250 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} -90 220 0 0 {name=l60 lab=VSS}
T {quarter of the mirror, on while close; a starved pair reads far} -50 180 0 0 0.2 0.2 {}
T {Core running} 300 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -560 0 0 {name=MRUNUP l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -590 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 320 -560 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 360 -530 0 0 {name=l63 lab=RUN_B}
C {lab_pin.sym} 360 -560 0 0 {name=l64 lab=VDD}
T {leakage pull-up, trip near VREFC = 0.1 V} 400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -430 0 0 {name=MRUNDN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -460 0 0 {name=l65 lab=RUN_B}
C {lab_pin.sym} 320 -430 0 0 {name=l66 lab=VREFC}
C {lab_pin.sym} 360 -400 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 360 -430 0 0 {name=l68 lab=VSS}
T {smallest gate, its tunnelling loads VREFC} 400 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -300 0 0 {name=MRUNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 360 -330 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 320 -300 0 0 {name=l70 lab=RUN_B}
C {lab_pin.sym} 360 -270 0 0 {name=l71 lab=RUN}
C {lab_pin.sym} 360 -300 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -170 0 0 {name=MRUNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 -200 0 0 {name=l73 lab=RUN}
C {lab_pin.sym} 320 -170 0 0 {name=l74 lab=RUN_B}
C {lab_pin.sym} 360 -140 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 360 -170 0 0 {name=l76 lab=VSS}
T {Settled detector, replica at 1/13 of the core} 1200 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -560 0 0 {name=MREPSW l=3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -590 0 0 {name=l77 lab=VREFC}
C {lab_pin.sym} 1220 -560 0 0 {name=l78 lab=ACTIVE_RAW}
C {lab_pin.sym} 1260 -530 0 0 {name=l79 lab=REPLICA_TOP}
C {lab_pin.sym} 1260 -560 0 0 {name=l80 lab=VSS}
T {long, off leakage into VREFC} 1300 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -430 0 0 {name=MREPLEAK l=0.13u w=23.85u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -460 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 1220 -430 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 1260 -400 0 0 {name=l83 lab=REPLICA_LEAK}
C {lab_pin.sym} 1260 -430 0 0 {name=l84 lab=VDD}
T {MLEAK/13} 1300 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -300 0 0 {name=MREPCAS l=2u w=1.54u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l85 lab=REPLICA_LEAK}
C {lab_pin.sym} 1220 -300 0 0 {name=l86 lab=KICK}
C {lab_pin.sym} 1260 -270 0 0 {name=l87 lab=REPLICA_TOP}
C {lab_pin.sym} 1260 -300 0 0 {name=l88 lab=VDD}
T {MCAS/13} 1300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -170 0 0 {name=MREP5 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -200 0 0 {name=l89 lab=REPLICA_TOP}
C {lab_pin.sym} 1220 -170 0 0 {name=l90 lab=REPLICA_TOP}
C {lab_pin.sym} 1260 -140 0 0 {name=l91 lab=REPLICA4}
C {lab_pin.sym} 1260 -170 0 0 {name=l92 lab=VSS}
T {MCELL/13, 50 fingers} 1300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -40 0 0 {name=MREP4 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 -70 0 0 {name=l93 lab=REPLICA4}
C {lab_pin.sym} 1220 -40 0 0 {name=l94 lab=REPLICA4}
C {lab_pin.sym} 1260 -10 0 0 {name=l95 lab=REPLICA3}
C {lab_pin.sym} 1260 -40 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 90 0 0 {name=MREP3 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 60 0 0 {name=l97 lab=REPLICA3}
C {lab_pin.sym} 1220 90 0 0 {name=l98 lab=REPLICA3}
C {lab_pin.sym} 1260 120 0 0 {name=l99 lab=REPLICA2}
C {lab_pin.sym} 1260 90 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 220 0 0 {name=MREP2 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l101 lab=REPLICA2}
C {lab_pin.sym} 1220 220 0 0 {name=l102 lab=REPLICA2}
C {lab_pin.sym} 1260 250 0 0 {name=l103 lab=REPLICA1}
C {lab_pin.sym} 1260 220 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 350 0 0 {name=MREP1 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 320 0 0 {name=l105 lab=REPLICA1}
C {lab_pin.sym} 1220 350 0 0 {name=l106 lab=REPLICA1}
C {lab_pin.sym} 1260 380 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 1260 350 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 -560 0 0 {name=MSENSE1 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 -590 0 0 {name=l109 lab=SENSE_MID}
C {lab_pin.sym} 1670 -560 0 0 {name=l110 lab=REPLICA1}
C {lab_pin.sym} 1710 -530 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1710 -560 0 0 {name=l112 lab=VSS}
T {copy of the bottom two cells} 1750 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 -430 0 0 {name=MSENSE2 l=0.16u w=7.5u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 -460 0 0 {name=l113 lab=SETTLED_B}
C {lab_pin.sym} 1670 -430 0 0 {name=l114 lab=REPLICA2}
C {lab_pin.sym} 1710 -400 0 0 {name=l115 lab=SENSE_MID}
C {lab_pin.sym} 1710 -430 0 0 {name=l116 lab=VSS}
T {holds SENSE_MID at REPLICA1} 1750 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -300 0 0 {name=MREFLEAK l=0.13u w=17.9u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 -330 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1670 -300 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1710 -270 0 0 {name=l119 lab=REF_LEAK}
C {lab_pin.sym} 1710 -300 0 0 {name=l120 lab=VDD}
T {0.75 x MLEAK/13, settled threshold} 1750 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -170 0 0 {name=MREFCAS l=2u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 -200 0 0 {name=l121 lab=REF_LEAK}
C {lab_pin.sym} 1670 -170 0 0 {name=l122 lab=KICK}
C {lab_pin.sym} 1710 -140 0 0 {name=l123 lab=SETTLED_B}
C {lab_pin.sym} 1710 -170 0 0 {name=l124 lab=VDD}
T {same VSD as MLEAK} 1750 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1690 -40 0 0 {name=MDEFAULT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1710 -70 0 0 {name=l125 lab=VDD}
C {lab_pin.sym} 1670 -40 0 0 {name=l126 lab=VDD}
C {lab_pin.sym} 1710 -10 0 0 {name=l127 lab=SETTLED_B}
C {lab_pin.sym} 1710 -40 0 0 {name=l128 lab=VDD}
T {not settled while the core is off} 1750 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 90 0 0 {name=MHYST l=0.16u w=1.5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 60 0 0 {name=l129 lab=HYST}
C {lab_pin.sym} 1670 90 0 0 {name=l130 lab=REPLICA1}
C {lab_pin.sym} 1710 120 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1710 90 0 0 {name=l132 lab=VSS}
T {20 % hysteresis} 1750 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 220 0 0 {name=MHYSTSW l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 190 0 0 {name=l133 lab=SETTLED_B}
C {lab_pin.sym} 1670 220 0 0 {name=l134 lab=SETTLED}
C {lab_pin.sym} 1710 250 0 0 {name=l135 lab=HYST}
C {lab_pin.sym} 1710 220 0 0 {name=l136 lab=VSS}
T {Settled flag, release and kick} 2100 -660 0 0 0.3 0.3 {}
T {SETTLED = not SETTLED_B} 2200 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -430 0 0 {name=MHOLDPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -460 0 0 {name=l141 lab=VDD}
C {lab_pin.sym} 2120 -430 0 0 {name=l142 lab=SETTLED_B}
C {lab_pin.sym} 2160 -400 0 0 {name=l143 lab=SETTLED}
C {lab_pin.sym} 2160 -430 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -170 0 0 {name=MHOLDNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 -200 0 0 {name=l149 lab=SETTLED}
C {lab_pin.sym} 2120 -170 0 0 {name=l150 lab=SETTLED_B}
C {lab_pin.sym} 2160 -140 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2160 -170 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -40 0 0 {name=MACTPA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 -70 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 2120 -40 0 0 {name=l154 lab=CLOSE}
C {lab_pin.sym} 2160 -10 0 0 {name=l155 lab=ACTIVE_RAW}
C {lab_pin.sym} 2160 -40 0 0 {name=l156 lab=VDD}
T {ACTIVE_RAW = not (CLOSE and RUN and SETTLED)} 2200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 90 0 0 {name=MACTPB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 60 0 0 {name=l157 lab=VDD}
C {lab_pin.sym} 2120 90 0 0 {name=l158 lab=RUN}
C {lab_pin.sym} 2160 120 0 0 {name=l159 lab=ACTIVE_RAW}
C {lab_pin.sym} 2160 90 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 220 0 0 {name=MACTPC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2160 190 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 2120 220 0 0 {name=l162 lab=SETTLED}
C {lab_pin.sym} 2160 250 0 0 {name=l163 lab=ACTIVE_RAW}
C {lab_pin.sym} 2160 220 0 0 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 350 0 0 {name=MACTNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2160 320 0 0 {name=l165 lab=ACTIVE_RAW}
C {lab_pin.sym} 2120 350 0 0 {name=l166 lab=CLOSE}
C {lab_pin.sym} 2160 380 0 0 {name=l167 lab=ACTIVE_MID1}
C {lab_pin.sym} 2160 350 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 -560 0 0 {name=MACTNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 -590 0 0 {name=l169 lab=ACTIVE_MID1}
C {lab_pin.sym} 2570 -560 0 0 {name=l170 lab=RUN}
C {lab_pin.sym} 2610 -530 0 0 {name=l171 lab=ACTIVE_MID2}
C {lab_pin.sym} 2610 -560 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 -430 0 0 {name=MACTNC l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 -460 0 0 {name=l173 lab=ACTIVE_MID2}
C {lab_pin.sym} 2570 -430 0 0 {name=l174 lab=SETTLED}
C {lab_pin.sym} 2610 -400 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 2610 -430 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 -300 0 0 {name=MINJP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2610 -330 0 0 {name=l177 lab=VDD}
C {lab_pin.sym} 2570 -300 0 0 {name=l178 lab=RUN}
C {lab_pin.sym} 2610 -270 0 0 {name=l179 lab=INJECT}
C {lab_pin.sym} 2610 -300 0 0 {name=l180 lab=VDD}
T {INJECT while the core is off} 2650 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 -170 0 0 {name=MINJN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 -200 0 0 {name=l181 lab=INJECT}
C {lab_pin.sym} 2570 -170 0 0 {name=l182 lab=RUN}
C {lab_pin.sym} 2610 -140 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 2610 -170 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 -40 0 0 {name=MPULL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2610 -70 0 0 {name=l185 lab=KICK}
C {lab_pin.sym} 2570 -40 0 0 {name=l186 lab=INJECT}
C {lab_pin.sym} 2610 -10 0 0 {name=l187 lab=VREFC}
C {lab_pin.sym} 2610 -40 0 0 {name=l188 lab=VSS}
T {KICK into VREFC, off at VGS = -VREFC} 2650 -80 0 0 0.2 0.2 {}
T {Output sharpener} 3040 -660 0 0 0.3 0.3 {}
T {four inverters, edge in tens of ps, outside the loop} 3100 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -560 0 0 {name=MSHARP1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -590 0 0 {name=l300 lab=VDD}
C {lab_pin.sym} 3020 -560 0 0 {name=l301 lab=ACTIVE_RAW}
C {lab_pin.sym} 3060 -530 0 0 {name=l302 lab=ACTIVE_B}
C {lab_pin.sym} 3060 -560 0 0 {name=l303 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -430 0 0 {name=MSHARP1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -460 0 0 {name=l304 lab=ACTIVE_B}
C {lab_pin.sym} 3020 -430 0 0 {name=l305 lab=ACTIVE_RAW}
C {lab_pin.sym} 3060 -400 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 3060 -430 0 0 {name=l307 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -300 0 0 {name=MSHARP2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -330 0 0 {name=l308 lab=VDD}
C {lab_pin.sym} 3020 -300 0 0 {name=l309 lab=ACTIVE_B}
C {lab_pin.sym} 3060 -270 0 0 {name=l310 lab=ACTIVE_C}
C {lab_pin.sym} 3060 -300 0 0 {name=l311 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 -170 0 0 {name=MSHARP2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 -200 0 0 {name=l312 lab=ACTIVE_C}
C {lab_pin.sym} 3020 -170 0 0 {name=l313 lab=ACTIVE_B}
C {lab_pin.sym} 3060 -140 0 0 {name=l314 lab=VSS}
C {lab_pin.sym} 3060 -170 0 0 {name=l315 lab=VSS}
T {minimum devices, leakage in pA} 3100 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -40 0 0 {name=MSHARP3P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 -70 0 0 {name=l316 lab=VDD}
C {lab_pin.sym} 3020 -40 0 0 {name=l317 lab=ACTIVE_C}
C {lab_pin.sym} 3060 -10 0 0 {name=l318 lab=ACTIVE_D}
C {lab_pin.sym} 3060 -40 0 0 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 90 0 0 {name=MSHARP3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 60 0 0 {name=l320 lab=ACTIVE_D}
C {lab_pin.sym} 3020 90 0 0 {name=l321 lab=ACTIVE_C}
C {lab_pin.sym} 3060 120 0 0 {name=l322 lab=VSS}
C {lab_pin.sym} 3060 90 0 0 {name=l323 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 220 0 0 {name=MSHARP4P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 190 0 0 {name=l324 lab=VDD}
C {lab_pin.sym} 3020 220 0 0 {name=l325 lab=ACTIVE_D}
C {lab_pin.sym} 3060 250 0 0 {name=l326 lab=SU_ACTIVE}
C {lab_pin.sym} 3060 220 0 0 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 350 0 0 {name=MSHARP4N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3060 320 0 0 {name=l328 lab=SU_ACTIVE}
C {lab_pin.sym} 3020 350 0 0 {name=l329 lab=ACTIVE_D}
C {lab_pin.sym} 3060 380 0 0 {name=l330 lab=VSS}
C {lab_pin.sym} 3060 350 0 0 {name=l331 lab=VSS}
T {double width, drives the PG gate} 3100 310 0 0 0.2 0.2 {}
T {Estimated wire loads, removed once drawn} -600 700 0 0 0.3 0.3 {}
C {capa.sym} -600 780 0 0 {name=CWNEAR value=1f m=1}
C {lab_pin.sym} -600 750 0 0 {name=l400 lab=NEAR}
C {lab_pin.sym} -600 810 0 0 {name=l401 lab=VSS}
C {capa.sym} -500 780 0 0 {name=CWCLOSE value=1f m=1}
C {lab_pin.sym} -500 750 0 0 {name=l402 lab=CLOSE}
C {lab_pin.sym} -500 810 0 0 {name=l403 lab=VSS}
C {capa.sym} -400 780 0 0 {name=CWMIRROR value=1f m=1}
C {lab_pin.sym} -400 750 0 0 {name=l404 lab=MIRROR}
C {lab_pin.sym} -400 810 0 0 {name=l405 lab=VSS}
C {capa.sym} -300 780 0 0 {name=CWWIDE value=1f m=1}
C {lab_pin.sym} -300 750 0 0 {name=l406 lab=WIDE}
C {lab_pin.sym} -300 810 0 0 {name=l407 lab=VSS}
C {capa.sym} -200 780 0 0 {name=CWRUNB value=1f m=1}
C {lab_pin.sym} -200 750 0 0 {name=l408 lab=RUN_B}
C {lab_pin.sym} -200 810 0 0 {name=l409 lab=VSS}
C {capa.sym} -100 780 0 0 {name=CWRUN value=1f m=1}
C {lab_pin.sym} -100 750 0 0 {name=l410 lab=RUN}
C {lab_pin.sym} -100 810 0 0 {name=l411 lab=VSS}
C {capa.sym} 0 780 0 0 {name=CWSETTLEDB value=1f m=1}
C {lab_pin.sym} 0 750 0 0 {name=l412 lab=SETTLED_B}
C {lab_pin.sym} 0 810 0 0 {name=l413 lab=VSS}
C {capa.sym} 100 780 0 0 {name=CWSETTLED value=1f m=1}
C {lab_pin.sym} 100 750 0 0 {name=l414 lab=SETTLED}
C {lab_pin.sym} 100 810 0 0 {name=l415 lab=VSS}
C {capa.sym} 200 780 0 0 {name=CWSENSEMID value=1f m=1}
C {lab_pin.sym} 200 750 0 0 {name=l416 lab=SENSE_MID}
C {lab_pin.sym} 200 810 0 0 {name=l417 lab=VSS}
C {capa.sym} 300 780 0 0 {name=CWHYST value=1f m=1}
C {lab_pin.sym} 300 750 0 0 {name=l418 lab=HYST}
C {lab_pin.sym} 300 810 0 0 {name=l419 lab=VSS}
C {capa.sym} 400 780 0 0 {name=CWACTIVERAW value=1f m=1}
C {lab_pin.sym} 400 750 0 0 {name=l420 lab=ACTIVE_RAW}
C {lab_pin.sym} 400 810 0 0 {name=l421 lab=VSS}
C {capa.sym} 500 780 0 0 {name=CWACTIVEB value=1f m=1}
C {lab_pin.sym} 500 750 0 0 {name=l422 lab=ACTIVE_B}
C {lab_pin.sym} 500 810 0 0 {name=l423 lab=VSS}
C {capa.sym} 600 780 0 0 {name=CWACTIVEC value=1f m=1}
C {lab_pin.sym} 600 750 0 0 {name=l424 lab=ACTIVE_C}
C {lab_pin.sym} 600 810 0 0 {name=l425 lab=VSS}
C {capa.sym} 700 780 0 0 {name=CWACTIVED value=1f m=1}
C {lab_pin.sym} 700 750 0 0 {name=l426 lab=ACTIVE_D}
C {lab_pin.sym} 700 810 0 0 {name=l427 lab=VSS}
C {capa.sym} 800 780 0 0 {name=CWINJECT value=1f m=1}
C {lab_pin.sym} 800 750 0 0 {name=l428 lab=INJECT}
C {lab_pin.sym} 800 810 0 0 {name=l429 lab=VSS}
C {capa.sym} 900 780 0 0 {name=CWSUACTIVE value=3f m=1}
C {lab_pin.sym} 900 750 0 0 {name=l430 lab=SU_ACTIVE}
C {lab_pin.sym} 900 810 0 0 {name=l431 lab=VSS}
T {local nets 1 fF, SU_ACTIVE to the PG gate 3 fF; a net without one stalls the solver} -600 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -110 350 0 0 {name=MCLOSEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -90 320 0 0 {name=l500 lab=VDD}
C {lab_pin.sym} -130 350 0 0 {name=l501 lab=FAR_FLAG}
C {lab_pin.sym} -90 380 0 0 {name=l502 lab=CLOSE}
C {lab_pin.sym} -90 350 0 0 {name=l503 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -110 480 0 0 {name=MCLOSEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -90 450 0 0 {name=l504 lab=CLOSE}
C {lab_pin.sym} -130 480 0 0 {name=l505 lab=FAR_FLAG}
C {lab_pin.sym} -90 510 0 0 {name=l506 lab=VSS}
C {lab_pin.sym} -90 480 0 0 {name=l507 lab=VSS}
T {CLOSE = not FAR_FLAG} -50 440 0 0 0.2 0.2 {}
T {Power-up defaults} 300 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 340 60 0 0 {name=CRUNUP model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l510 lab=VDD}
C {lab_pin.sym} 340 90 0 0 {name=l511 lab=RUN_B}
T {RUN_B follows a fast ramp, core read as off} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 340 200 0 0 {name=CSETUP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 340 170 0 0 {name=l512 lab=VDD}
C {lab_pin.sym} 340 230 0 0 {name=l513 lab=SETTLED_B}
T {SETTLED_B follows a fast ramp, core read as unsettled} 400 180 0 0 0.2 0.2 {}
C {capa.sym} 1000 780 0 0 {name=CWFARFLAG value=1f m=1}
C {lab_pin.sym} 1000 750 0 0 {name=l514 lab=FAR_FLAG}
C {lab_pin.sym} 1000 810 0 0 {name=l515 lab=VSS}
T {Junction areas are left to the kit wrappers} -600 520 0 0 0.2 0.2 {}
