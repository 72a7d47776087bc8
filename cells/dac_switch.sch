v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch: unary switch pair} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=cn}
C {ipin.sym} -200 0 0 0 {name=p2 lab=gp}
C {ipin.sym} 540 0 0 1 {name=p3 lab=gn}
C {iopin.sym} -60 -160 0 1 {name=p4 lab=outp}
C {iopin.sym} 400 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 280 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=M2 l=0.4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um per unit: V_GS 0.49 V at 8 I_u} -180 50 0 0 0.2 0.2 {}
T {at ss_cold, so the common node} -180 64 0 0 0.2 0.2 {}
T {stays near 0.65 V} -180 78 0 0 0.2 0.2 {}
T {same as M1} 380 50 0 0 0.2 0.2 {}
N -60 -160 20 -160 {}
N 20 -160 20 -30 {}
N 400 -160 320 -160 {}
N 320 -160 320 -30 {}
N 20 30 20 80 {}
N 20 80 170 80 {}
N 170 80 320 80 {}
N 320 80 320 30 {}
N 170 80 170 200 {}
N 170 200 100 200 {}
N -200 0 -20 0 {}
N 540 0 360 0 {}
N 20 0 80 0 {}
N 80 0 320 0 {}
N 80 0 80 280 {}
N -200 280 80 280 {}
T {cn 0.787 V, dips to 0.750 V as it switches} 180 100 0 0 0.2 0.2 {layer=13}
T {gp, gn: 0 to 1.20 V, cross at} -180 -70 0 0 0.2 0.2 {layer=13}
T {1.15 V, 0.49 ns after clk falls} -180 -56 0 0 0.2 0.2 {layer=13}
T {1.148 V} 30 -130 0 0 0.2 0.2 {layer=13}
T {1.154 V} 250 -130 0 0 0.2 0.2 {layer=13}
T {L 0.4 um lowers the threshold against a minimum channel and keeps the gate load at 60 fF.} -200 330 0 0 0.3 0.3 {}
