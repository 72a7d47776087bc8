v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=cn dir=inout}
T {cn} -4 23 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=gp dir=in}
T {gp} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=gn dir=in}
T {gn} -75 14 0 0 0.2 0.2 {}
L 4 -20 -60 -20 -40 {}
B 5 -22.5 -62.5 -17.5 -57.5 {name=outp dir=inout}
T {outp} -24 -35 0 0 0.2 0.2 {}
L 4 20 -60 20 -40 {}
B 5 17.5 -62.5 22.5 -57.5 {name=outn dir=inout}
T {outn} 16 -35 0 0 0.2 0.2 {}
L 4 -60 -60 -60 -40 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdda dir=inout}
T {vdda} -64 -35 0 0 0.2 0.2 {}
L 4 -40 60 -40 40 {}
B 5 -42.5 57.5 -37.5 62.5 {name=vbn dir=in}
T {vbn} -44 23 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
T {vss} 75 -6 0 1 0.2 0.2 {}
T {@symname} -80 -104 0 0 0.3 0.3 {}
T {switch pair, weight 4} -80 -80 0 0 0.2 0.2 {layer=13}
T {@name} -80 66 0 0 0.2 0.2 {}
