v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {top_use.sch : hairline_vref placed as a system schematic would} -320 -280 0 0 0.4 0.4 {}
T {-----------------------------------------------------------------} -320 -250 0 0 0.3 0.3 {}
T {Include spice/hairline_vref.spice and the leaf netlists before simulating} -320 -220 0 0 0.2 0.2 {}
C {hairline_vref.sym} 0 0 0 0 {name=xvref}
C {vsource.sym} -200 0 0 0 {name=VSUPPLY value=1.2 savecurrent=false}
C {vsource.sym} -300 140 0 0 {name=VGROUND value=0 savecurrent=false}
C {gnd.sym} -300 170 0 0 {name=l1 lab=GND}
C {capa.sym} 380 20 0 0 {name=CLOAD m=1 value=5p}
C {lab_wire.sym} -100 -110 0 0 {name=l2 sig_type=std_logic lab=VDD_AON}
C {lab_wire.sym} -100 110 0 0 {name=l3 sig_type=std_logic lab=VSS_AON}
C {lab_wire.sym} 240 -10 0 0 {name=l4 sig_type=std_logic lab=VREF_AON}
C {lab_pin.sym} 200 10 0 1 {name=l5 sig_type=std_logic lab=PG_AON}
N -200 -30 -200 -110 {lab=VDD_AON}
N -200 -110 -100 -110 {lab=VDD_AON}
N -100 -110 0 -110 {lab=VDD_AON}
N 0 -110 0 -70 {lab=VDD_AON}
N -200 30 -200 110 {lab=VSS_AON}
N -300 110 -200 110 {lab=VSS_AON}
N -200 110 -100 110 {lab=VSS_AON}
N -100 110 0 110 {lab=VSS_AON}
N 0 110 0 70 {lab=VSS_AON}
N 0 110 380 110 {lab=VSS_AON}
N 380 50 380 110 {lab=VSS_AON}
N 100 -10 240 -10 {lab=VREF_AON}
N 240 -10 380 -10 {lab=VREF_AON}
N 100 10 200 10 {lab=PG_AON}
