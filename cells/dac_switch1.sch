v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_switch1: binary switch pair of weight 1} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=cn}
C {ipin.sym} -200 30 0 0 {name=p2 lab=gp}
C {ipin.sym} -200 60 0 0 {name=p3 lab=gn}
C {iopin.sym} -200 90 0 0 {name=p4 lab=outp}
C {iopin.sym} -200 120 0 0 {name=p5 lab=outn}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM1t lab=outp}
C {lab_pin.sym} 180 0 0 0 {name=lM1g lab=gp}
C {lab_pin.sym} 220 30 0 1 {name=lM1b lab=cn}
C {lab_pin.sym} 220 0 0 1 {name=lM1k lab=vss}
T {4 um per unit, same current density as the unary pair} 260 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=lM2t lab=outn}
C {lab_pin.sym} 600 0 0 0 {name=lM2g lab=gn}
C {lab_pin.sym} 640 30 0 1 {name=lM2b lab=cn}
C {lab_pin.sym} 640 0 0 1 {name=lM2k lab=vss}
T {same as M1} 680 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.4u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=lM3t lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=lM3g lab=gp}
C {lab_pin.sym} 1060 30 0 1 {name=lM3b lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=lM3k lab=vss}
T {dummy gate load up to the unary width} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.4u w=28u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=lM4t lab=vss}
C {lab_pin.sym} 1440 0 0 0 {name=lM4g lab=gn}
C {lab_pin.sym} 1480 30 0 1 {name=lM4b lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=lM4k lab=vss}
T {same as M3} 1520 40 0 0 0.25 0.25 {}
T {Equal current density and equal gate load keep the binary cells in step with the unary ones.} -200 220 0 0 0.3 0.3 {}
