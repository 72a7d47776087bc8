v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=d dir=in}
T {d} -75 -46 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
T {en} -75 -6 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=pd dir=in}
T {pd} -75 34 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=gp dir=out}
T {gp} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=gn dir=out}
T {gn} 75 14 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdda dir=inout}
T {vdda} -4 -55 0 0 0.2 0.2 {}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} -4 43 0 0 0.2 0.2 {}
T {@symname} -80 -124 0 0 0.3 0.3 {}
T {latch driver} -80 -100 0 0 0.2 0.2 {layer=13}
T {@name} -80 86 0 0 0.2 0.2 {}
