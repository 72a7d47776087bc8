v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_load: output loads} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} -200 160 0 1 {name=p1 lab=outp}
C {iopin.sym} 800 160 0 0 {name=p2 lab=outn}
C {iopin.sym} -200 -120 0 1 {name=p3 lab=vdda}
C {iopin.sym} -200 320 0 1 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=10u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {50 ohm at typical, 10 um wide} 20 60 0 0 0.2 0.2 {}
T {for current density and matching} 20 74 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=10u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
T {same as R1} 620 60 0 0 0.2 0.2 {}
N -200 -120 0 -120 {}
N 0 -120 600 -120 {}
N 0 -120 0 -30 {}
N 600 -120 600 -30 {}
N 0 30 0 160 {}
N 0 160 -200 160 {}
N 600 30 600 160 {}
N 600 160 800 160 {}
T {vss reaches both bodies through their body attribute} -140 330 0 0 0.2 0.2 {}
T {1.148 V at code 120} -180 180 0 0 0.2 0.2 {layer=13}
T {(135 I_u, 1.03 mA)} -180 194 0 0 0.2 0.2 {layer=13}
T {1.154 V at code 120} 620 180 0 0 0.2 0.2 {layer=13}
T {(120 I_u, 0.92 mA)} 620 194 0 0 0.2 0.2 {layer=13}
T {50.1 ohm each at tt, so 2 mA} 20 100 0 0 0.2 0.2 {layer=13}
T {full scale gives 1.100 V} 20 114 0 0 0.2 0.2 {layer=13}
T {tt figures: schematic netlists, whole-core transient op_tt (codes 120 and 135)} -200 400 0 0 0.2 0.2 {}
