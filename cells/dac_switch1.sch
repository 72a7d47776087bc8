v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch1: binary switch pair of weight 1} -600 -300 0 0 0.6 0.6 {}
C {iopin.sym} 100 200 0 1 {name=p1 lab=cn}
C {ipin.sym} -600 -80 0 0 {name=p2 lab=gp}
C {ipin.sym} 940 -80 0 1 {name=p3 lab=gn}
C {iopin.sym} -60 -160 0 1 {name=p4 lab=outp}
C {iopin.sym} 400 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} -600 -220 0 1 {name=p6 lab=vdda}
C {ipin.sym} -600 400 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 280 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.4u w=3.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 1 {name=M2 l=0.4u w=3.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {8 fingers as the unary pair, because} -250 50 0 0 0.2 0.2 {}
T {the model's gate fringe falls with the} -250 64 0 0 0.2 0.2 {}
T {finger count; 6 % under 4 um a unit,} -250 78 0 0 0.2 0.2 {}
T {because narrow fingers switch late} -250 92 0 0 0.2 0.2 {}
T {same as M1} 380 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=M3 l=0.4u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {the missing 7/8 of a unary pair in its} -560 -60 0 0 0.2 0.2 {}
T {4 um fingers, so the gates cross} -560 -46 0 0 0.2 0.2 {}
T {with the unary ones} -560 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 1 {name=M4 l=0.4u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M3} 800 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=M5 l=1.1u w=4.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L of seven units, 6.2 units at tt,} -360 440 0 0 0.2 0.2 {}
T {so that dn sits near the cn level; 1.1 um} -360 454 0 0 0.2 0.2 {}
T {long to keep the gate load on vbn small} -360 468 0 0 0.2 0.2 {}
C {lab_pin.sym} -380 -160 0 0 {name=l1 lab=vdda}
C {lab_pin.sym} 720 -160 0 1 {name=l2 lab=vdda}
C {lab_pin.sym} -380 120 0 0 {name=l3 lab=dn}
C {lab_pin.sym} 720 120 0 1 {name=l4 lab=dn}
C {lab_pin.sym} -380 340 0 0 {name=l5 lab=dn}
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
N -380 -160 -380 -30 {}
N 720 -160 720 -30 {}
N -380 30 -380 120 {}
N 720 30 720 120 {}
N -380 0 -340 0 {}
N -340 0 -340 280 {}
N 720 0 680 0 {}
N 680 0 680 280 {}
N -380 340 -380 370 {}
N -600 400 -420 400 {}
N -380 400 -340 400 {}
N -340 400 -340 460 {}
N -380 430 -380 460 {}
N -380 460 -340 460 {}
N -340 280 -340 400 {}
N -600 280 -340 280 {}
N -340 280 80 280 {}
N 80 280 680 280 {}
T {cn 0.765 V, dips to 0.726 V as it switches} 180 100 0 0 0.2 0.2 {layer=13}
T {gp, gn: 0 to 1.20 V, cross at} -560 -150 0 0 0.2 0.2 {layer=13}
T {1.16 V, 0.30 ns after clk falls} -560 -136 0 0 0.2 0.2 {layer=13}
T {1.148 V} 30 -130 0 0 0.2 0.2 {layer=13}
T {1.154 V} 250 -130 0 0 0.2 0.2 {layer=13}
T {The dummy pair steers the missing units into vdda, so that it charges like the rest of a unary pair.} -600 530 0 0 0.3 0.3 {}
