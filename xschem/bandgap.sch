v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=bias_en}
C {opin.sym} -600 -260 0 0 {name=p2 lab=vref}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=vddd}
C {iopin.sym} -600 -180 0 0 {name=p4 lab=vss}
T {enable inverter} -300 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=Minv_p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -330 2 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -280 -270 2 0 {name=l3 sig_type=std_logic lab=disable}
C {lab_pin.sym} -280 -300 2 0 {name=l4 sig_type=std_logic lab=vddd}
T {drives switch gates only} -360 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=Minv_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -280 -130 2 0 {name=l5 sig_type=std_logic lab=disable}
C {lab_pin.sym} -320 -100 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -280 -70 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -100 2 0 {name=l8 sig_type=std_logic lab=vss}
T {as Minv_p} -360 -55 0 0 0.25 0.25 {}
T {core mirror} 0 -520 0 0 0.3 0.3 {}
T {unit 10u/4u with 40 k at 2.5 ua, saturated with
70 mv to spare at 1.12 v, -20 c, slow corner} 0 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=Rdegen_a
w=2u
l=308.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=4}
C {lab_pin.sym} 20 -330 2 0 {name=l9 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 20 -270 2 0 {name=l10 sig_type=std_logic lab=src_a}
T {0.1 v drop halves the mirror error} -60 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=Mcore_a
l=4u
w=10u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 2 0 {name=l11 sig_type=std_logic lab=src_a}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 -70 2 0 {name=l13 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 20 -100 2 0 {name=l14 sig_type=std_logic lab=vddd}
T {four units, branch a runs at twice b} -60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 -300 0 0 {name=Rdegen_b
w=2u
l=308.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 320 -330 2 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 320 -270 2 0 {name=l16 sig_type=std_logic lab=src_b}
T {as Rdegen_a} 240 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=Mcore_b
l=4u
w=10u
ng=2
m=2
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -130 2 0 {name=l17 sig_type=std_logic lab=src_b}
C {lab_pin.sym} 280 -100 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 320 -70 2 0 {name=l19 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 320 -100 2 0 {name=l20 sig_type=std_logic lab=vddd}
T {two units, 5 ua} 240 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 620 -300 0 0 {name=Rdegen_out
w=2u
l=308.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=4}
C {lab_pin.sym} 620 -330 2 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 620 -270 2 0 {name=l22 sig_type=std_logic lab=src_out}
T {as Rdegen_a} 540 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=Mcore_out
l=4u
w=10u
ng=2
m=4
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 2 0 {name=l23 sig_type=std_logic lab=src_out}
C {lab_pin.sym} 580 -100 0 0 {name=l24 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 620 -70 2 0 {name=l25 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 -100 2 0 {name=l26 sig_type=std_logic lab=vddd}
T {four units, 10 ua into Rout} 540 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 920 -300 0 0 {name=Rdegen_bias
w=2u
l=308.3u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 920 -330 2 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 920 -270 2 0 {name=l28 sig_type=std_logic lab=src_bias}
T {as Rdegen_a} 840 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=Mcore_bias
l=4u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -130 2 0 {name=l29 sig_type=std_logic lab=src_bias}
C {lab_pin.sym} 880 -100 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 920 -70 2 0 {name=l31 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 920 -100 2 0 {name=l32 sig_type=std_logic lab=vddd}
T {one unit biases the amplifier} 840 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 20 100 0 0 {name=Rlift_a
w=1u
l=85u
model=rppd
body=vss
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 20 70 2 0 {name=l33 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 20 130 2 0 {name=l34 sig_type=std_logic lab=va}
T {drain_a near vref when cold, so the loop
cancels the drain conductance of Mcore_out} -60 145 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=Rlift_b
w=1u
l=85u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 70 2 0 {name=l35 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 320 130 2 0 {name=l36 sig_type=std_logic lab=vb}
T {as Rlift_a at half the current} 240 145 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1220 -100 0 0 {name=Rzero
w=1u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1220 -130 2 0 {name=l37 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1220 -70 2 0 {name=l38 sig_type=std_logic lab=gate_zero}
T {7.8 k zero for phase margin} 1140 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1220 -300 0 0 {name=Cgate
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
C {lab_pin.sym} 1220 -330 2 0 {name=l39 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1220 -270 2 0 {name=l40 sig_type=std_logic lab=gate_zero}
T {1 pf, crossover near 3 mhz} 1140 -255 0 0 0.25 0.25 {}
T {bandgap core} 1500 -520 0 0 0.3 0.3 {}
T {selft=0 on every hbt, because the self-heating network
stalls the simulator at zero current and when cold.
at these currents it is negligible} 1500 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1500 -300 0 0 {name=Q1[31:0]
model=npn13G2
spiceprefix=X
Nx=1
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1520 -330 2 0 {name=l41 sig_type=std_logic lab=va}
C {lab_pin.sym} 1480 -300 0 0 {name=l42 sig_type=std_logic lab=va}
C {lab_pin.sym} 1520 -270 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {32 units average the 10 % area
mismatch of the hbt model} 1440 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1520 -100 0 0 {name=Rctat_a
w=1u
l=839u
model=rppd
body=vss
spiceprefix=X
b=0
m=2}
C {lab_pin.sym} 1520 -130 2 0 {name=l45 sig_type=std_logic lab=va}
C {lab_pin.sym} 1520 -70 2 0 {name=l46 sig_type=std_logic lab=vss}
T {two Rctat_b units for twice the current} 1440 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1820 -300 0 0 {name=Rptat
w=2u
l=410.1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1820 -330 2 0 {name=l47 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1820 -270 2 0 {name=l48 sig_type=std_logic lab=q2}
T {53 k, sets the ptat current} 1740 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 1800 -100 0 0 {name=Q2[95:0]
model=npn13G2
spiceprefix=X
Nx=10
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 1820 -130 2 0 {name=l49 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1820 -70 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
T {area 30 times Q1, with the 2:1
mirror delta vbe = vt ln 60} 1740 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2120 -300 0 0 {name=Rctat_b
w=1u
l=839u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2120 -330 2 0 {name=l53 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2120 -270 2 0 {name=l54 sig_type=std_logic lab=vss}
T {217 k, narrow to keep the vb pole high} 2040 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2420 -300 0 0 {name=Rout
w=2u
l=637.8u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2420 -330 2 0 {name=l55 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2420 -270 2 0 {name=l56 sig_type=std_logic lab=vss}
T {82.7 k sets vref = 0.8 v} 2340 -255 0 0 0.25 0.25 {}
T {error amplifier} 2700 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=Mload_a
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -330 2 0 {name=l57 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2680 -300 0 0 {name=l58 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 2720 -270 2 0 {name=l59 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 2720 -300 2 0 {name=l60 sig_type=std_logic lab=vddd}
T {small for fast mirror poles} 2640 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=Mload_b
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -330 2 0 {name=l61 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2980 -300 0 0 {name=l62 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 3020 -270 2 0 {name=l63 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 3020 -300 2 0 {name=l64 sig_type=std_logic lab=vddd}
T {as Mload_a} 2940 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -100 0 0 {name=Minput_a
l=2.5u
w=30u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.2p
ad=7.2p
ps=41.44u
pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -130 2 0 {name=l65 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 2680 -100 0 0 {name=l66 sig_type=std_logic lab=va}
C {lab_pin.sym} 2720 -70 2 0 {name=l67 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 2720 -100 2 0 {name=l68 sig_type=std_logic lab=vss}
T {weak inversion for gm, 75 um2 for offset} 2640 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -100 0 0 {name=Minput_b
l=2.5u
w=30u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.2p
ad=7.2p
ps=41.44u
pd=41.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -130 2 0 {name=l69 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 2980 -100 0 0 {name=l70 sig_type=std_logic lab=vb}
C {lab_pin.sym} 3020 -70 2 0 {name=l71 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 3020 -100 2 0 {name=l72 sig_type=std_logic lab=vss}
T {as Minput_a} 2940 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 100 0 0 {name=Mbias_n
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 70 2 0 {name=l73 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2680 100 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2720 130 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 100 2 0 {name=l76 sig_type=std_logic lab=vss}
T {takes 2.5 ua from Mcore_bias} 2640 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=Mtail
l=2u
w=2u
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 70 2 0 {name=l77 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 2980 100 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 3020 130 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 100 2 0 {name=l80 sig_type=std_logic lab=vss}
T {three copies, 7.5 ua tail} 2940 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=Mcascode_bias
l=1u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.08p
ad=2.28p
ps=25.36u
pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 270 2 0 {name=l81 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 2680 300 0 0 {name=l82 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 2720 330 2 0 {name=l83 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2720 300 2 0 {name=l84 sig_type=std_logic lab=vss}
T {one vgs above nbias} 2640 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=Mcopy_a
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -330 2 0 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3280 -300 0 0 {name=l86 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 3320 -270 2 0 {name=l87 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3320 -300 2 0 {name=l88 sig_type=std_logic lab=vddd}
T {as Mload_a} 3240 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=Mmirror_n
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -130 2 0 {name=l89 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3280 -100 0 0 {name=l90 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3320 -70 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 -100 2 0 {name=l92 sig_type=std_logic lab=vss}
T {vgs tracks the cascode bias} 3240 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -300 0 0 {name=Mout_p
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -330 2 0 {name=l93 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3580 -300 0 0 {name=l94 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 3620 -270 2 0 {name=l95 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3620 -300 2 0 {name=l96 sig_type=std_logic lab=vddd}
T {as Mload_a} 3540 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -100 0 0 {name=Mcascode_out
l=1u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -130 2 0 {name=l97 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 3580 -100 0 0 {name=l98 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 3620 -70 2 0 {name=l99 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 3620 -100 2 0 {name=l100 sig_type=std_logic lab=vss}
T {pgate follows vddd, so Mout_n
needs a cascode} 3540 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=Mout_n
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 70 2 0 {name=l101 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 3580 100 0 0 {name=l102 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 3620 130 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 100 2 0 {name=l104 sig_type=std_logic lab=vss}
T {as Mmirror_n} 3540 145 0 0 0.25 0.25 {}
T {start-up} 3900 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=Mkick_p
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -330 2 0 {name=l105 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 3880 -300 0 0 {name=l106 sig_type=std_logic lab=disable}
C {lab_pin.sym} 3920 -270 2 0 {name=l107 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3920 -300 2 0 {name=l108 sig_type=std_logic lab=vddd}
T {long and narrow, about 0.6 ua
once the core runs} 3840 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -100 0 0 {name=Msense
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -130 2 0 {name=l109 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3880 -100 0 0 {name=l110 sig_type=std_logic lab=vref}
C {lab_pin.sym} 3920 -70 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 -100 2 0 {name=l112 sig_type=std_logic lab=vss}
T {ends the kick as vref rises} 3840 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 100 0 0 {name=Mkick_off
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p
ad=0.102p
ps=1.28u
pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 70 2 0 {name=l113 sig_type=std_logic lab=kick}
C {lab_pin.sym} 3880 100 0 0 {name=l114 sig_type=std_logic lab=disable}
C {lab_pin.sym} 3920 130 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3920 100 2 0 {name=l116 sig_type=std_logic lab=vss}
T {holds kick low in power-down} 3840 145 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3920 300 0 0 {name=Ckick
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X}
C {lab_pin.sym} 3920 270 2 0 {name=l117 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 3920 330 2 0 {name=l118 sig_type=std_logic lab=kick}
T {raises kick on the bias_en edge} 3840 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -100 0 0 {name=Minject
l=2u
w=0.45u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.153p
ad=0.153p
ps=1.58u
pd=1.58u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -130 2 0 {name=l119 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4180 -100 0 0 {name=l120 sig_type=std_logic lab=kick}
C {lab_pin.sym} 4220 -70 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 -100 2 0 {name=l122 sig_type=std_logic lab=vss}
T {about 25 ua on pgate, weak enough
not to overshoot} 4140 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 100 0 0 {name=Mprecharge
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=1.36p
ps=8.68u
pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 70 2 0 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 4180 100 0 0 {name=l124 sig_type=std_logic lab=kick}
C {lab_pin.sym} 4220 130 2 0 {name=l125 sig_type=std_logic lab=q2}
C {lab_pin.sym} 4220 100 2 0 {name=l126 sig_type=std_logic lab=vss}
T {charges the q2 array during the kick} 4140 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 300 0 0 {name=Mprecharge_a
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 270 2 0 {name=l127 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 4180 300 0 0 {name=l128 sig_type=std_logic lab=kick}
C {lab_pin.sym} 4220 330 2 0 {name=l129 sig_type=std_logic lab=va}
C {lab_pin.sym} 4220 300 2 0 {name=l130 sig_type=std_logic lab=vss}
T {keeps va in step with q2} 4140 345 0 0 0.25 0.25 {}
T {power-down} 4500 -520 0 0 0.3 0.3 {}
T {minimum switches, each gives its node a level when off.
amp_tail and cascode_source go to vddd, because pulled
to vss the input pair and Mcascode_out leak about
0.5 ua at the fast corner, 85 c} 4500 -480 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -300 0 0 {name=Moff_gate
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -330 2 0 {name=l131 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 4480 -300 0 0 {name=l132 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 4520 -270 2 0 {name=l133 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 4520 -300 2 0 {name=l134 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -300 0 0 {name=Moff_load_a
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4820 -330 2 0 {name=l135 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 4780 -300 0 0 {name=l136 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 4820 -270 2 0 {name=l137 sig_type=std_logic lab=load_a}
C {lab_pin.sym} 4820 -300 2 0 {name=l138 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_pmos.sym} 5100 -300 0 0 {name=Moff_load_b
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5120 -330 2 0 {name=l139 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 5080 -300 0 0 {name=l140 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 5120 -270 2 0 {name=l141 sig_type=std_logic lab=load_b}
C {lab_pin.sym} 5120 -300 2 0 {name=l142 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 -300 0 0 {name=Moff_mirror
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5420 -330 2 0 {name=l143 sig_type=std_logic lab=mirror_gate}
C {lab_pin.sym} 5380 -300 0 0 {name=l144 sig_type=std_logic lab=disable}
C {lab_pin.sym} 5420 -270 2 0 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5420 -300 2 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 -100 0 0 {name=Moff_tail
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -130 2 0 {name=l147 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 4480 -100 0 0 {name=l148 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 4520 -70 2 0 {name=l149 sig_type=std_logic lab=amp_tail}
C {lab_pin.sym} 4520 -100 2 0 {name=l150 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -100 0 0 {name=Moff_bias
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4820 -130 2 0 {name=l151 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 4780 -100 0 0 {name=l152 sig_type=std_logic lab=disable}
C {lab_pin.sym} 4820 -70 2 0 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 -100 2 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 5100 -100 0 0 {name=Moff_cascode
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5120 -130 2 0 {name=l155 sig_type=std_logic lab=cascode_bias}
C {lab_pin.sym} 5080 -100 0 0 {name=l156 sig_type=std_logic lab=disable}
C {lab_pin.sym} 5120 -70 2 0 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5120 -100 2 0 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 -100 0 0 {name=Moff_cascode_source
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p
ad=0.17p
ps=1.68u
pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 5420 -130 2 0 {name=l159 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 5380 -100 0 0 {name=l160 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 5420 -70 2 0 {name=l161 sig_type=std_logic lab=cascode_source}
C {lab_pin.sym} 5420 -100 2 0 {name=l162 sig_type=std_logic lab=vddd}
