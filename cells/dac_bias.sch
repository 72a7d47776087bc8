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
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=M20 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 -250 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {502.9 mV} 5480 -54 0 0 0.2 0.2 {layer=13}
T {762.4 mV} 5480 4 0 0 0.2 0.2 {layer=13}
T {62.64 uA from the iref pin} -180 -178 0 0 0.2 0.2 {layer=13}
T {7.83 uA in each diode} 1540 290 0 0 0.2 0.2 {layer=13}
T {pg 672.4 mV, 11.03 uA} 2940 -140 0 0 0.2 0.2 {layer=13}
T {21.86 uA} 3680 30 0 0 0.2 0.2 {layer=13}
T {vcas branch and vcas at tt: driver bench with the extracted array, scratch operating point} 2900 330 0 0 0.2 0.2 {layer=13}
T {tt operating point at code 128 from the noise bench (signoff sim signoff/dac.toml noise --corner tt), schematic leaves and extracted array} -200 440 0 0 0.2 0.2 {}
N 300 -100 260 -100 {}
C {lab_wire.sym} 260 -100 0 0 {name=l201 lab=runb}
N 680 -100 640 -100 {}
C {lab_wire.sym} 640 -100 0 0 {name=l202 lab=run}
N 4280 -250 4240 -250 {}
C {lab_wire.sym} 4240 -250 0 0 {name=l203 lab=runb}
T {iref switch, L 0.13 um: a 6 um NMOS leaks} 790 -140 0 0 0.2 0.2 {}
T {17.5 nA at ff_hot at 0.13 um, 90 nA at 0.3 um.} 790 -122 0 0 0.2 0.2 {}
T {12 um keeps the drop at ss_cold near 0.1 V} 790 -104 0 0 0.2 0.2 {}
T {iref switch, L 0.3 um: a 6 um PMOS} 410 -140 0 0 0.2 0.2 {}
T {leaks 2.4 nA at ff_hot,} 410 -122 0 0 0.2 0.2 {}
T {19 nA at 0.13 um} 410 -104 0 0 0.2 0.2 {}
T {M40, M41 and M70 to M75: detector, eight} 4540 110 0 0 0.2 0.2 {}
T {unit sources that sink iref from det during} 4540 128 0 0 0.2 0.2 {}
T {the boost, so det falls once vbn is final} 4540 146 0 0 0.2 0.2 {}
T {det pull-up outside the boost, 3.3 to 4.0 uA,} 4390 -290 0 0 0.2 0.2 {}
T {so det sits low in every DC solution} 4390 -272 0 0 0.2 0.2 {}
T {M43 to M46: NAND of det and pdb. M43 1 um} 5000 60 0 0 0.2 0.2 {}
T {so that kick, and M47 with it, starts to} 5000 78 0 0 0.2 0.2 {}
T {rise while det is still falling} 5000 96 0 0 0.2 0.2 {}
T {wake boost, a few hundred uA into} 5390 -290 0 0 0.2 0.2 {}
T {vbn while kick is low} 5390 -272 0 0 0.2 0.2 {}
T {3.58 uA, det 7.4 mV} 4360 -150 0 0 0.2 0.2 {layer=13}
T {wake boost: detector, handover and vcas boost} 4200 540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4300 700 0 0 {name=M70 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4320 670 4320 640 {}
C {lab_wire.sym} 4320 640 0 0 {name=l204 lab=det}
N 4320 730 4320 760 {}
C {lab_wire.sym} 4320 760 0 0 {name=l205 lab=vss}
N 4280 700 4240 700 {}
C {lab_wire.sym} 4240 700 0 0 {name=l206 lab=vbn}
N 4320 700 4360 700 {}
C {lab_wire.sym} 4360 700 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 700 0 0 {name=M71 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4480 670 4480 640 {}
C {lab_wire.sym} 4480 640 0 0 {name=l208 lab=det}
N 4480 730 4480 760 {}
C {lab_wire.sym} 4480 760 0 0 {name=l209 lab=vss}
N 4440 700 4400 700 {}
C {lab_wire.sym} 4400 700 0 0 {name=l210 lab=vbn}
N 4480 700 4520 700 {}
C {lab_wire.sym} 4520 700 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 700 0 0 {name=M72 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4640 670 4640 640 {}
C {lab_wire.sym} 4640 640 0 0 {name=l212 lab=det}
N 4640 730 4640 760 {}
C {lab_wire.sym} 4640 760 0 0 {name=l213 lab=vss}
N 4600 700 4560 700 {}
C {lab_wire.sym} 4560 700 0 0 {name=l214 lab=vbn}
N 4640 700 4680 700 {}
C {lab_wire.sym} 4680 700 0 0 {name=l215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4780 700 0 0 {name=M73 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4800 670 4800 640 {}
C {lab_wire.sym} 4800 640 0 0 {name=l216 lab=det}
N 4800 730 4800 760 {}
C {lab_wire.sym} 4800 760 0 0 {name=l217 lab=vss}
N 4760 700 4720 700 {}
C {lab_wire.sym} 4720 700 0 0 {name=l218 lab=vbn}
N 4800 700 4840 700 {}
C {lab_wire.sym} 4840 700 0 0 {name=l219 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 700 0 0 {name=M74 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4960 670 4960 640 {}
C {lab_wire.sym} 4960 640 0 0 {name=l220 lab=det}
N 4960 730 4960 760 {}
C {lab_wire.sym} 4960 760 0 0 {name=l221 lab=vss}
N 4920 700 4880 700 {}
C {lab_wire.sym} 4880 700 0 0 {name=l222 lab=vbn}
N 4960 700 5000 700 {}
C {lab_wire.sym} 5000 700 0 0 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 700 0 0 {name=M75 l=4.4u w=2.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5120 670 5120 640 {}
C {lab_wire.sym} 5120 640 0 0 {name=l224 lab=det}
N 5120 730 5120 760 {}
C {lab_wire.sym} 5120 760 0 0 {name=l225 lab=vss}
N 5080 700 5040 700 {}
C {lab_wire.sym} 5040 700 0 0 {name=l226 lab=vbn}
N 5120 700 5160 700 {}
C {lab_wire.sym} 5160 700 0 0 {name=l227 lab=vss}
T {as M40} 4260 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 700 0 0 {name=M79 l=4.4u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5320 670 5320 640 {}
C {lab_wire.sym} 5320 640 0 0 {name=l228 lab=det}
N 5320 730 5320 760 {}
C {lab_wire.sym} 5320 760 0 0 {name=l229 lab=vss}
N 5280 700 5240 700 {}
C {lab_wire.sym} 5240 700 0 0 {name=l230 lab=vbn}
N 5320 700 5360 700 {}
C {lab_wire.sym} 5360 700 0 0 {name=l231 lab=vss}
T {a third of a unit: the detector trips} 5380 660 0 0 0.2 0.2 {}
T {early by what M47 adds during the} 5380 678 0 0 0.2 0.2 {}
T {logic delay} 5380 696 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5900 700 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 5920 670 5920 640 {}
C {lab_wire.sym} 5920 640 0 0 {name=l232 lab=iref}
N 5920 730 5920 760 {}
C {lab_wire.sym} 5920 760 0 0 {name=l233 lab=det}
N 5880 700 5840 700 {}
C {lab_wire.sym} 5840 700 0 0 {name=l234 lab=run}
N 5920 700 5960 700 {}
C {lab_wire.sym} 5960 700 0 0 {name=l235 lab=vdda}
T {steers iref into det in power-down} 5980 660 0 0 0.2 0.2 {}
T {and during the boost, minimum length} 5980 678 0 0 0.2 0.2 {}
T {M52 to M55, M59, M69: run = not (pd or (det and arm)). det and arm are} 4200 970 0 0 0.2 0.2 {}
T {high before pd falls, so run cannot pulse at the release. M52, M53 2 um} 4200 988 0 0 0.2 0.2 {}
T {so that run rises with kick and the iref switch closes as M47 stops} 4200 1006 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1100 0 0 {name=M52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 1070 4320 1040 {}
C {lab_wire.sym} 4320 1040 0 0 {name=l236 lab=vdda}
N 4320 1130 4320 1160 {}
C {lab_wire.sym} 4320 1160 0 0 {name=l237 lab=runup}
N 4280 1100 4240 1100 {}
C {lab_wire.sym} 4240 1100 0 0 {name=l238 lab=pd}
N 4320 1100 4360 1100 {}
C {lab_wire.sym} 4360 1100 0 0 {name=l239 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1100 0 0 {name=M53 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4620 1070 4620 1040 {}
C {lab_wire.sym} 4620 1040 0 0 {name=l240 lab=runup}
N 4620 1130 4620 1160 {}
C {lab_wire.sym} 4620 1160 0 0 {name=l241 lab=run}
N 4580 1100 4540 1100 {}
C {lab_wire.sym} 4540 1100 0 0 {name=l242 lab=det}
N 4620 1100 4660 1100 {}
C {lab_wire.sym} 4660 1100 0 0 {name=l243 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 4900 1100 0 0 {name=M59 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4920 1070 4920 1040 {}
C {lab_wire.sym} 4920 1040 0 0 {name=l244 lab=runup}
N 4920 1130 4920 1160 {}
C {lab_wire.sym} 4920 1160 0 0 {name=l245 lab=run}
N 4880 1100 4840 1100 {}
C {lab_wire.sym} 4840 1100 0 0 {name=l246 lab=arm}
N 4920 1100 4960 1100 {}
C {lab_wire.sym} 4960 1100 0 0 {name=l247 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 1100 0 0 {name=M54 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5220 1070 5220 1040 {}
C {lab_wire.sym} 5220 1040 0 0 {name=l248 lab=run}
N 5220 1130 5220 1160 {}
C {lab_wire.sym} 5220 1160 0 0 {name=l249 lab=vss}
N 5180 1100 5140 1100 {}
C {lab_wire.sym} 5140 1100 0 0 {name=l250 lab=pd}
N 5220 1100 5260 1100 {}
C {lab_wire.sym} 5260 1100 0 0 {name=l251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5500 1100 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5520 1070 5520 1040 {}
C {lab_wire.sym} 5520 1040 0 0 {name=l252 lab=run}
N 5520 1130 5520 1160 {}
C {lab_wire.sym} 5520 1160 0 0 {name=l253 lab=rundown}
N 5480 1100 5440 1100 {}
C {lab_wire.sym} 5440 1100 0 0 {name=l254 lab=det}
N 5520 1100 5560 1100 {}
C {lab_wire.sym} 5560 1100 0 0 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 1100 0 0 {name=M69 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5820 1070 5820 1040 {}
C {lab_wire.sym} 5820 1040 0 0 {name=l256 lab=rundown}
N 5820 1130 5820 1160 {}
C {lab_wire.sym} 5820 1160 0 0 {name=l257 lab=vss}
N 5780 1100 5740 1100 {}
C {lab_wire.sym} 5740 1100 0 0 {name=l258 lab=arm}
N 5820 1100 5860 1100 {}
C {lab_wire.sym} 5860 1100 0 0 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 1100 0 0 {name=M56 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6220 1070 6220 1040 {}
C {lab_wire.sym} 6220 1040 0 0 {name=l260 lab=vdda}
N 6220 1130 6220 1160 {}
C {lab_wire.sym} 6220 1160 0 0 {name=l261 lab=runb}
N 6180 1100 6140 1100 {}
C {lab_wire.sym} 6140 1100 0 0 {name=l262 lab=run}
N 6220 1100 6260 1100 {}
C {lab_wire.sym} 6260 1100 0 0 {name=l263 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 6500 1100 0 0 {name=M57 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 6520 1070 6520 1040 {}
C {lab_wire.sym} 6520 1040 0 0 {name=l264 lab=runb}
N 6520 1130 6520 1160 {}
C {lab_wire.sym} 6520 1160 0 0 {name=l265 lab=vss}
N 6480 1100 6440 1100 {}
C {lab_wire.sym} 6440 1100 0 0 {name=l266 lab=run}
N 6520 1100 6560 1100 {}
C {lab_wire.sym} 6560 1100 0 0 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 1100 0 0 {name=M76 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6820 1070 6820 1040 {}
C {lab_wire.sym} 6820 1040 0 0 {name=l268 lab=vdda}
N 6820 1130 6820 1160 {}
C {lab_wire.sym} 6820 1160 0 0 {name=l269 lab=handover}
N 6780 1100 6740 1100 {}
C {lab_wire.sym} 6740 1100 0 0 {name=l270 lab=runb}
N 6820 1100 6860 1100 {}
C {lab_wire.sym} 6860 1100 0 0 {name=l271 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 7100 1100 0 0 {name=M77 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 7120 1070 7120 1040 {}
C {lab_wire.sym} 7120 1040 0 0 {name=l272 lab=handover}
N 7120 1130 7120 1160 {}
C {lab_wire.sym} 7120 1160 0 0 {name=l273 lab=vss}
N 7080 1100 7040 1100 {}
C {lab_wire.sym} 7040 1100 0 0 {name=l274 lab=runb}
N 7120 1100 7160 1100 {}
C {lab_wire.sym} 7160 1100 0 0 {name=l275 lab=vss}
T {M56, M57 and M76, M77: inverters, minimum size. handover} 6160 1190 0 0 0.2 0.2 {}
T {turns M58 off with an edge as sharp as runb's at M61} 6160 1208 0 0 0.2 0.2 {}
T {arm: charged in power-down and discharged at the end of the boost. No device} 4200 1370 0 0 0.2 0.2 {}
T {charges it while pd is low, so arm is low in every DC solution} 4200 1388 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1500 0 0 {name=M63 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 1470 4320 1440 {}
C {lab_wire.sym} 4320 1440 0 0 {name=l276 lab=vdda}
N 4320 1530 4320 1560 {}
C {lab_wire.sym} 4320 1560 0 0 {name=l277 lab=arm}
N 4280 1500 4240 1500 {}
C {lab_wire.sym} 4240 1500 0 0 {name=l278 lab=pdb}
N 4320 1500 4360 1500 {}
C {lab_wire.sym} 4360 1500 0 0 {name=l279 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 1500 0 0 {name=M64 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4620 1470 4620 1440 {}
C {lab_wire.sym} 4620 1440 0 0 {name=l280 lab=arm}
N 4620 1530 4620 1560 {}
C {lab_wire.sym} 4620 1560 0 0 {name=l281 lab=vss}
N 4580 1500 4540 1500 {}
C {lab_wire.sym} 4540 1500 0 0 {name=l282 lab=vbn}
N 4620 1500 4660 1500 {}
C {lab_wire.sym} 4660 1500 0 0 {name=l283 lab=vss}
T {0.11 to 0.17 uA once vbn is up:} 4540 1590 0 0 0.2 0.2 {}
T {defines arm in a DC solution,} 4540 1608 0 0 0.2 0.2 {}
T {too weak to end the boost} 4540 1626 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5000 1500 0 0 {name=M67 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5020 1470 5020 1440 {}
C {lab_wire.sym} 5020 1440 0 0 {name=l284 lab=arm}
N 5020 1530 5020 1560 {}
C {lab_wire.sym} 5020 1560 0 0 {name=l285 lab=vss}
N 4980 1500 4940 1500 {}
C {lab_wire.sym} 4940 1500 0 0 {name=l286 lab=run}
N 5020 1500 5060 1500 {}
C {lab_wire.sym} 5060 1500 0 0 {name=l287 lab=vss}
T {disarms at the} 4940 1590 0 0 0.2 0.2 {}
T {end of the boost} 4940 1608 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 1500 0 0 {name=M68 l=3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5420 1470 5420 1440 {}
C {lab_wire.sym} 5420 1440 0 0 {name=l288 lab=vss}
N 5420 1530 5420 1560 {}
C {lab_wire.sym} 5420 1560 0 0 {name=l289 lab=vss}
N 5380 1500 5340 1500 {}
C {lab_wire.sym} 5340 1500 0 0 {name=l290 lab=arm}
N 5420 1500 5460 1500 {}
C {lab_wire.sym} 5460 1500 0 0 {name=l291 lab=vss}
T {9 um2 capacitor, so that arm} 5340 1590 0 0 0.2 0.2 {}
T {outlasts the boost against M64} 5340 1608 0 0 0.2 0.2 {}
T {vcas boost and pg hold during the boost} 4200 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4300 1900 0 0 {name=M49 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4320 1870 4320 1840 {}
C {lab_wire.sym} 4320 1840 0 0 {name=l292 lab=vdda}
N 4320 1930 4320 1960 {}
C {lab_wire.sym} 4320 1960 0 0 {name=l293 lab=vcasboost}
N 4280 1900 4240 1900 {}
C {lab_wire.sym} 4240 1900 0 0 {name=l294 lab=pd}
N 4320 1900 4360 1900 {}
C {lab_wire.sym} 4360 1900 0 0 {name=l295 lab=vdda}
T {header, off in power-down,} 4240 1990 0 0 0.2 0.2 {}
T {wide for a small drop} 4240 2008 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 1900 0 0 {name=M58 l=0.3u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4720 1870 4720 1840 {}
C {lab_wire.sym} 4720 1840 0 0 {name=l296 lab=vcasboost}
N 4720 1930 4720 1960 {}
C {lab_wire.sym} 4720 1960 0 0 {name=l297 lab=vcas}
N 4680 1900 4640 1900 {}
C {lab_wire.sym} 4640 1900 0 0 {name=l298 lab=handover}
N 4720 1900 4760 1900 {}
C {lab_wire.sym} 4760 1900 0 0 {name=l299 lab=vdda}
T {vcas boost, 0.14 to 0.21 mA} 4640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 1900 0 0 {name=M60 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5120 1870 5120 1840 {}
C {lab_wire.sym} 5120 1840 0 0 {name=l300 lab=vcasload}
N 5120 1930 5120 1960 {}
C {lab_wire.sym} 5120 1960 0 0 {name=l301 lab=vss}
N 5080 1900 5040 1900 {}
C {lab_wire.sym} 5040 1900 0 0 {name=l302 lab=vcas}
N 5120 1900 5160 1900 {}
C {lab_wire.sym} 5160 1900 0 0 {name=l303 lab=vss}
T {load on vcas during the boost. A short device,} 5040 1990 0 0 0.2 0.2 {}
T {whose threshold moves with the corner as} 5040 2008 0 0 0.2 0.2 {}
T {much as M58's current does, so that the} 5040 2026 0 0 0.2 0.2 {}
T {boosted vcas lands near its final level} 5040 2044 0 0 0.2 0.2 {}
T {at every corner} 5040 2062 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1900 0 0 {name=M61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 5620 1870 5620 1840 {}
C {lab_wire.sym} 5620 1840 0 0 {name=l304 lab=vcas}
N 5620 1930 5620 1960 {}
C {lab_wire.sym} 5620 1960 0 0 {name=l305 lab=vcasload}
N 5580 1900 5540 1900 {}
C {lab_wire.sym} 5540 1900 0 0 {name=l306 lab=runb}
N 5620 1900 5660 1900 {}
C {lab_wire.sym} 5660 1900 0 0 {name=l307 lab=vss}
T {switch, minimum length} 5540 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1900 0 0 {name=M66 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6020 1870 6020 1840 {}
C {lab_wire.sym} 6020 1840 0 0 {name=l308 lab=pg}
N 6020 1930 6020 1960 {}
C {lab_wire.sym} 6020 1960 0 0 {name=l309 lab=pgclamp}
N 5980 1900 5940 1900 {}
C {lab_wire.sym} 5940 1900 0 0 {name=l310 lab=pd}
N 6020 1900 6060 1900 {}
C {lab_wire.sym} 6060 1900 0 0 {name=l311 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 6300 1900 0 0 {name=M62 l=2u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 6320 1870 6320 1840 {}
C {lab_wire.sym} 6320 1840 0 0 {name=l312 lab=pgclamp}
N 6320 1930 6320 1960 {}
C {lab_wire.sym} 6320 1960 0 0 {name=l313 lab=vcas}
N 6280 1900 6240 1900 {}
C {lab_wire.sym} 6240 1900 0 0 {name=l314 lab=run}
N 6320 1900 6360 1900 {}
C {lab_wire.sym} 6360 1900 0 0 {name=l315 lab=vdda}
T {M66, M62: weak pull of pg toward vcas during the boost.} 5940 1990 0 0 0.2 0.2 {}
T {It holds pg inside the supply against M10's gate} 5940 2008 0 0 0.2 0.2 {}
T {coupling and leaves pg at the level that M11 sets} 5940 2026 0 0 0.2 0.2 {}
