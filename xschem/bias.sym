v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -40 -70 -40 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 0 90 0 {}
L 4 70 20 90 20 {}
L 4 70 40 90 40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=en dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=ibias_i dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=ibias_q dir=inout}
B 5 87.5 -2.5 92.5 2.5 {name=vcm dir=out}
B 5 87.5 17.5 92.5 22.5 {name=vdda dir=inout}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
P 4 5 -70 -60 70 -60 70 60 -70 60 -70 -60 {}
T {en} -65 -46 0 0 0.2 0.2 {}
T {ibias_i} 65 -46 0 1 0.2 0.2 {}
T {ibias_q} 65 -26 0 1 0.2 0.2 {}
T {vcm} 65 -6 0 1 0.2 0.2 {}
T {vdda} 65 14 0 1 0.2 0.2 {}
T {vss} 65 34 0 1 0.2 0.2 {}
T {@symname} -70 65 0 0 0.3 0.3 {}
T {@name} -70 -80 0 0 0.2 0.2 {}
