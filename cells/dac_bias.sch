v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_bias: cascode bias with power-down and wake boost} -200 -340 0 0 0.6 0.6 {}
C {iopin.sym} -200 -240 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -210 0 0 {name=p2 lab=pd}
C {opin.sym} -200 -180 0 0 {name=p3 lab=vbn}
C {opin.sym} -200 -150 0 0 {name=p4 lab=vcas}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vdda}
C {iopin.sym} -200 -90 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lM30t lab=vdda}
C {lab_pin.sym} 180 0 0 0 {name=lM30g lab=pd}
C {lab_pin.sym} 220 30 0 1 {name=lM30u lab=pdb}
C {lab_pin.sym} 220 0 0 1 {name=lM30b lab=vdda}
T {pd inverter, minimum length} 310 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 150 0 1 {name=lM31t lab=pdb}
C {lab_pin.sym} 180 180 0 0 {name=lM31g lab=pd}
C {lab_pin.sym} 220 210 0 1 {name=lM31u lab=vss}
C {lab_pin.sym} 220 180 0 1 {name=lM31b lab=vss}
T {pd inverter, minimum length} 310 140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=M20 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=lM20t lab=iref}
C {lab_pin.sym} 180 360 0 0 {name=lM20g lab=pdb}
C {lab_pin.sym} 220 390 0 1 {name=lM20u lab=vbn}
C {lab_pin.sym} 220 360 0 1 {name=lM20b lab=vss}
T {iref switch, 6 um for a 0.08 V drop at ss_cold,} 310 320 0 0 0.22 0.22 {}
T {L 0.3 um cuts its off leakage at ff_hot} 310 338 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 540 0 0 {name=M21 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=lM21t lab=iref}
C {lab_pin.sym} 180 540 0 0 {name=lM21g lab=pd}
C {lab_pin.sym} 220 570 0 1 {name=lM21u lab=vbn}
C {lab_pin.sym} 220 540 0 1 {name=lM21b lab=vdda}
T {iref switch, carries iref while the pin} 310 500 0 0 0.22 0.22 {}
T {still sits high at wake} 310 518 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 720 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=lM22t lab=vbn}
C {lab_pin.sym} 180 720 0 0 {name=lM22g lab=pd}
C {lab_pin.sym} 220 750 0 1 {name=lM22u lab=vss}
C {lab_pin.sym} 220 720 0 1 {name=lM22b lab=vss}
T {vbn pull-down, empties the line in a few ns} 310 680 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=lM23t lab=vcas}
C {lab_pin.sym} 180 900 0 0 {name=lM23g lab=pd}
C {lab_pin.sym} 220 930 0 1 {name=lM23u lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=lM23b lab=vss}
T {vcas pull-down} 310 860 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1080 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1050 0 1 {name=lM24t lab=vdda}
C {lab_pin.sym} 180 1080 0 0 {name=lM24g lab=pdb}
C {lab_pin.sym} 220 1110 0 1 {name=lM24u lab=pg}
C {lab_pin.sym} 220 1080 0 1 {name=lM24b lab=vdda}
T {holds the PMOS mirror off in power-down} 310 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lM1t lab=vbn}
C {lab_pin.sym} 1180 0 0 0 {name=lM1g lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=lM1u lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=lM1b lab=vss}
T {reference diode, one unit source each, so vbn mirrors 1:1 per unit.} 1310 -40 0 0 0.22 0.22 {}
T {No cascode here, because a cascoded reference overshoots} 1310 -22 0 0 0.22 0.22 {}
T {vbn at wake-up while vcas is still low} 1310 -4 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 180 0 0 {name=M2 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 150 0 1 {name=lM2t lab=vbn}
C {lab_pin.sym} 1180 180 0 0 {name=lM2g lab=vbn}
C {lab_pin.sym} 1220 210 0 1 {name=lM2u lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=lM2b lab=vss}
T {as M1} 1310 140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 360 0 0 {name=M3 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=lM3t lab=vbn}
C {lab_pin.sym} 1180 360 0 0 {name=lM3g lab=vbn}
C {lab_pin.sym} 1220 390 0 1 {name=lM3u lab=vss}
C {lab_pin.sym} 1220 360 0 1 {name=lM3b lab=vss}
T {as M1} 1310 320 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 540 0 0 {name=M4 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 510 0 1 {name=lM4t lab=vbn}
C {lab_pin.sym} 1180 540 0 0 {name=lM4g lab=vbn}
C {lab_pin.sym} 1220 570 0 1 {name=lM4u lab=vss}
C {lab_pin.sym} 1220 540 0 1 {name=lM4b lab=vss}
T {as M1} 1310 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 720 0 0 {name=M5 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=lM5t lab=vbn}
C {lab_pin.sym} 1180 720 0 0 {name=lM5g lab=vbn}
C {lab_pin.sym} 1220 750 0 1 {name=lM5u lab=vss}
C {lab_pin.sym} 1220 720 0 1 {name=lM5b lab=vss}
T {as M1} 1310 680 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M6 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=lM6t lab=vbn}
C {lab_pin.sym} 1180 900 0 0 {name=lM6g lab=vbn}
C {lab_pin.sym} 1220 930 0 1 {name=lM6u lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=lM6b lab=vss}
T {as M1} 1310 860 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=M7 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1050 0 1 {name=lM7t lab=vbn}
C {lab_pin.sym} 1180 1080 0 0 {name=lM7g lab=vbn}
C {lab_pin.sym} 1220 1110 0 1 {name=lM7u lab=vss}
C {lab_pin.sym} 1220 1080 0 1 {name=lM7b lab=vss}
T {as M1} 1310 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1260 0 0 {name=M8 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=lM8t lab=vbn}
C {lab_pin.sym} 1180 1260 0 0 {name=lM8g lab=vbn}
C {lab_pin.sym} 1220 1290 0 1 {name=lM8u lab=vss}
C {lab_pin.sym} 1220 1260 0 1 {name=lM8b lab=vss}
T {as M1} 1310 1220 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=M10 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lM10t lab=pg}
C {lab_pin.sym} 2180 0 0 0 {name=lM10g lab=vbn}
C {lab_pin.sym} 2220 30 0 1 {name=lM10u lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=lM10b lab=vss}
T {one unit source, draws I_u for the vcas branch} 2310 -40 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 180 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 150 0 1 {name=lM11t lab=vdda}
C {lab_pin.sym} 2180 180 0 0 {name=lM11g lab=pg}
C {lab_pin.sym} 2220 210 0 1 {name=lM11u lab=pg}
C {lab_pin.sym} 2220 180 0 1 {name=lM11b lab=vdda}
T {mirror diode, 8 um / 1 um for a low V_dsat} 2310 140 0 0 0.22 0.22 {}
T {and little channel-length modulation} 2310 158 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 360 0 0 {name=M12 l=1u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 330 0 1 {name=lM12t lab=vdda}
C {lab_pin.sym} 2180 360 0 0 {name=lM12g lab=pg}
C {lab_pin.sym} 2220 390 0 1 {name=lM12u lab=vcas}
C {lab_pin.sym} 2220 360 0 1 {name=lM12b lab=vdda}
T {3 I_u into the vcas diode,} 2310 320 0 0 0.22 0.22 {}
T {stays saturated under vcas at ss_cold} 2310 338 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 540 0 0 {name=M13 l=0.7u w=0.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 510 0 1 {name=lM13t lab=vcas}
C {lab_pin.sym} 2180 540 0 0 {name=lM13g lab=vcas}
C {lab_pin.sym} 2220 570 0 1 {name=lM13u lab=vss}
C {lab_pin.sym} 2220 540 0 1 {name=lM13b lab=vss}
T {vcas diode, V_GS at 3 I_u is the cascode V_GS plus} 2310 500 0 0 0.22 0.22 {}
T {the source V_dsat plus 0.11 V at ss_cold.} 2310 518 0 0 0.22 0.22 {}
T {L 0.7 um makes it drift over corners like that sum} 2310 536 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 0 0 0 {name=M40 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=lM40t lab=det}
C {lab_pin.sym} 3180 0 0 0 {name=lM40g lab=vbn}
C {lab_pin.sym} 3220 30 0 1 {name=lM40u lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=lM40b lab=vss}
T {wake detector, two unit sources, so det falls} 3310 -40 0 0 0.22 0.22 {}
T {once vbn passes 60 to 80 % of its final value} 3310 -22 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 180 0 0 {name=M41 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 150 0 1 {name=lM41t lab=det}
C {lab_pin.sym} 3180 180 0 0 {name=lM41g lab=vbn}
C {lab_pin.sym} 3220 210 0 1 {name=lM41u lab=vss}
C {lab_pin.sym} 3220 180 0 1 {name=lM41b lab=vss}
T {as M40} 3310 140 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 360 0 0 {name=M42 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=lM42t lab=vdda}
C {lab_pin.sym} 3180 360 0 0 {name=lM42g lab=vss}
C {lab_pin.sym} 3220 390 0 1 {name=lM42u lab=det}
C {lab_pin.sym} 3220 360 0 1 {name=lM42b lab=vdda}
T {detector load, 3 to 5.5 uA, at most a third of the final} 3310 320 0 0 0.22 0.22 {}
T {current of M40 and M41, so the boost always ends} 3310 338 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 540 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 510 0 1 {name=lM43t lab=vdda}
C {lab_pin.sym} 3180 540 0 0 {name=lM43g lab=det}
C {lab_pin.sym} 3220 570 0 1 {name=lM43u lab=kick}
C {lab_pin.sym} 3220 540 0 1 {name=lM43b lab=vdda}
T {NAND of det and pdb, minimum size} 3310 500 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 720 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 690 0 1 {name=lM44t lab=vdda}
C {lab_pin.sym} 3180 720 0 0 {name=lM44g lab=pdb}
C {lab_pin.sym} 3220 750 0 1 {name=lM44u lab=kick}
C {lab_pin.sym} 3220 720 0 1 {name=lM44b lab=vdda}
T {NAND} 3310 680 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 900 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 870 0 1 {name=lM45t lab=kick}
C {lab_pin.sym} 3180 900 0 0 {name=lM45g lab=det}
C {lab_pin.sym} 3220 930 0 1 {name=lM45u lab=mid}
C {lab_pin.sym} 3220 900 0 1 {name=lM45b lab=vss}
T {NAND} 3310 860 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1080 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1050 0 1 {name=lM46t lab=mid}
C {lab_pin.sym} 3180 1080 0 0 {name=lM46g lab=pdb}
C {lab_pin.sym} 3220 1110 0 1 {name=lM46u lab=vss}
C {lab_pin.sym} 3220 1080 0 1 {name=lM46b lab=vss}
T {NAND} 3310 1040 0 0 0.22 0.22 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 1260 0 0 {name=M47 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1230 0 1 {name=lM47t lab=vdda}
C {lab_pin.sym} 3180 1260 0 0 {name=lM47g lab=kick}
C {lab_pin.sym} 3220 1290 0 1 {name=lM47u lab=vbn}
C {lab_pin.sym} 3220 1260 0 1 {name=lM47b lab=vdda}
T {wake boost, a few hundred uA into vbn until det falls.} 3310 1220 0 0 0.22 0.22 {}
T {iref must flow whenever pd is low, otherwise vbn decays} 3310 1238 0 0 0.22 0.22 {}
T {below the trip and the boost fires again} 3310 1256 0 0 0.22 0.22 {}
