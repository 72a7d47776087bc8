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
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
T {clk} -75 -26 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=pd dir=in}
T {pd} -75 14 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=en dir=out}
T {en} 75 -26 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=clkd dir=out}
T {clkd} 75 14 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdda dir=inout}
T {vdda} -4 -35 0 0 0.2 0.2 {}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} -4 23 0 0 0.2 0.2 {}
T {@symname} -80 -104 0 0 0.3 0.3 {}
T {clock buffer} -80 -80 0 0 0.2 0.2 {layer=13}
T {@name} -80 66 0 0 0.2 0.2 {}
