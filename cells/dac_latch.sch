v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_latch: high-crossing-point latch driver} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 30 0 0 {name=p2 lab=en}
C {ipin.sym} -200 60 0 0 {name=p3 lab=pd}
C {opin.sym} -200 90 0 0 {name=p4 lab=gp}
C {opin.sym} -200 120 0 0 {name=p5 lab=gn}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vdda}
C {iopin.sym} -200 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM1t lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=lM1g lab=pd}
C {lab_pin.sym} 220 30 0 1 {name=lM1b lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=lM1k lab=vdda}
T {pd cuts the supply of the vddd-driven gate} 260 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=lM2t lab=n1}
C {lab_pin.sym} 600 0 0 0 {name=lM2g lab=d}
C {lab_pin.sym} 640 30 0 1 {name=lM2b lab=db}
C {lab_pin.sym} 640 0 0 1 {name=lM2k lab=vdda}
T {complement only needs to settle before en} 680 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=lM3t lab=db}
C {lab_pin.sym} 1020 0 0 0 {name=lM3g lab=d}
C {lab_pin.sym} 1060 30 0 1 {name=lM3b lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=lM3k lab=vss}
T {minimum, not timing critical} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=lM4t lab=db}
C {lab_pin.sym} 1440 0 0 0 {name=lM4g lab=pd}
C {lab_pin.sym} 1480 30 0 1 {name=lM4b lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=lM4k lab=vss}
T {holds db low in power-down} 1520 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 220 0 0 {name=M5 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=lM5t lab=qb}
C {lab_pin.sym} 180 220 0 0 {name=lM5g lab=d}
C {lab_pin.sym} 220 250 0 1 {name=lM5b lab=sa}
C {lab_pin.sym} 220 220 0 1 {name=lM5k lab=vss}
T {input stack overpowers the weak latch pmos} 260 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=lM6t lab=sa}
C {lab_pin.sym} 600 220 0 0 {name=lM6g lab=en}
C {lab_pin.sym} 640 250 0 1 {name=lM6b lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=lM6k lab=vss}
T {clocked foot, transparent while en high} 680 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=lM7t lab=q}
C {lab_pin.sym} 1020 220 0 0 {name=lM7g lab=db}
C {lab_pin.sym} 1060 250 0 1 {name=lM7b lab=sb}
C {lab_pin.sym} 1060 220 0 1 {name=lM7k lab=vss}
T {mirror of M5} 1100 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 220 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 190 0 1 {name=lM8t lab=sb}
C {lab_pin.sym} 1440 220 0 0 {name=lM8g lab=en}
C {lab_pin.sym} 1480 250 0 1 {name=lM8b lab=vss}
C {lab_pin.sym} 1480 220 0 1 {name=lM8k lab=vss}
T {mirror of M6} 1520 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=lM9t lab=vdda}
C {lab_pin.sym} 180 440 0 0 {name=lM9g lab=qb}
C {lab_pin.sym} 220 470 0 1 {name=lM9b lab=q}
C {lab_pin.sym} 220 440 0 1 {name=lM9k lab=vdda}
T {Wp below Wn: slow rise, fast fall, low latch crossing} 260 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=lM10t lab=q}
C {lab_pin.sym} 600 440 0 0 {name=lM10g lab=qb}
C {lab_pin.sym} 640 470 0 1 {name=lM10b lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=lM10k lab=vss}
T {strong pull-down of the latch pair} 680 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 440 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=lM11t lab=vdda}
C {lab_pin.sym} 1020 440 0 0 {name=lM11g lab=q}
C {lab_pin.sym} 1060 470 0 1 {name=lM11b lab=qb}
C {lab_pin.sym} 1060 440 0 1 {name=lM11k lab=vdda}
T {same as M9} 1100 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 440 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 410 0 1 {name=lM12t lab=qb}
C {lab_pin.sym} 1440 440 0 0 {name=lM12g lab=q}
C {lab_pin.sym} 1480 470 0 1 {name=lM12b lab=vss}
C {lab_pin.sym} 1480 440 0 1 {name=lM12k lab=vss}
T {same as M10} 1520 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 660 0 0 {name=M13 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 1 {name=lM13t lab=vdda}
C {lab_pin.sym} 180 660 0 0 {name=lM13g lab=pd}
C {lab_pin.sym} 220 690 0 1 {name=lM13b lab=n2}
C {lab_pin.sym} 220 660 0 1 {name=lM13k lab=vdda}
T {series header, twice the width of one fast pull-up} 260 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 660 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 630 0 1 {name=lM14t lab=n2}
C {lab_pin.sym} 600 660 0 0 {name=lM14g lab=qb}
C {lab_pin.sym} 640 690 0 1 {name=lM14b lab=gn}
C {lab_pin.sym} 640 660 0 1 {name=lM14k lab=vdda}
T {strong pull-up: gate rises fast on 60 fF} 680 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 660 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 630 0 1 {name=lM15t lab=gn}
C {lab_pin.sym} 1020 660 0 0 {name=lM15g lab=qb}
C {lab_pin.sym} 1060 690 0 1 {name=lM15b lab=vss}
C {lab_pin.sym} 1060 660 0 1 {name=lM15k lab=vss}
T {weak pull-down: Kp/Kn ratio sets the crossing near 1.1 V at ss_cold} 1100 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 660 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 630 0 1 {name=lM16t lab=gn}
C {lab_pin.sym} 1440 660 0 0 {name=lM16g lab=pd}
C {lab_pin.sym} 1480 690 0 1 {name=lM16b lab=vss}
C {lab_pin.sym} 1480 660 0 1 {name=lM16k lab=vss}
T {holds the switch gate at vss in power-down} 1520 700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 880 0 0 {name=M17 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=lM17t lab=vdda}
C {lab_pin.sym} 180 880 0 0 {name=lM17g lab=pd}
C {lab_pin.sym} 220 910 0 1 {name=lM17b lab=n3}
C {lab_pin.sym} 220 880 0 1 {name=lM17k lab=vdda}
T {same as M13} 260 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 880 0 0 {name=M18 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=lM18t lab=n3}
C {lab_pin.sym} 600 880 0 0 {name=lM18g lab=q}
C {lab_pin.sym} 640 910 0 1 {name=lM18b lab=gp}
C {lab_pin.sym} 640 880 0 1 {name=lM18k lab=vdda}
T {same as M14} 680 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 880 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=lM19t lab=gp}
C {lab_pin.sym} 1020 880 0 0 {name=lM19g lab=q}
C {lab_pin.sym} 1060 910 0 1 {name=lM19b lab=vss}
C {lab_pin.sym} 1060 880 0 1 {name=lM19k lab=vss}
T {same as M15} 1100 920 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 880 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=lM20t lab=gp}
C {lab_pin.sym} 1440 880 0 0 {name=lM20g lab=pd}
C {lab_pin.sym} 1480 910 0 1 {name=lM20b lab=vss}
C {lab_pin.sym} 1480 880 0 1 {name=lM20k lab=vss}
T {same as M16} 1520 920 0 0 0.25 0.25 {}
T {d high steers the cell current to outn (gn high).} -200 250 0 0 0.3 0.3 {}
T {Each output stage is a NOR with pd, so both switch gates sit at vss in power-down with no path from vdda.} -200 280 0 0 0.3 0.3 {}
