v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=bias_en dir=in}
L 4 -90 -40 -70 -40 {}
T {bias_en} -65 -46 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=vref dir=in}
L 4 -90 0 -70 0 {}
T {vref} -65 -6 0 0 0.2 0.2 {}
B 5 -92.5 37.5 -87.5 42.5 {name=ibias dir=inout}
L 4 -90 40 -70 40 {}
T {ibias} -65 34 0 0 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=vlo dir=out}
L 4 70 -40 90 -40 {}
T {vlo} 65 -46 0 1 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=vddd dir=inout}
L 4 70 0 90 0 {}
T {vddd} 65 -6 0 1 0.2 0.2 {}
B 5 87.5 37.5 92.5 42.5 {name=vss dir=inout}
L 4 70 40 90 40 {}
T {vss} 65 34 0 1 0.2 0.2 {}
P 4 5 -70 -60 70 -60 70 60 -70 60 -70 -60 {}
T {@symname} -45 -85 0 0 0.3 0.3 {}
T {@name} -70 65 0 0 0.2 0.2 {}
