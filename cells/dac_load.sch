v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_load: output loads} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=outp}
C {iopin.sym} -200 30 0 0 {name=p2 lab=outn}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vdda}
C {iopin.sym} -200 90 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=10u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=lR1p lab=vdda}
C {lab_pin.sym} 200 30 0 1 {name=lR1m lab=outp}
T {50 ohm at typical, 10 um wide for current density and matching} 260 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 0 0 0 {name=R2 w=10u l=1.66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 -30 0 1 {name=lR2p lab=vdda}
C {lab_pin.sym} 620 30 0 1 {name=lR2m lab=outn}
T {same as R1} 680 40 0 0 0.25 0.25 {}
