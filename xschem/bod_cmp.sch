v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bod_cmp : brown-out comparator, PMOS input} -200 -340 0 0 0.4 0.4 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=INN}
C {opin.sym} -200 -80 0 0 {name=p5 lab=OUT}
C {ipin.sym} -200 -50 0 0 {name=p6 lab=VBP}

T {tail, 4 units} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MT l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDD}

T {16 um2 per side for offset,
bulk on TAIL to keep VSG small
at the falling trip} 140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 20 -10 0 0 {name=l7 lab=FIRST}
C {lab_pin.sym} 20 -40 0 0 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -40 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 220 -10 0 0 {name=l11 lab=MIRROR}
C {lab_pin.sym} 220 -40 0 0 {name=l12 lab=TAIL}

T {18 um2 per side, long for low gm} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M3 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=FIRST}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=6u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l17 lab=MIRROR}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 220 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l20 lab=VSS}

T {output load, 4 units} 440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M6 l=2u w=1u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 420 -170 0 0 {name=l23 lab=OUT}
C {lab_pin.sym} 420 -200 0 0 {name=l24 lab=VDD}

T {small gate, light load on FIRST} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l25 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l26 lab=FIRST}
C {lab_pin.sym} 420 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l28 lab=VSS}

T {Off-state leakage holds OUT low when VBP
has collapsed to VDD. It stays below 1/20
of the on current of M6 at every corner.} 640 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l29 lab=OUT}
C {lab_pin.sym} 580 100 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 620 130 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l32 lab=VSS}

T {Adds about 1/16 of the side current to FIRST while
OUT is high, so OUT snaps through mid-rail even when the
crossover current of its load droops VDD and VDIV with it} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=FIRST}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=HOLD}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=16u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l37 lab=HOLD}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 20 430 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l40 lab=VSS}
T {Estimated wire loads, removed once drawn} -100 400 0 0 0.3 0.3 {}
C {capa.sym} -100 480 0 0 {name=CWTAIL value=1f m=1}
C {lab_pin.sym} -100 450 0 0 {name=l100 lab=TAIL}
C {lab_pin.sym} -100 510 0 0 {name=l101 lab=VSS}
C {capa.sym} 0 480 0 0 {name=CWFIRST value=1f m=1}
C {lab_pin.sym} 0 450 0 0 {name=l102 lab=FIRST}
C {lab_pin.sym} 0 510 0 0 {name=l103 lab=VSS}
C {capa.sym} 100 480 0 0 {name=CWMIRROR value=1f m=1}
C {lab_pin.sym} 100 450 0 0 {name=l104 lab=MIRROR}
C {lab_pin.sym} 100 510 0 0 {name=l105 lab=VSS}
C {capa.sym} 200 480 0 0 {name=CWHOLD value=1f m=1}
C {lab_pin.sym} 200 450 0 0 {name=l106 lab=HOLD}
C {lab_pin.sym} 200 510 0 0 {name=l107 lab=VSS}
C {capa.sym} 300 480 0 0 {name=CWOUT value=2f m=1}
C {lab_pin.sym} 300 450 0 0 {name=l108 lab=OUT}
C {lab_pin.sym} 300 510 0 0 {name=l109 lab=VSS}
T {local nets 1 fF, OUT to the PG gate 2 fF} -100 540 0 0 0.2 0.2 {}
