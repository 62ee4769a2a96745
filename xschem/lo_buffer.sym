v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -50 -70 -50 {}
L 4 -90 -30 -70 -30 {}
L 4 -90 -10 -70 -10 {}
L 4 -90 10 -70 10 {}
L 4 70 -50 90 -50 {}
L 4 70 -30 90 -30 {}
L 4 70 -10 90 -10 {}
L 4 70 10 90 10 {}
L 4 70 30 90 30 {}
L 4 70 50 90 50 {}
B 5 -92.5 -52.5 -87.5 -47.5 {name=in0 dir=in}
B 5 -92.5 -32.5 -87.5 -27.5 {name=in90 dir=in}
B 5 -92.5 -12.5 -87.5 -7.5 {name=in180 dir=in}
B 5 -92.5 7.5 -87.5 12.5 {name=in270 dir=in}
B 5 87.5 -52.5 92.5 -47.5 {name=out0 dir=out}
B 5 87.5 -32.5 92.5 -27.5 {name=out90 dir=out}
B 5 87.5 -12.5 92.5 -7.5 {name=out180 dir=out}
B 5 87.5 7.5 92.5 12.5 {name=out270 dir=out}
B 5 87.5 27.5 92.5 32.5 {name=vddd dir=inout}
B 5 87.5 47.5 92.5 52.5 {name=vss dir=inout}
P 4 5 -70 -70 70 -70 70 70 -70 70 -70 -70 {}
T {in0} -65 -56 0 0 0.2 0.2 {}
T {in90} -65 -36 0 0 0.2 0.2 {}
T {in180} -65 -16 0 0 0.2 0.2 {}
T {in270} -65 4 0 0 0.2 0.2 {}
T {out0} 65 -56 0 1 0.2 0.2 {}
T {out90} 65 -36 0 1 0.2 0.2 {}
T {out180} 65 -16 0 1 0.2 0.2 {}
T {out270} 65 4 0 1 0.2 0.2 {}
T {vddd} 65 24 0 1 0.2 0.2 {}
T {vss} 65 44 0 1 0.2 0.2 {}
T {@symname} -70 75 0 0 0.3 0.3 {}
T {@name} -70 -90 0 0 0.2 0.2 {}
