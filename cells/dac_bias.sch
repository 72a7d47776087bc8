v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_bias: cascode bias with power-down and wake boost} -200 -560 0 0 0.6 0.6 {}
C {ipin.sym} -200 -160 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 0 0 0 {name=p2 lab=pd}
C {opin.sym} 5600 -40 0 0 {name=p3 lab=vbn}
C {opin.sym} 5600 0 0 0 {name=p4 lab=vcas}
C {iopin.sym} -200 -400 0 1 {name=p5 lab=vdda}
C {iopin.sym} -200 400 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M20 l=0.3u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=M21 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 150 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3980 150 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -250 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=M1 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 150 0 0 {name=M2 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 150 0 0 {name=M3 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 150 0 0 {name=M4 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 150 0 0 {name=M5 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 150 0 0 {name=M6 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 150 0 0 {name=M7 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 150 0 0 {name=M8 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 150 0 0 {name=M10 l=17.6u w=9.44u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -250 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3620 -250 0 0 {name=M12 l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3620 150 0 0 {name=M13 l=2u w=0.93u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 150 0 0 {name=M40 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 150 0 0 {name=M41 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 -250 0 0 {name=M42 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -250 0 0 {name=M43 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5060 -250 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4900 220 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -250 0 0 {name=M47 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_wire.sym} 100 -20 0 0 {name=l1 lab=pdb}
C {lab_wire.sym} 2920 -180 0 0 {name=l2 lab=pg}
C {lab_wire.sym} 4320 80 0 0 {name=l3 lab=det}
C {lab_wire.sym} 4920 -180 0 0 {name=l4 lab=kick}
C {lab_wire.sym} 4920 130 0 0 {name=l5 lab=mid}
N 20 -400 20 -280 {}
N 20 -250 40 -250 {}
N 40 -400 40 -250 {}
N 20 180 20 400 {}
N 20 150 40 150 {}
N 40 150 40 400 {}
N -60 -250 -20 -250 {}
N -60 -250 -60 0 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N -200 0 -60 0 {}
N -60 -340 -60 -250 {}
N 20 -220 20 -20 {}
N 20 -20 20 120 {}
N 20 -20 100 -20 {}
N 100 -320 100 -20 {}
N -200 -160 340 -160 {}
N 340 -160 340 -130 {}
N 340 -160 720 -160 {}
N 720 -160 720 -130 {}
N 340 -70 340 -40 {}
N 340 -40 720 -40 {}
N 720 -70 720 -40 {}
N 280 -100 300 -100 {}
N 280 -340 280 -100 {}
N 640 -100 680 -100 {}
N 640 -320 640 -100 {}
N 340 -100 360 -100 {}
N 360 -400 360 -100 {}
N 720 -100 740 -100 {}
N 740 -100 740 400 {}
N 1120 -40 1120 120 {}
N 1120 180 1120 400 {}
N 1120 150 1140 150 {}
N 1140 150 1140 400 {}
N 1060 150 1080 150 {}
N 1060 -340 1060 150 {}
N 1480 120 1480 150 {}
N 1480 120 1520 120 {}
N 1520 -40 1520 120 {}
N 1520 180 1520 400 {}
N 1520 150 1540 150 {}
N 1540 150 1540 400 {}
N 1640 120 1640 150 {}
N 1640 120 1680 120 {}
N 1680 -40 1680 120 {}
N 1680 180 1680 400 {}
N 1680 150 1700 150 {}
N 1700 150 1700 400 {}
N 1800 120 1800 150 {}
N 1800 120 1840 120 {}
N 1840 -40 1840 120 {}
N 1840 180 1840 400 {}
N 1840 150 1860 150 {}
N 1860 150 1860 400 {}
N 1960 120 1960 150 {}
N 1960 120 2000 120 {}
N 2000 -40 2000 120 {}
N 2000 180 2000 400 {}
N 2000 150 2020 150 {}
N 2020 150 2020 400 {}
N 2120 120 2120 150 {}
N 2120 120 2160 120 {}
N 2160 -40 2160 120 {}
N 2160 180 2160 400 {}
N 2160 150 2180 150 {}
N 2180 150 2180 400 {}
N 2280 120 2280 150 {}
N 2280 120 2320 120 {}
N 2320 -40 2320 120 {}
N 2320 180 2320 400 {}
N 2320 150 2340 150 {}
N 2340 150 2340 400 {}
N 2440 120 2440 150 {}
N 2440 120 2480 120 {}
N 2480 -40 2480 120 {}
N 2480 180 2480 400 {}
N 2480 150 2500 150 {}
N 2500 150 2500 400 {}
N 2600 120 2600 150 {}
N 2600 120 2640 120 {}
N 2640 -40 2640 120 {}
N 2640 180 2640 400 {}
N 2640 150 2660 150 {}
N 2660 150 2660 400 {}
N 720 -40 1120 -40 {}
N 1120 -40 1520 -40 {}
N 1520 -40 1680 -40 {}
N 1680 -40 1840 -40 {}
N 1840 -40 2000 -40 {}
N 2000 -40 2160 -40 {}
N 2160 -40 2320 -40 {}
N 2320 -40 2480 -40 {}
N 2480 -40 2640 -40 {}
N 2640 -40 2860 -40 {}
N 2860 -40 4260 -40 {}
N 4260 -40 4420 -40 {}
N 4420 -40 5320 -40 {}
N 5320 -40 5600 -40 {}
N 2860 150 2880 150 {}
N 2860 -40 2860 150 {}
N 2920 -180 2920 120 {}
N 2920 -200 2920 -180 {}
N 2920 -220 2920 -200 {}
N 2880 -250 2880 -200 {}
N 2880 -200 2920 -200 {}
N 2920 180 2920 400 {}
N 2920 150 2940 150 {}
N 2940 150 2940 400 {}
N 2920 -400 2920 -280 {}
N 2920 -250 2940 -250 {}
N 2940 -400 2940 -250 {}
N 3280 -220 3280 -200 {}
N 2920 -200 3280 -200 {}
N 3280 -400 3280 -280 {}
N 3280 -250 3300 -250 {}
N 3300 -400 3300 -250 {}
N 3220 -250 3240 -250 {}
N 3220 -320 3220 -250 {}
N 3600 -250 3600 -180 {}
N 2920 -180 3600 -180 {}
N 3640 -400 3640 -280 {}
N 3640 -250 3660 -250 {}
N 3660 -400 3660 -250 {}
N 3640 -220 3640 0 {}
N 3640 0 3640 60 {}
N 3640 60 3640 120 {}
N 3600 120 3600 150 {}
N 3600 120 3640 120 {}
N 3640 180 3640 400 {}
N 3640 150 3660 150 {}
N 3660 150 3660 400 {}
N 4000 60 4000 120 {}
N 3640 60 4000 60 {}
N 4000 180 4000 400 {}
N 4000 150 4020 150 {}
N 4020 150 4020 400 {}
N 3940 150 3960 150 {}
N 3940 -340 3940 150 {}
N 3640 0 5600 0 {}
N 4260 150 4280 150 {}
N 4260 -40 4260 150 {}
N 4320 180 4320 400 {}
N 4320 150 4340 150 {}
N 4340 150 4340 400 {}
N 4420 150 4440 150 {}
N 4420 -40 4420 150 {}
N 4480 180 4480 400 {}
N 4480 150 4500 150 {}
N 4500 150 4500 400 {}
N 4320 80 4320 120 {}
N 4320 80 4480 80 {}
N 4480 80 4480 120 {}
N 4320 -220 4320 -150 {}
N 4320 -150 4320 80 {}
N 4240 -250 4280 -250 {}
N 4240 -250 4240 400 {}
N 4320 -400 4320 -280 {}
N 4320 -250 4340 -250 {}
N 4340 -400 4340 -250 {}
N 4320 -150 4840 -150 {}
N 4840 -250 4840 -150 {}
N 4840 -250 4880 -250 {}
N 4840 -150 4840 100 {}
N 4840 100 4880 100 {}
N 4920 -220 4920 -180 {}
N 4920 -180 4920 70 {}
N 5080 -220 5080 -180 {}
N 4920 -180 5080 -180 {}
N 4920 -400 4920 -280 {}
N 4920 -250 4940 -250 {}
N 4940 -400 4940 -250 {}
N 5080 -400 5080 -280 {}
N 5080 -250 5100 -250 {}
N 5100 -400 5100 -250 {}
N 5000 -250 5040 -250 {}
N 5000 -320 5000 -250 {}
N 4920 130 4920 190 {}
N 4920 250 4920 400 {}
N 4920 100 4940 100 {}
N 4940 100 4940 220 {}
N 4940 220 4940 400 {}
N 4920 220 4940 220 {}
N 4800 220 4880 220 {}
N 4800 -320 4800 220 {}
N 5260 -250 5280 -250 {}
N 5260 -250 5260 -180 {}
N 5080 -180 5260 -180 {}
N 5320 -220 5320 -40 {}
N 5320 -400 5320 -280 {}
N 5320 -250 5340 -250 {}
N 5340 -400 5340 -250 {}
N -200 -400 20 -400 {}
N 20 -400 40 -400 {}
N 40 -400 360 -400 {}
N 360 -400 2920 -400 {}
N 2920 -400 2940 -400 {}
N 2940 -400 3280 -400 {}
N 3280 -400 3300 -400 {}
N 3300 -400 3640 -400 {}
N 3640 -400 3660 -400 {}
N 3660 -400 4320 -400 {}
N 4320 -400 4340 -400 {}
N 4340 -400 4920 -400 {}
N 4920 -400 4940 -400 {}
N 4940 -400 5080 -400 {}
N 5080 -400 5100 -400 {}
N 5100 -400 5320 -400 {}
N 5320 -400 5340 -400 {}
N 5340 -400 5600 -400 {}
N -200 400 20 400 {}
N 20 400 40 400 {}
N 40 400 740 400 {}
N 740 400 1120 400 {}
N 1120 400 1140 400 {}
N 1140 400 1520 400 {}
N 1520 400 1540 400 {}
N 1540 400 1680 400 {}
N 1680 400 1700 400 {}
N 1700 400 1840 400 {}
N 1840 400 1860 400 {}
N 1860 400 2000 400 {}
N 2000 400 2020 400 {}
N 2020 400 2160 400 {}
N 2160 400 2180 400 {}
N 2180 400 2320 400 {}
N 2320 400 2340 400 {}
N 2340 400 2480 400 {}
N 2480 400 2500 400 {}
N 2500 400 2640 400 {}
N 2640 400 2660 400 {}
N 2660 400 2920 400 {}
N 2920 400 2940 400 {}
N 2940 400 3640 400 {}
N 3640 400 3660 400 {}
N 3660 400 4000 400 {}
N 4000 400 4020 400 {}
N 4020 400 4240 400 {}
N 4240 400 4320 400 {}
N 4320 400 4340 400 {}
N 4340 400 4480 400 {}
N 4480 400 4500 400 {}
N 4500 400 4920 400 {}
N 4920 400 4940 400 {}
N 4940 400 5600 400 {}
N -60 -340 280 -340 {}
N 280 -340 1060 -340 {}
N 1060 -340 3940 -340 {}
N 100 -320 640 -320 {}
N 640 -320 3220 -320 {}
N 3220 -320 4800 -320 {}
N 4800 -320 5000 -320 {}
T {pd inverter,} 90 -290 0 0 0.2 0.2 {}
T {minimum length} 90 -272 0 0 0.2 0.2 {}
T {pd inverter,} 90 110 0 0 0.2 0.2 {}
T {minimum length} 90 128 0 0 0.2 0.2 {}
T {iref switch, 6 um for a 0.08 V} 790 -140 0 0 0.2 0.2 {}
T {drop at ss_cold, L 0.3 um cuts} 790 -122 0 0 0.2 0.2 {}
T {its off leakage at ff_hot} 790 -104 0 0 0.2 0.2 {}
T {iref switch, carries iref} 410 -140 0 0 0.2 0.2 {}
T {while the pin still sits} 410 -122 0 0 0.2 0.2 {}
T {high at wake} 410 -104 0 0 0.2 0.2 {}
T {vbn pull-down, empties} 1190 110 0 0 0.2 0.2 {}
T {the line in a few ns} 1190 128 0 0 0.2 0.2 {}
T {vcas pull-down} 4070 110 0 0 0.2 0.2 {}
T {holds the PMOS mirror} 3350 -290 0 0 0.2 0.2 {}
T {off in power-down} 3350 -272 0 0 0.2 0.2 {}
T {as M1} 1750 110 0 0 0.2 0.2 {}
T {as M1} 1910 110 0 0 0.2 0.2 {}
T {as M1} 2070 110 0 0 0.2 0.2 {}
T {as M1} 2230 110 0 0 0.2 0.2 {}
T {as M1} 2390 110 0 0 0.2 0.2 {}
T {as M1} 2550 110 0 0 0.2 0.2 {}
T {as M1} 2710 110 0 0 0.2 0.2 {}
T {reference diode, one unit source each, so vbn mirrors 1:1 per unit.} 1540 220 0 0 0.2 0.2 {}
T {No cascode, because a cascoded reference overshoots vbn} 1540 238 0 0 0.2 0.2 {}
T {at wake-up while vcas is still low} 1540 256 0 0 0.2 0.2 {}
T {unit source scaled by four in W and L:} 2990 110 0 0 0.2 0.2 {}
T {about 1.4 I_u, falling 15 % against I_u} 2990 128 0 0 0.2 0.2 {}
T {from -40 to 85 C, which flattens vcas} 2990 146 0 0 0.2 0.2 {}
T {over temperature} 2990 164 0 0 0.2 0.2 {}
T {mirror diode, 8 um / 1 um} 2990 -290 0 0 0.2 0.2 {}
T {for a low V_dsat and little} 2990 -272 0 0 0.2 0.2 {}
T {channel-length modulation} 2990 -254 0 0 0.2 0.2 {}
T {twice M10 into the vcas diode, one} 3710 -290 0 0 0.2 0.2 {}
T {device of two fingers so that its} 3710 -272 0 0 0.2 0.2 {}
T {mismatch comes from the whole area.} 3710 -254 0 0 0.2 0.2 {}
T {Saturated by 70 mV at ss, 85 C, 1.14 V} 3710 -236 0 0 0.2 0.2 {}
T {vcas diode, W sets vcas for equal source} 3710 110 0 0 0.2 0.2 {}
T {and cascode margins at ss, 85 C, 1.14 V.} 3710 128 0 0 0.2 0.2 {}
T {1.86 um2 for about 3 mV sigma of V_T.} 3710 146 0 0 0.2 0.2 {}
T {A longer diode matches better but rises} 3710 164 0 0 0.2 0.2 {}
T {more from -40 to 85 C. With M10, L 2 um} 3710 182 0 0 0.2 0.2 {}
T {keeps that rise to 66 mV, which the} 3710 200 0 0 0.2 0.2 {}
T {source's margin at ss_cold still allows} 3710 218 0 0 0.2 0.2 {}
T {M40, M41: wake detector, two unit sources,} 4540 110 0 0 0.2 0.2 {}
T {so det falls once vbn passes 60 to 80 %} 4540 128 0 0 0.2 0.2 {}
T {of its final value} 4540 146 0 0 0.2 0.2 {}
T {detector load, 3 to 5.5 uA, at most a} 4390 -290 0 0 0.2 0.2 {}
T {third of the final current of M40 and} 4390 -272 0 0 0.2 0.2 {}
T {M41, so the boost always ends} 4390 -254 0 0 0.2 0.2 {}
T {M43 to M46: NAND of det and pdb, minimum size} 5000 60 0 0 0.2 0.2 {}
T {wake boost, a few hundred uA into} 5390 -290 0 0 0.2 0.2 {}
T {vbn until det falls. iref must flow} 5390 -272 0 0 0.2 0.2 {}
T {whenever pd is low, otherwise vbn} 5390 -254 0 0 0.2 0.2 {}
T {decays below the trip and the} 5390 -236 0 0 0.2 0.2 {}
T {boost fires again} 5390 -218 0 0 0.2 0.2 {}
T {502.9 mV} 5480 -54 0 0 0.2 0.2 {layer=13}
T {762.3 mV} 5480 4 0 0 0.2 0.2 {layer=13}
T {62.60 uA from the iref pin} -180 -178 0 0 0.2 0.2 {layer=13}
T {7.82 uA in each diode} 1540 290 0 0 0.2 0.2 {layer=13}
T {pg 672.4 mV, 11.03 uA} 2940 -140 0 0 0.2 0.2 {layer=13}
T {21.86 uA} 3680 30 0 0 0.2 0.2 {layer=13}
T {vcas branch and vcas at tt: driver bench with the extracted array, scratch operating point} 2900 330 0 0 0.2 0.2 {layer=13}
T {3.58 uA, det 32 mV} 4360 -150 0 0 0.2 0.2 {layer=13}
T {tt operating point at code 128 from the noise bench (signoff sim signoff/dac.toml noise --corner tt), schematic leaves and extracted array} -200 440 0 0 0.2 0.2 {}
