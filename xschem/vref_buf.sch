v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vref_buf.sch : unity-gain output buffer, PMOS input OTA} -500 -520 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -500 -490 0 0 0.3 0.3 {}
T {Hand-maintained. A script wrote the first version, and no generator is kept} -500 -460 0 0 0.2 0.2 {}
T {pair bulk in its own well at TAIL, no body effect} -260 -220 0 0 0.2 0.2 {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -500 -340 0 0 {name=p3 lab=INP}
C {opin.sym} -500 -310 0 0 {name=p4 lab=OUT}
C {ipin.sym} -500 -280 0 0 {name=p5 lab=VBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MT l=2u w=1u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {12 unit copies, 60 nA tail at IU = 5 nA} 50 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MP1 l=1.75u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -70 0 1 {name=l5 lab=MIRROR}
C {lab_pin.sym} -220 -100 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -180 -130 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -180 -100 0 1 {name=l8 lab=TAIL}
T {49 um2 per side for flicker noise and offset. W/L 16 keeps VSG <= 0.33 V hot} -150 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=1.75u w=28u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -70 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 180 -100 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 220 -100 0 1 {name=l12 lab=TAIL}
T {inverting input, gate on OUT} 250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MN1 l=12u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l13 lab=MIRROR}
C {lab_pin.sym} -220 100 0 0 {name=l14 lab=MIRROR}
C {lab_pin.sym} -180 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -180 100 0 1 {name=l16 lab=VSS}
T {30 um2 per side, offset. W/L 0.21 lifts VGS toward OUT} -150 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN2 l=12u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 180 100 0 0 {name=l18 lab=MIRROR}
C {lab_pin.sym} 220 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l20 lab=VSS}
