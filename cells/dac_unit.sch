v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_unit: cascoded current source, one LSB} -200 -300 0 0 0.6 0.6 {}
C {iopin.sym} 100 -140 0 0 {name=p1 lab=d}
C {ipin.sym} -180 160 0 0 {name=p2 lab=vbn}
C {ipin.sym} -180 0 0 0 {name=p3 lab=vcas}
C {iopin.sym} -180 280 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.5u w=2.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: 75 mV overdrive at ss_cold, from make size,} 180 -54 0 0 0.2 0.2 {}
T {so that at ss, 85 C its V_dsat leaves the source and} 180 -40 0 0 0.2 0.2 {}
T {itself 0.10 V each plus the dip and the vcas spread.} 180 -26 0 0 0.2 0.2 {}
T {L 0.5 um keeps the vcas line light and the} 180 -12 0 0 0.2 0.2 {}
T {threshold off the short-channel slope} 180 2 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=M1 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {source: area for 1.0 % current sigma at} 180 120 0 0 0.2 0.2 {}
T {250 mV overdrive, ss_cold.} 180 134 0 0 0.2 0.2 {}
T {W/L from the kit's K' at that overdrive,} 180 148 0 0 0.2 0.2 {}
T {sizes from make size} 180 162 0 0 0.2 0.2 {}
N 100 -140 20 -140 {}
N 20 -140 20 -30 {}
N -180 0 -20 0 {}
N 20 30 20 80 {}
N 20 80 20 130 {}
C {lab_wire.sym} 20 80 0 1 {name=l1 sig_type=std_logic lab=s}
N -180 160 -20 160 {}
N 20 160 20 190 {}
N 20 190 20 280 {}
N -180 280 20 280 {}
N 20 280 140 280 {}
N 20 0 140 0 {}
N 140 0 140 280 {}
T {0.785 V} 30 -110 0 0 0.2 0.2 {layer=13}
T {0.762 V} -150 -30 0 0 0.2 0.2 {layer=13}
T {0.503 V} -150 130 0 0 0.2 0.2 {layer=13}
T {0.368 V} 30 90 0 0 0.2 0.2 {layer=13}
T {I_u 7.64 uA at d = 0.785 V} -150 200 0 0 0.2 0.2 {layer=13}
T {tt figures: driver bench with the extracted array, a unit of the toggling cell before its first update} -200 340 0 0 0.2 0.2 {}
