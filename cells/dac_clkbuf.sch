v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_clkbuf: latch and decoder clock buffer} 0 -160 0 0 0.6 0.6 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -200 30 0 0 {name=p2 lab=pd}
C {opin.sym} -200 60 0 0 {name=p3 lab=en}
C {opin.sym} -200 90 0 0 {name=p4 lab=clkd}
C {iopin.sym} -200 120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 150 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM1t lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=lM1g lab=pd}
C {lab_pin.sym} 220 30 0 1 {name=lM1b lab=n1}
C {lab_pin.sym} 220 0 0 1 {name=lM1k lab=vdda}
T {pd header cuts the vddd-driven input in power-down} 260 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=lM2t lab=n1}
C {lab_pin.sym} 600 0 0 0 {name=lM2g lab=clk}
C {lab_pin.sym} 640 30 0 1 {name=lM2b lab=clkb}
C {lab_pin.sym} 640 0 0 1 {name=lM2k lab=vdda}
T {series pair as wide as one 1.5u pull-up} 680 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=lM3t lab=clkb}
C {lab_pin.sym} 1020 0 0 0 {name=lM3g lab=clk}
C {lab_pin.sym} 1060 30 0 1 {name=lM3b lab=vss}
C {lab_pin.sym} 1060 0 0 1 {name=lM3k lab=vss}
T {balanced against the series pmos} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=lM4t lab=clkb}
C {lab_pin.sym} 1440 0 0 0 {name=lM4g lab=pd}
C {lab_pin.sym} 1480 30 0 1 {name=lM4b lab=vss}
C {lab_pin.sym} 1480 0 0 1 {name=lM4k lab=vss}
T {static, holds clkb low} 1520 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 220 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 1 {name=lM5t lab=vdda}
C {lab_pin.sym} 180 220 0 0 {name=lM5g lab=clkb}
C {lab_pin.sym} 220 250 0 1 {name=lM5b lab=clki}
C {lab_pin.sym} 220 220 0 1 {name=lM5k lab=vdda}
T {fanout 3 from the input stage} 260 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 220 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 190 0 1 {name=lM6t lab=clki}
C {lab_pin.sym} 600 220 0 0 {name=lM6g lab=clkb}
C {lab_pin.sym} 640 250 0 1 {name=lM6b lab=vss}
C {lab_pin.sym} 640 220 0 1 {name=lM6k lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 220 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 190 0 1 {name=lM7t lab=vdda}
C {lab_pin.sym} 1020 220 0 0 {name=lM7g lab=clki}
C {lab_pin.sym} 1060 250 0 1 {name=lM7b lab=en}
C {lab_pin.sym} 1060 220 0 1 {name=lM7k lab=vdda}
T {drives 34 latch feet and the en wire, about 300 fF} 1100 260 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 220 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 190 0 1 {name=lM8t lab=en}
C {lab_pin.sym} 1440 220 0 0 {name=lM8g lab=clki}
C {lab_pin.sym} 1480 250 0 1 {name=lM8b lab=vss}
C {lab_pin.sym} 1480 220 0 1 {name=lM8k lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 440 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 410 0 1 {name=lM9t lab=vdda}
C {lab_pin.sym} 180 440 0 0 {name=lM9g lab=en}
C {lab_pin.sym} 220 470 0 1 {name=lM9b lab=clkd}
C {lab_pin.sym} 220 440 0 1 {name=lM9k lab=vdda}
T {decoder clock taken after the latch clock} 260 480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=lM10t lab=clkd}
C {lab_pin.sym} 600 440 0 0 {name=lM10g lab=en}
C {lab_pin.sym} 640 470 0 1 {name=lM10b lab=vss}
C {lab_pin.sym} 640 440 0 1 {name=lM10k lab=vss}
T {en is high while clk is low, so the latches are transparent then.} -200 220 0 0 0.3 0.3 {}
T {In power-down en is held low and the latches hold, clkd stays high and the decoder stops.} -200 250 0 0 0.3 0.3 {}
