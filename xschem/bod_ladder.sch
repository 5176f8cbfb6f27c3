v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bod_ladder : supply divider with switched hysteresis} -200 -340 0 0 0.4 0.4 {}
T {93 identical units of 215 kOhm (20 MOhm, 60 nA at 1.2 V).
35 below the tap, 55 above, 3 shorted by HYS.
k = 35/93 = 0.376, k_hys = 35/90.
trip_rise = VREF/k, trip_fall = VREF/k_hys,
ladder hysteresis = VREF * 3/35 (30 mV at 0.35 V).
One unit more or less in RU moves both trips by VREF/35
(10 mV at 0.35 V). Change a group count in its name
and in its two bus labels together.} -200 260 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -140 0 0 {name=p3 lab=VDIV}
C {ipin.sym} -200 -110 0 0 {name=p4 lab=HYS}

T {upper string} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=RU[54:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=VDD,up[54:1]}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=up[54:1],SHORT}

T {hysteresis units} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS[2:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=SHORT,shorted[2:1]}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=shorted[2:1],VDIV}

T {lower string} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RL[34:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=VDIV,low[34:1]}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=low[34:1],VSS}

T {NMOS just above the tap, so HYS gives
VGS = VDD - VDIV. 8 um wide for Ron about
30 kOhm at ss 0 C, 5 % of the shorted units} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=SHORT}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=HYS}
C {lab_pin.sym} 260 30 0 0 {name=l9 lab=VDIV}
C {lab_pin.sym} 260 0 0 0 {name=l10 lab=VSS}
