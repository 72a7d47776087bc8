v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch4: binary switch pair of weight 4} -600 -300 0 0 0.6 0.6 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=cn}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=gp}
C {ipin.sym} 940 -80 0 1 {name=p3 lab=gn}
C {iopin.sym} -60 -160 0 1 {name=p4 lab=outp}
C {iopin.sym} 400 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 280 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=M2 l=0.4u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um per unit, same current} -250 50 0 0 0.2 0.2 {}
T {density as the unary pair} -250 64 0 0 0.2 0.2 {}
T {same as M1} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M3 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the missing width,} -360 -60 0 0 0.2 0.2 {}
T {its channel forms early} -360 -46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 1 {name=M4 l=0.4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3} 800 -60 0 0 0.2 0.2 {}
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
N -600 -80 -440 -80 {}
N -440 -80 -60 -80 {}
N -60 -80 -60 0 {}
N -60 0 -20 0 {}
N -440 -80 -440 0 {}
N -440 0 -420 0 {}
N 940 -80 780 -80 {}
N 780 -80 400 -80 {}
N 400 -80 400 0 {}
N 400 0 360 0 {}
N 780 -80 780 0 {}
N 780 0 760 0 {}
N 20 0 80 0 {}
N 80 0 320 0 {}
N 80 0 80 280 {}
N -380 -30 -380 0 {}
N -380 0 -380 30 {}
N -380 30 -380 280 {}
N 720 -30 720 0 {}
N 720 0 720 30 {}
N 720 30 720 280 {}
N -600 280 -380 280 {}
N -380 280 80 280 {}
N 80 280 720 280 {}
T {cn 0.787 V, dips to 0.747 V as it switches} 180 100 0 0 0.2 0.2 {layer=13}
T {gp, gn: 0 to 1.20 V, cross at} -560 -150 0 0 0.2 0.2 {layer=13}
T {1.12 V, 0.52 ns after clk falls} -560 -136 0 0 0.2 0.2 {layer=13}
T {1.148 V} 30 -130 0 0 0.2 0.2 {layer=13}
T {1.154 V} 250 -130 0 0 0.2 0.2 {layer=13}
T {The dummy gate load brings the binary switch gates within 15 to 40 ps of the unary ones at tt.} -600 330 0 0 0.3 0.3 {}
