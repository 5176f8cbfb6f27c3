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
C {opin.sym} -560 -640 0 0 {name=p3 lab=VREFC}
C {opin.sym} -560 -610 0 0 {name=p4 lab=VBP}
C {iopin.sym} -560 -580 0 0 {name=p5 lab=KICK}
T {Leakage source and cascode} -600 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -440 0 0 {name=MLEAK[15:0] l=0.13u w=81u ng=162 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -470 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -440 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -380 -440 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -380 -410 0 0 {name=l4 lab=LEAK}
T {VGS = 0 leaker, 16 units of 162 fingers of 0.5 um.
Narrow fingers raise each cell's zero-TC voltage, so four cells
reach 0.35 V, and centre ss against ff (stack search).
1296 um (168 um2) for 30 nA and the sigma row} -340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -320 0 0 {name=MCAS l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -350 0 0 {name=l5 lab=LEAK}
C {lab_pin.sym} -420 -320 0 0 {name=l6 lab=KICK}
C {lab_pin.sym} -380 -320 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -380 -290 0 0 {name=l8 lab=VREFC}
T {cascode, holds leaker VSD near 0.3 V,
long against DIBL} -340 -340 0 0 0.2 0.2 {}
T {Diode stack, four cells on one current} -600 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -180 0 0 {name=MCELL4[11:0] l=0.2u w=16.8u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l10 lab=VREFC}
C {lab_pin.sym} -420 -180 0 0 {name=l11 lab=VREFC}
C {lab_pin.sym} -380 -150 0 0 {name=l12 lab=CELL3}
C {lab_pin.sym} -380 -180 0 0 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -80 0 0 {name=MCELL3[11:0] l=0.2u w=16.8u ng=56 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 0 {name=l14 lab=CELL3}
C {lab_pin.sym} -420 -80 0 0 {name=l15 lab=CELL3}
C {lab_pin.sym} -380 -50 0 0 {name=l16 lab=CELL2}
C {lab_pin.sym} -380 -80 0 0 {name=l17 lab=VSS}
T {upper cells, 12 units of 56 fingers of 0.3 um, L 0.2 um:
wider fingers move down at ss and up at ff, against the lower cells,
40 um2 per cell} -340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 20 0 0 {name=MCELL2[11:0] l=0.16u w=37u ng=185 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -10 0 0 {name=l22 lab=CELL2}
C {lab_pin.sym} -420 20 0 0 {name=l23 lab=CELL2}
C {lab_pin.sym} -380 50 0 0 {name=l24 lab=CELL1}
C {lab_pin.sym} -380 20 0 0 {name=l25 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MCELL1[11:0] l=0.16u w=37u ng=185 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l26 lab=CELL1}
C {lab_pin.sym} -420 120 0 0 {name=l27 lab=CELL1}
C {lab_pin.sym} -380 150 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} -380 120 0 0 {name=l29 lab=VSS}
T {lower cells, 12 units of 185 fingers of 0.2 um, L 0.16 um:
narrow and short for the highest zero-TC voltage,
they move up at ss and down at ff, 71 um2 per cell} -340 80 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 100 20 0 0 {name=MMIRROR l=4u w=0.81u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -10 0 0 {name=l38 lab=MID}
C {lab_pin.sym} 80 20 0 0 {name=l39 lab=CELL2}
C {lab_pin.sym} 120 50 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 120 20 0 0 {name=l41 lab=VSS}
T {gate on two cells (0.15 V), 0.81 um for IU near 9 nA at tt,
long, so IU moves far less than the leakage over the corners} 160 10 0 0 0.2 0.2 {}
T {VREFC filter} -100 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=CFILTER model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l50 lab=VREFC}
C {lab_pin.sym} 100 230 0 0 {name=l51 lab=VSS}
T {1.35 pF against the cascode's drain coupling to VDD,
which sets PSRR at 100 Hz at ss} 160 180 0 0 0.2 0.2 {}
T {Gates tied to the supply} 500 120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CKICK model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l52 lab=KICK}
C {lab_pin.sym} 600 230 0 0 {name=l53 lab=VDD}
T {0.3 pF: the cascode gate follows a fast supply
step as its source LEAK does; bottom plate on VDD} 660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 320 0 0 {name=CBIAS model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 600 350 0 0 {name=l55 lab=VDD}
T {1 pF: every mirror gate follows the step, so
the bias currents hold through it} 660 300 0 0 0.2 0.2 {}
T {Junction areas are left to the kit wrappers, which compute as, ad, ps and pd from w and ng} -600 420 0 0 0.2 0.2 {}
