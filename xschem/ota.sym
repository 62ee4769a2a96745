v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=inp dir=in}
B 5 -152.5 -52.5 -147.5 -47.5 {name=inn dir=in}
B 5 147.5 -72.5 152.5 -67.5 {name=outp dir=out}
B 5 147.5 -52.5 152.5 -47.5 {name=outn dir=out}
B 5 147.5 -32.5 152.5 -27.5 {name=senp dir=in}
B 5 147.5 -12.5 152.5 -7.5 {name=senn dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vcm dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=ibias dir=inout}
B 5 -152.5 7.5 -147.5 12.5 {name=en dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=hold dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=vdda dir=inout}
B 5 -152.5 67.5 -147.5 72.5 {name=vss dir=inout}
L 4 -150 -70 -130 -70 {}
T {inp} -125 -76 0 0 0.2 0.2 {}
L 4 -150 -50 -130 -50 {}
T {inn} -125 -56 0 0 0.2 0.2 {}
L 4 130 -70 150 -70 {}
T {outp} 125 -76 0 1 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {outn} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {senp} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {senn} 125 -16 0 1 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {vcm} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {ibias} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {en} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {hold} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {vdda} -125 44 0 0 0.2 0.2 {}
L 4 -150 70 -130 70 {}
T {vss} -125 64 0 0 0.2 0.2 {}
P 4 5 -130 -90 130 -90 130 90 -130 90 -130 -90 {}
T {@symname} -40 -115 0 0 0.3 0.3 {}
T {@name} -130 95 0 0 0.2 0.2 {}
