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
L 4 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=iref dir=in}
T {iref} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
T {pd} -75 14 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
T {vbn} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vcas dir=out}
T {vcas} 75 14 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
T {vdda} -4 -35 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} -4 23 0 0 0.2 0.2 {}
T {@symname} -80 -104 0 0 0.3 0.3 {}
T {cascode bias} -80 -80 0 0 0.2 0.2 {layer=13}
T {@name} -80 66 0 0 0.2 0.2 {}
