v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=inp dir=inout}
B 5 -152.5 -2.5 -147.5 2.5 {name=inn dir=inout}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=inout}
B 5 147.5 -2.5 152.5 2.5 {name=outn dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=vss dir=inout}
L 4 -150 -20 -130 -20 {}
T {inp} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {inn} -125 -6 0 0 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {outp} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {outn} 125 -6 0 1 0.2 0.2 {}
L 4 -150 20 -130 20 {}
T {vss} -125 14 0 0 0.2 0.2 {}
P 4 5 -130 -40 130 -40 130 40 -130 40 -130 -40 {}
T {@symname} -40 -65 0 0 0.3 0.3 {}
T {@name} -130 45 0 0 0.2 0.2 {}
