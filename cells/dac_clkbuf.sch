v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_clkbuf: latch and decoder clock buffer} -320 -620 0 0 0.6 0.6 {}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=clk}
C {ipin.sym} -320 -380 0 0 {name=p2 lab=pd}
C {opin.sym} 1800 140 0 0 {name=p3 lab=en}
C {opin.sym} 1800 -20 0 0 {name=p4 lab=clkd}
C {iopin.sym} -320 -420 0 1 {name=p5 lab=vdda}
C {iopin.sym} -320 390 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd header cuts the vddd-driven} 130 -350 0 0 0.2 0.2 {}
T {input in power-down} 130 -336 0 0 0.2 0.2 {}
T {wide series pair: clkb rise} 130 -230 0 0 0.2 0.2 {}
T {starts the en rise} 130 -216 0 0 0.2 0.2 {}
T {weak side, clkb fall} 40 100 0 0 0.2 0.2 {}
T {only closes the latch} 40 114 0 0 0.2 0.2 {}
T {static, holds} 410 30 0 0 0.2 0.2 {}
T {clkb low} 410 44 0 0 0.2 0.2 {}
N 20 -320 20 -350 {}
N 20 -350 20 -420 {}
N 20 -290 20 -260 {}
N 20 -260 20 -230 {}
C {lab_wire.sym} 20 -260 0 1 {name=l1 sig_type=std_logic lab=n1}
N 20 -200 110 -200 {}
N 110 -200 110 -420 {}
N 20 -170 20 -20 {}
N 20 -20 20 30 {}
N 20 -20 320 -20 {}
N 320 -20 320 30 {}
N 20 60 20 90 {}
N 20 90 20 390 {}
N 320 60 320 90 {}
N 320 90 320 390 {}
N -60 -200 -60 -20 {}
N -60 -20 -60 60 {}
N -60 -200 -20 -200 {}
N -60 60 -20 60 {}
N -40 -380 -40 -320 {}
N -40 -320 -20 -320 {}
N 260 310 260 60 {}
N 260 60 280 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 60 0 0 {name=M6 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pmos weak, nmos strong:} 910 -230 0 0 0.2 0.2 {}
N 820 -200 820 -230 {}
N 820 -230 820 -420 {}
N 820 60 820 90 {}
N 820 90 820 390 {}
N 820 -170 820 -20 {}
N 820 -20 820 30 {}
N 740 -200 740 -20 {}
N 740 -20 740 60 {}
N 740 -200 780 -200 {}
N 740 60 780 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=M7 l=0.15u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 60 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pmos over four times the nmos:} 1310 -244 0 0 0.2 0.2 {}
T {fast en rise into 34 latch feet;} 1310 -230 0 0 0.2 0.2 {}
T {90 um at 0.15 um drives like 80 um at} 1310 -216 0 0 0.2 0.2 {}
T {0.13 um and leaks 151 nA, not 259 nA, at ff_hot} 1310 -202 0 0 0.2 0.2 {}
N 1220 -200 1220 -230 {}
N 1220 -230 1220 -420 {}
N 1220 60 1220 90 {}
N 1220 90 1220 390 {}
N 1220 -170 1220 -20 {}
N 1220 -20 1220 30 {}
N 1140 -200 1140 -20 {}
N 1140 -20 1140 60 {}
N 1140 -200 1180 -200 {}
N 1140 60 1180 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {decoder clock taken after} 1710 -230 0 0 0.2 0.2 {}
T {the latch clock} 1710 -216 0 0 0.2 0.2 {}
N 1620 -200 1620 -230 {}
N 1620 -230 1620 -420 {}
N 1620 60 1620 90 {}
N 1620 90 1620 390 {}
N 1620 -170 1620 -20 {}
N 1620 -20 1620 30 {}
N 1540 -200 1540 -20 {}
N 1540 -20 1540 60 {}
N 1540 -200 1580 -200 {}
N 1540 60 1580 60 {}
N -320 -420 1620 -420 {}
N -320 390 1620 390 {}
N -320 -380 -280 -380 {}
N -280 -380 -40 -380 {}
N -280 -380 -280 310 {}
N -280 310 260 310 {}
N -200 -20 -60 -20 {}
N 320 -20 740 -20 {}
C {lab_wire.sym} 560 -20 0 0 {name=l2 sig_type=std_logic lab=clkb}
N 820 -20 1140 -20 {}
C {lab_wire.sym} 1000 -20 0 0 {name=l3 sig_type=std_logic lab=clki}
N 1220 -20 1400 -20 {}
N 1400 -20 1540 -20 {}
N 1400 -20 1400 140 {}
N 1400 140 1800 140 {}
N 1620 -20 1800 -20 {}
T {en rises 110 ps after clk falls} 1420 150 0 0 0.2 0.2 {layer=13}
T {and falls 291 ps after it rises} 1420 164 0 0 0.2 0.2 {layer=13}
T {1.20 V} 40 -250 0 0 0.2 0.2 {layer=13}
T {clki fall, the critical edge} 910 -216 0 0 0.2 0.2 {}
T {Every node swings rail to rail, 0 to 1.20 V. tt figures: schematic netlists, driver bench with its 34 latches} -200 440 0 0 0.2 0.2 {}
T {en is high while clk is low, so the latches are transparent then.} -320 480 0 0 0.3 0.3 {}
T {In power-down en is held low and the latches hold, clkd stays high and the decoder stops.} -320 501 0 0 0.3 0.3 {}
