v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_latch: high-crossing-point latch driver} -320 -620 0 0 0.6 0.6 {}
C {ipin.sym} -200 -20 0 0 {name=p1 lab=d}
C {ipin.sym} -200 270 0 0 {name=p2 lab=en}
C {ipin.sym} -320 -380 0 0 {name=p3 lab=pd}
C {opin.sym} 3240 -20 0 0 {name=p4 lab=gp}
C {opin.sym} 2640 -20 0 0 {name=p5 lab=gn}
C {iopin.sym} -320 -420 0 1 {name=p6 lab=vdda}
C {iopin.sym} -320 390 0 1 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -320 0 0 {name=M1 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd header of the vddd-driven gate,} 130 -364 0 0 0.2 0.2 {}
T {0.4 um long: 1.3 nA at ff_hot as the} 130 -350 0 0 0.2 0.2 {}
T {only off device, with d low} 130 -336 0 0 0.2 0.2 {}
T {M1 and M2 wide: db holds up while en} 130 -230 0 0 0.2 0.2 {}
T {couples it down through the gate of M7} 130 -216 0 0 0.2 0.2 {}
T {minimum, not timing critical} 40 100 0 0 0.2 0.2 {}
T {holds db low} 410 30 0 0 0.2 0.2 {}
T {in power-down} 410 44 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide input stack pulls the} 720 30 0 0 0.2 0.2 {}
T {falling node down fast} 720 44 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=M6 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clocked foot, transparent while en high, narrower than M5 for the en load} 640 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M5} 1120 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 180 0 0 {name=M8 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {mirror of M6} 1120 150 0 0 0.2 0.2 {}
N 620 90 620 120 {}
N 620 120 620 150 {}
C {lab_wire.sym} 620 120 0 1 {name=l2 sig_type=std_logic lab=sa}
N 620 180 620 210 {}
N 620 210 620 390 {}
N 620 60 700 60 {}
N 700 60 700 390 {}
N 1020 90 1020 120 {}
N 1020 120 1020 150 {}
C {lab_wire.sym} 1020 120 0 1 {name=l3 sig_type=std_logic lab=sb}
N 1020 180 1020 210 {}
N 1020 210 1020 390 {}
N 1020 60 1100 60 {}
N 1100 60 1100 390 {}
N 620 30 620 -110 {}
N 1020 30 1020 -70 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=M9 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=M10 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {Wp below Wn, 1 um to 1.2 um: the rise} 1510 -230 0 0 0.2 0.2 {}
T {trails the fall, so the switch gates cross} 1510 -216 0 0 0.2 0.2 {}
T {high; 0.15 um long holds it at ff_hot} 1510 -202 0 0 0.2 0.2 {}
T {strong pull-down of the latch pair,} 1510 30 0 0 0.2 0.2 {}
T {its source on the pd footer} 1510 44 0 0 0.2 0.2 {}
N 1420 -200 1420 -230 {}
N 1420 -230 1420 -420 {}
N 1420 60 1450 60 {}
C {lab_pin.sym} 1450 60 0 1 {name=l9 sig_type=std_logic lab=vss}
N 1420 90 1420 130 {}
N 1420 130 1620 130 {}
N 1620 130 1820 130 {}
C {lab_wire.sym} 1520 130 0 0 {name=l10 sig_type=std_logic lab=foot}
N 1420 -170 1420 -70 {}
N 1420 -70 1420 30 {}
N 1340 -200 1340 -110 {}
N 1340 -110 1340 60 {}
N 1340 -200 1380 -200 {}
N 1340 60 1380 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -200 0 0 {name=M11 l=0.15u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=M12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M9} 1910 -230 0 0 0.2 0.2 {}
T {same as M10} 1910 30 0 0 0.2 0.2 {}
N 1820 -200 1820 -230 {}
N 1820 -230 1820 -420 {}
N 1820 60 1850 60 {}
C {lab_pin.sym} 1850 60 0 1 {name=l11 sig_type=std_logic lab=vss}
N 1820 90 1820 130 {}
N 1820 -170 1820 -110 {}
N 1820 -110 1820 30 {}
N 1740 -200 1740 -70 {}
N 1740 -70 1740 60 {}
N 1740 -200 1780 -200 {}
N 1740 60 1780 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -320 0 0 {name=M13 l=0.18u w=19u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 60 0 0 {name=M15 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 60 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {static pd header, 0.18 um long; 0.26 um leaked} 2330 -364 0 0 0.2 0.2 {}
T {less but slowed the gate rise; in power-down it} 2330 -350 0 0 0.2 0.2 {}
T {is in series with an off M14} 2330 -336 0 0 0.2 0.2 {}
T {strong pull-up: gate rises} 2330 -230 0 0 0.2 0.2 {}
T {fast on 60 fF} 2330 -216 0 0 0.2 0.2 {}
T {weak pull-down, four times the} 2240 86 0 0 0.2 0.2 {}
T {minimum area for matching: Kp/Kn} 2240 100 0 0 0.2 0.2 {}
T {ratio sets the crossing} 2240 114 0 0 0.2 0.2 {}
T {near 1.1 V at ss_cold} 2240 128 0 0 0.2 0.2 {}
T {holds the switch gate} 2610 30 0 0 0.2 0.2 {}
T {at vss in power-down} 2610 44 0 0 0.2 0.2 {}
N 2220 -320 2220 -350 {}
N 2220 -350 2220 -420 {}
N 2220 -290 2220 -260 {}
N 2220 -260 2220 -230 {}
C {lab_wire.sym} 2220 -260 0 1 {name=l4 sig_type=std_logic lab=n2}
N 2220 -200 2310 -200 {}
N 2310 -200 2310 -420 {}
N 2220 -170 2220 -20 {}
N 2220 -20 2220 30 {}
N 2220 -20 2520 -20 {}
N 2520 -20 2520 30 {}
N 2220 60 2220 90 {}
N 2220 90 2220 390 {}
N 2520 60 2520 90 {}
N 2520 90 2520 390 {}
N 2140 -200 2140 -20 {}
N 2140 -20 2140 60 {}
N 2140 -200 2180 -200 {}
N 2140 60 2180 60 {}
N 2160 -380 2160 -320 {}
N 2160 -320 2180 -320 {}
N 2460 310 2460 60 {}
N 2460 60 2480 60 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -320 0 0 {name=M17 l=0.18u w=19u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=M18 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=M19 l=0.26u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 60 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same as M13} 2930 -350 0 0 0.2 0.2 {}
T {same as M14} 2930 -230 0 0 0.2 0.2 {}
T {same as M15} 2840 100 0 0 0.2 0.2 {}
T {same as M16} 3210 30 0 0 0.2 0.2 {}
N 2820 -320 2820 -350 {}
N 2820 -350 2820 -420 {}
N 2820 -290 2820 -260 {}
N 2820 -260 2820 -230 {}
C {lab_wire.sym} 2820 -260 0 1 {name=l5 sig_type=std_logic lab=n3}
N 2820 -200 2910 -200 {}
N 2910 -200 2910 -420 {}
N 2820 -170 2820 -20 {}
N 2820 -20 2820 30 {}
N 2820 -20 3120 -20 {}
N 3120 -20 3120 30 {}
N 2820 60 2820 90 {}
N 2820 90 2820 390 {}
N 3120 60 3120 90 {}
N 3120 90 3120 390 {}
N 2740 -200 2740 -20 {}
N 2740 -20 2740 60 {}
N 2740 -200 2780 -200 {}
N 2740 60 2780 60 {}
N 2760 -380 2760 -320 {}
N 2760 -320 2780 -320 {}
N 3060 310 3060 60 {}
N 3060 60 3080 60 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pd footer: lets the pull-ups take} 1660 170 0 0 0.2 0.2 {}
T {q and qb high in power-down; 2 um, as} 1660 184 0 0 0.2 0.2 {}
T {0.5 um spread the latch timing} 1660 198 0 0 0.2 0.2 {}
N 1620 130 1620 170 {}
N 1620 200 1620 230 {}
N 1620 230 1620 250 {}
C {lab_pin.sym} 1620 250 0 1 {name=l12 sig_type=std_logic lab=vss}
N 1560 200 1580 200 {}
C {lab_pin.sym} 1560 200 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -320 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -320 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pd pull-ups, minimum: q and qb high} 1560 -390 0 0 0.2 0.2 {}
T {turn both output pmos off} 1560 -376 0 0 0.2 0.2 {}
N 1520 -320 1520 -350 {}
N 1520 -350 1520 -420 {}
N 1520 -290 1520 -270 {}
C {lab_pin.sym} 1520 -270 0 1 {name=l14 sig_type=std_logic lab=q}
N 1460 -320 1480 -320 {}
C {lab_pin.sym} 1460 -320 0 0 {name=l15 sig_type=std_logic lab=pdb}
N 1920 -320 1920 -350 {}
N 1920 -350 1920 -420 {}
N 1920 -290 1920 -270 {}
C {lab_pin.sym} 1920 -270 0 1 {name=l16 sig_type=std_logic lab=qb}
N 1860 -320 1880 -320 {}
C {lab_pin.sym} 1860 -320 0 0 {name=l17 sig_type=std_logic lab=pdb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -330 0 0 {name=M24 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 -240 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pdb for the footer and pull-ups,} 1200 -400 0 0 0.2 0.2 {}
T {pmos 0.5 um long: 0.15 nA at ff_hot} 1200 -386 0 0 0.2 0.2 {}
N 1170 -330 1170 -360 {}
N 1170 -360 1170 -420 {}
N 1170 -300 1170 -285 {}
N 1170 -285 1170 -270 {}
C {lab_wire.sym} 1170 -285 0 0 {name=l18 sig_type=std_logic lab=pdb}
N 1170 -240 1170 -210 {}
N 1170 -210 1170 -190 {}
C {lab_pin.sym} 1170 -190 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1110 -330 1130 -330 {}
N 1110 -240 1130 -240 {}
N 1110 -330 1110 -285 {}
N 1110 -285 1110 -240 {}
N 1090 -285 1110 -285 {}
C {lab_pin.sym} 1090 -285 0 0 {name=l20 sig_type=std_logic lab=pd}
N -320 -420 3120 -420 {}
N -320 390 3120 390 {}
N -320 -380 -280 -380 {}
N -280 -380 -40 -380 {}
N -40 -380 2160 -380 {}
N 2160 -380 2760 -380 {}
N -280 -380 -280 310 {}
N -280 310 260 310 {}
N 260 310 2460 310 {}
N 2460 310 3060 310 {}
N -200 -20 -60 -20 {}
N -60 60 -60 240 {}
N -60 240 540 240 {}
N 540 240 540 60 {}
N 540 60 580 60 {}
N -200 270 560 270 {}
N 560 270 960 270 {}
N 560 270 560 180 {}
N 560 180 580 180 {}
N 960 270 960 180 {}
N 960 180 980 180 {}
N 320 -20 940 -20 {}
N 940 -20 940 60 {}
N 940 60 980 60 {}
C {lab_wire.sym} 460 -20 0 0 {name=l6 sig_type=std_logic lab=db}
N 620 -110 1340 -110 {}
N 1340 -110 1820 -110 {}
N 1820 -110 2140 -110 {}
C {lab_wire.sym} 1100 -110 0 0 {name=l7 sig_type=std_logic lab=qb}
N 1020 -70 1420 -70 {}
N 1420 -70 1740 -70 {}
N 1740 -70 2740 -70 {}
C {lab_wire.sym} 1100 -70 0 0 {name=l8 sig_type=std_logic lab=q}
N 2520 -20 2640 -20 {}
N 3120 -20 3240 -20 {}
T {gn 0 to 1.20 V} 2540 -60 0 0 0.2 0.2 {layer=13}
T {gp 0 to 1.20 V} 3140 -60 0 0 0.2 0.2 {layer=13}
T {gp and gn cross at 1.15 V,} 2540 120 0 0 0.2 0.2 {layer=13}
T {0.34 ns after clk falls} 2540 134 0 0 0.2 0.2 {layer=13}
T {(unary cell)} 2540 148 0 0 0.2 0.2 {layer=13}
T {q, qb and db swing rail to rail, n1 to n3 sit at 1.20 V. tt figures: schematic netlists, driver bench with its 34 latches} -200 440 0 0 0.2 0.2 {}
T {d high steers the cell current to outn (gn high).} -320 480 0 0 0.3 0.3 {}
T {In power-down the footer opens the latch pair and the pull-ups take q and qb high, so each output pmos is off in series with its off header,} -320 501 0 0 0.3 0.3 {}
T {and M15 to M20 hold both switch gates at vss.} -320 522 0 0 0.3 0.3 {}
