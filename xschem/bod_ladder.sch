v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bod_ladder : supply divider, supply taps, switched hysteresis} -200 -540 0 0 0.4 0.4 {}
T {93 identical units of 215 kOhm (20 MOhm, 60 nA at 1.2 V).
VDIV 35 units above VSS, 3 above it shorted by HYS.
k = 35/93 = 0.376, k_hys = 35/90.
trip_rise = VREF/k, trip_fall = VREF/k_hys,
ladder hysteresis = VREF * 3/35 (30 mV at 0.35 V).
VFED 42 units above VSS (39/90 with HYS): the start-up
holds while VDD is under VREF/k_fed, 0.76 to 0.82 V.
VLOW 20 units above VSS (20/90 with HYS): a VREF under
0.23 to 0.29 V is a dead core, not a reference.
One unit more or less in RU moves the trips by VREF/35
(10 mV at 0.35 V). Change a group count in its name
and in its two bus labels together.} -200 460 0 0 0.25 0.25 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=VSS}
C {opin.sym} -200 -140 0 0 {name=p3 lab=VDIV}
C {opin.sym} -200 -110 0 0 {name=p5 lab=VLOW}
C {opin.sym} -200 -80 0 0 {name=p6 lab=VFED}
C {ipin.sym} -200 -50 0 0 {name=p4 lab=HYS}

T {upper string} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RU[50:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=VDD,up[50:1]}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=up[50:1],VFED}

T {headroom tap to the hysteresis units} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -200 0 0 {name=RF[3:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l11 lab=VFED,fed[3:1]}
C {lab_pin.sym} 0 -170 0 0 {name=l12 lab=fed[3:1],SHORT}

T {hysteresis units} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RS[2:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=SHORT,shorted[2:1]}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=shorted[2:1],VDIV}

T {tap to the dead-core tap} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RM[14:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=VDIV,mid[14:1]}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=mid[14:1],VLOW}

T {lower string} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RL[19:0] w=0.5e-6 l=67e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l13 lab=VLOW,low[19:1]}
C {lab_pin.sym} 0 430 0 0 {name=l14 lab=low[19:1],VSS}

T {NMOS just above the tap, so HYS gives
VGS = VDD - VDIV. 8 um wide for Ron about
30 kOhm at ss 0 C, 5 % of the shorted units} 260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MH l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l7 lab=SHORT}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=HYS}
C {lab_pin.sym} 260 30 0 0 {name=l9 lab=VDIV}
C {lab_pin.sym} 260 0 0 0 {name=l10 lab=VSS}
