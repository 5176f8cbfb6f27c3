v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_core.sch : leakage-biased 2T core, cascode branch, bias} -600 -820 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -600 -790 0 0 0.3 0.3 {}
T {Ports} -600 -740 0 0 0.3 0.3 {}
C {iopin.sym} -560 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -560 -640 0 0 {name=p3 lab=VREFC}
C {iopin.sym} -560 -610 0 0 {name=p4 lab=VBP}
C {iopin.sym} -560 -580 0 0 {name=p5 lab=KICK}
T {Leakage source and cascode} -600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MLEAK[15:0] l=0.13u w=40u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -440 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -440 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -410 0 0 {name=l4 lab=LEAK}
T {VGS = 0 leaker, 16 units. 0.13 um for the highest VREF0,
640 um (83 um2) because its VT moves all five cells,
16 units because the kit draws L once per instance} -340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -320 0 0 {name=MCAS l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -350 0 0 {name=l5 lab=LEAK}
C {lab_pin.sym} -420 -320 0 0 {name=l6 lab=KICK}
C {lab_pin.sym} -380 -320 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -380 -290 0 0 {name=l8 lab=VREFC}
T {cascode, holds leaker VSD near 0.29 V,
long against DIBL} -340 -340 0 0 0.2 0.2 {}
T {Diode stack, five cells on one current} -600 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -180 0 0 {name=MCELL5[11:0] l=0.16u w=15.6u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l10 lab=VREFC}
C {lab_pin.sym} -420 -180 0 0 {name=l11 lab=VREFC}
C {lab_pin.sym} -380 -150 0 0 {name=l12 lab=CELL4}
C {lab_pin.sym} -380 -180 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=MCELL4[11:0] l=0.16u w=15.6u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 0 {name=l14 lab=CELL4}
C {lab_pin.sym} -420 -80 0 0 {name=l15 lab=CELL4}
C {lab_pin.sym} -380 -50 0 0 {name=l16 lab=CELL3}
C {lab_pin.sym} -380 -80 0 0 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 20 0 0 {name=MCELL3[11:0] l=0.16u w=15.6u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -10 0 0 {name=l18 lab=CELL3}
C {lab_pin.sym} -420 20 0 0 {name=l19 lab=CELL3}
C {lab_pin.sym} -380 50 0 0 {name=l20 lab=CELL2}
C {lab_pin.sym} -380 20 0 0 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MCELL2[11:0] l=0.16u w=15.6u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l22 lab=CELL2}
C {lab_pin.sym} -420 120 0 0 {name=l23 lab=CELL2}
C {lab_pin.sym} -380 150 0 0 {name=l24 lab=CELL1}
C {lab_pin.sym} -380 120 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 220 0 0 {name=MCELL1[11:0] l=0.16u w=15.6u ng=104 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 190 0 0 {name=l26 lab=CELL1}
C {lab_pin.sym} -420 220 0 0 {name=l27 lab=CELL1}
C {lab_pin.sym} -380 250 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -380 220 0 0 {name=l29 lab=VSS}
T {each cell 12 units of 104 fingers, 0.15 um by 0.16 um
(narrow and short for the highest VREF0 near 50 mV),
1248 fingers balance the box at 0.357 V at tt,
30 um2 for 0.7 mV VT sigma per cell} -340 -200 0 0 0.2 0.2 {}
T {Bias branch, VBP and cascode gate} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -440 0 0 {name=MBIAS l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 80 -440 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 120 -440 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 120 -410 0 0 {name=l33 lab=VBP}
T {unit bias PMOS, mirrored by every block} 160 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -320 0 0 {name=MSHIFT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -350 0 0 {name=l34 lab=VBP}
C {lab_pin.sym} 80 -320 0 0 {name=l35 lab=KICK}
C {lab_pin.sym} 120 -320 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 120 -290 0 0 {name=l37 lab=KICK}
T {second VSG drop for the cascode gate} 160 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -80 0 0 {name=MNCAS l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -110 0 0 {name=l46 lab=KICK}
C {lab_pin.sym} 80 -80 0 0 {name=l47 lab=VREFC}
C {lab_pin.sym} 120 -50 0 0 {name=l48 lab=MID}
C {lab_pin.sym} 120 -80 0 0 {name=l49 lab=VSS}
T {cascode on VREFC holds the mirror drain, so IU
no longer follows VDD (line 1.3 mV at ss, 0.19 mV at tt)} 160 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MMIRROR l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l38 lab=MID}
C {lab_pin.sym} 80 20 0 0 {name=l39 lab=CELL2}
C {lab_pin.sym} 120 50 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 120 20 0 0 {name=l41 lab=VSS}
T {gate on two cells, IU near 5 nA at tt,
8 um2 for the IU spread, short for the TC} 160 10 0 0 0.2 0.2 {}
T {VREFC filter} -100 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CFILTER model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l50 lab=VREFC}
C {lab_pin.sym} 100 230 0 0 {name=l51 lab=VSS}
T {0.6 pF against the cascode's drain coupling to VDD,
PSRR at 100 Hz 31 to 36 dB at ss} 160 180 0 0 0.2 0.2 {}
T {Estimated wire loads, removed once drawn} -100 260 0 0 0.3 0.3 {}
C {capa.sym} 100 340 0 0 {name=CWVREFC value=20f m=1}
C {lab_pin.sym} 100 310 0 0 {name=l42 lab=VREFC}
C {lab_pin.sym} 100 370 0 0 {name=l43 lab=VSS}
C {capa.sym} 200 340 0 0 {name=CWVBP value=50f m=1}
C {lab_pin.sym} 200 310 0 0 {name=l44 lab=VBP}
C {lab_pin.sym} 200 370 0 0 {name=l45 lab=VSS}
T {VREFC to buffer and start-up, VBP to every block} 260 320 0 0 0.2 0.2 {}
T {Junction areas are left to the kit wrappers, which compute as, ad, ps and pd from w and ng} -600 420 0 0 0.2 0.2 {}
