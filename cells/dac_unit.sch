v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: cascoded current source, one LSB} 0 -260 0 0 0.6 0.6 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=d}
C {ipin.sym} -200 -70 0 0 {name=p2 lab=vbn}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=vcas}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2 l=0.5u w=1.40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=lM2d lab=d}
C {lab_pin.sym} 180 -100 0 0 {name=lM2g lab=vcas}
C {lab_pin.sym} 220 -70 0 1 {name=lM2s lab=s}
C {lab_pin.sym} 220 -100 0 1 {name=lM2b lab=vss}
T {cascode: 120 mV overdrive at ss_cold, the least that keeps it out of weak inversion} 260 -140 0 0 0.25 0.25 {}
T {L 0.5 um keeps the vcas line light and the threshold off the short-channel slope} 260 -115 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=lM1d lab=s}
C {lab_pin.sym} 180 100 0 0 {name=lM1g lab=vbn}
C {lab_pin.sym} 220 130 0 1 {name=lM1s lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=lM1b lab=vss}
T {source: area for 1.0 % current sigma at 250 mV overdrive, ss_cold} 260 60 0 0 0.25 0.25 {}
T {W/L from the kit's K' at that overdrive, sizes from make size} 260 85 0 0 0.25 0.25 {}
