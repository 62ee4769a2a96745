v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=in0}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=in90}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=in180}
C {ipin.sym} -500 -80 0 0 {name=p4 lab=in270}
C {opin.sym} -500 -40 0 0 {name=p5 lab=out0}
C {opin.sym} -500 0 0 0 {name=p6 lab=out90}
C {opin.sym} -500 40 0 0 {name=p7 lab=out180}
C {opin.sym} -500 80 0 0 {name=p8 lab=out270}
C {iopin.sym} -500 120 0 0 {name=p9 lab=vddd}
C {iopin.sym} -500 160 0 0 {name=p10 lab=vss}
T {phase 0} -240 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=Mp1_0
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.632p
ad=0.912p
ps=10.96u
pd=5.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 -130 2 0 {name=l11 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -220 -100 0 0 {name=l12 sig_type=std_logic lab=in0}
C {lab_pin.sym} -180 -70 2 0 {name=l13 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} -180 -100 2 0 {name=l14 sig_type=std_logic lab=vddd}
T {twice the nmos for a mid-rail
threshold} -260 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 40 0 0 {name=Mn1_0
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.816p
ad=0.816p
ps=5.48u
pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 10 2 0 {name=l15 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} -220 40 0 0 {name=l16 sig_type=std_logic lab=in0}
C {lab_pin.sym} -180 70 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 40 2 0 {name=l18 sig_type=std_logic lab=vss}
T {five times the first cut: less skew between chains,
whose change with VDDD made the ripple; four times
more raised it again} -260 85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -100 0 0 {name=Mp2_0
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.16p
ad=2.16p
ps=13.44u
pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -130 2 0 {name=l19 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 140 -100 0 0 {name=l20 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} 180 -70 2 0 {name=l21 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 180 -100 2 0 {name=l22 sig_type=std_logic lab=vddd}
T {twice the nmos} 100 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 40 0 0 {name=Mn2_0
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 10 2 0 {name=l23 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 140 40 0 0 {name=l24 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} 180 70 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 40 2 0 {name=l26 sig_type=std_logic lab=vss}
T {three times the first cut, taper 2} 100 85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -100 0 0 {name=Mp3_0
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.6p
ad=2.85p
ps=22.88u
pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -130 2 0 {name=l27 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 -100 0 0 {name=l28 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 540 -70 2 0 {name=l29 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 540 -100 2 0 {name=l30 sig_type=std_logic lab=vddd}
T {twice the nmos} 460 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 40 0 0 {name=Mn3_0
l=0.13u
w=7.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8p
ad=1.8p
ps=11.44u
pd=11.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 10 2 0 {name=l31 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 500 40 0 0 {name=l32 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 540 70 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 40 2 0 {name=l34 sig_type=std_logic lab=vss}
T {1.5 times the first cut with stage 4; stages 1 to 3
all as large as stage 4 raised the ripple fivefold} 460 85 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -100 0 0 {name=Mp4_0
l=0.13u
w=42u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.28p
ad=8.28p
ps=52.28u
pd=52.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 -130 2 0 {name=l35 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 -100 0 0 {name=l36 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 900 -70 2 0 {name=l37 sig_type=std_logic lab=out0}
C {lab_pin.sym} 900 -100 2 0 {name=l38 sig_type=std_logic lab=vddd}
T {2.3 times the nmos so the rise
matches the fall} 820 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 40 0 0 {name=Mn4_0
l=0.13u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.72p
ad=3.72p
ps=23.72u
pd=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 10 2 0 {name=l39 sig_type=std_logic lab=out0}
C {lab_pin.sym} 860 40 0 0 {name=l40 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 900 70 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 40 2 0 {name=l42 sig_type=std_logic lab=vss}
T {one 48u switch gate and 20 fF of wiring;
1.5 times the first cut with the switch} 820 85 0 0 0.25 0.25 {}
T {phase 90} -240 210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 300 0 0 {name=Mp1_90
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.632p
ad=0.912p
ps=10.96u
pd=5.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 270 2 0 {name=l43 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -220 300 0 0 {name=l44 sig_type=std_logic lab=in90}
C {lab_pin.sym} -180 330 2 0 {name=l45 sig_type=std_logic lab=stage1_90}
C {lab_pin.sym} -180 300 2 0 {name=l46 sig_type=std_logic lab=vddd}
T {as Mp1_0} -260 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 440 0 0 {name=Mn1_90
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.816p
ad=0.816p
ps=5.48u
pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 410 2 0 {name=l47 sig_type=std_logic lab=stage1_90}
C {lab_pin.sym} -220 440 0 0 {name=l48 sig_type=std_logic lab=in90}
C {lab_pin.sym} -180 470 2 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 440 2 0 {name=l50 sig_type=std_logic lab=vss}
T {as Mn1_0} -260 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 300 0 0 {name=Mp2_90
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.16p
ad=2.16p
ps=13.44u
pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 270 2 0 {name=l51 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 140 300 0 0 {name=l52 sig_type=std_logic lab=stage1_90}
C {lab_pin.sym} 180 330 2 0 {name=l53 sig_type=std_logic lab=stage2_90}
C {lab_pin.sym} 180 300 2 0 {name=l54 sig_type=std_logic lab=vddd}
T {as Mp2_0} 100 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 440 0 0 {name=Mn2_90
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 410 2 0 {name=l55 sig_type=std_logic lab=stage2_90}
C {lab_pin.sym} 140 440 0 0 {name=l56 sig_type=std_logic lab=stage1_90}
C {lab_pin.sym} 180 470 2 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 440 2 0 {name=l58 sig_type=std_logic lab=vss}
T {as Mn2_0} 100 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 300 0 0 {name=Mp3_90
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.6p
ad=2.85p
ps=22.88u
pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 270 2 0 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 300 0 0 {name=l60 sig_type=std_logic lab=stage2_90}
C {lab_pin.sym} 540 330 2 0 {name=l61 sig_type=std_logic lab=stage3_90}
C {lab_pin.sym} 540 300 2 0 {name=l62 sig_type=std_logic lab=vddd}
T {as Mp3_0} 460 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 440 0 0 {name=Mn3_90
l=0.13u
w=7.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8p
ad=1.8p
ps=11.44u
pd=11.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 410 2 0 {name=l63 sig_type=std_logic lab=stage3_90}
C {lab_pin.sym} 500 440 0 0 {name=l64 sig_type=std_logic lab=stage2_90}
C {lab_pin.sym} 540 470 2 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 440 2 0 {name=l66 sig_type=std_logic lab=vss}
T {as Mn3_0} 460 485 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=Mp4_90
l=0.13u
w=42u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.28p
ad=8.28p
ps=52.28u
pd=52.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 270 2 0 {name=l67 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 300 0 0 {name=l68 sig_type=std_logic lab=stage3_90}
C {lab_pin.sym} 900 330 2 0 {name=l69 sig_type=std_logic lab=out90}
C {lab_pin.sym} 900 300 2 0 {name=l70 sig_type=std_logic lab=vddd}
T {as Mp4_0} 820 345 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Mn4_90
l=0.13u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.72p
ad=3.72p
ps=23.72u
pd=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 410 2 0 {name=l71 sig_type=std_logic lab=out90}
C {lab_pin.sym} 860 440 0 0 {name=l72 sig_type=std_logic lab=stage3_90}
C {lab_pin.sym} 900 470 2 0 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 440 2 0 {name=l74 sig_type=std_logic lab=vss}
T {as Mn4_0} 820 485 0 0 0.25 0.25 {}
T {phase 180} -240 610 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 700 0 0 {name=Mp1_180
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.632p
ad=0.912p
ps=10.96u
pd=5.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 670 2 0 {name=l75 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -220 700 0 0 {name=l76 sig_type=std_logic lab=in180}
C {lab_pin.sym} -180 730 2 0 {name=l77 sig_type=std_logic lab=stage1_180}
C {lab_pin.sym} -180 700 2 0 {name=l78 sig_type=std_logic lab=vddd}
T {as Mp1_0} -260 745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 840 0 0 {name=Mn1_180
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.816p
ad=0.816p
ps=5.48u
pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 810 2 0 {name=l79 sig_type=std_logic lab=stage1_180}
C {lab_pin.sym} -220 840 0 0 {name=l80 sig_type=std_logic lab=in180}
C {lab_pin.sym} -180 870 2 0 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 840 2 0 {name=l82 sig_type=std_logic lab=vss}
T {as Mn1_0} -260 885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 700 0 0 {name=Mp2_180
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.16p
ad=2.16p
ps=13.44u
pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 670 2 0 {name=l83 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 140 700 0 0 {name=l84 sig_type=std_logic lab=stage1_180}
C {lab_pin.sym} 180 730 2 0 {name=l85 sig_type=std_logic lab=stage2_180}
C {lab_pin.sym} 180 700 2 0 {name=l86 sig_type=std_logic lab=vddd}
T {as Mp2_0} 100 745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 840 0 0 {name=Mn2_180
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 810 2 0 {name=l87 sig_type=std_logic lab=stage2_180}
C {lab_pin.sym} 140 840 0 0 {name=l88 sig_type=std_logic lab=stage1_180}
C {lab_pin.sym} 180 870 2 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 840 2 0 {name=l90 sig_type=std_logic lab=vss}
T {as Mn2_0} 100 885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 700 0 0 {name=Mp3_180
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.6p
ad=2.85p
ps=22.88u
pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 670 2 0 {name=l91 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 700 0 0 {name=l92 sig_type=std_logic lab=stage2_180}
C {lab_pin.sym} 540 730 2 0 {name=l93 sig_type=std_logic lab=stage3_180}
C {lab_pin.sym} 540 700 2 0 {name=l94 sig_type=std_logic lab=vddd}
T {as Mp3_0} 460 745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=Mn3_180
l=0.13u
w=7.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8p
ad=1.8p
ps=11.44u
pd=11.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 810 2 0 {name=l95 sig_type=std_logic lab=stage3_180}
C {lab_pin.sym} 500 840 0 0 {name=l96 sig_type=std_logic lab=stage2_180}
C {lab_pin.sym} 540 870 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 840 2 0 {name=l98 sig_type=std_logic lab=vss}
T {as Mn3_0} 460 885 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 700 0 0 {name=Mp4_180
l=0.13u
w=42u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.28p
ad=8.28p
ps=52.28u
pd=52.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 670 2 0 {name=l99 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 700 0 0 {name=l100 sig_type=std_logic lab=stage3_180}
C {lab_pin.sym} 900 730 2 0 {name=l101 sig_type=std_logic lab=out180}
C {lab_pin.sym} 900 700 2 0 {name=l102 sig_type=std_logic lab=vddd}
T {as Mp4_0} 820 745 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 840 0 0 {name=Mn4_180
l=0.13u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.72p
ad=3.72p
ps=23.72u
pd=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 810 2 0 {name=l103 sig_type=std_logic lab=out180}
C {lab_pin.sym} 860 840 0 0 {name=l104 sig_type=std_logic lab=stage3_180}
C {lab_pin.sym} 900 870 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 840 2 0 {name=l106 sig_type=std_logic lab=vss}
T {as Mn4_0} 820 885 0 0 0.25 0.25 {}
T {phase 270} -240 1010 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 1100 0 0 {name=Mp1_270
l=0.13u
w=4.8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.632p
ad=0.912p
ps=10.96u
pd=5.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 1070 2 0 {name=l107 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -220 1100 0 0 {name=l108 sig_type=std_logic lab=in270}
C {lab_pin.sym} -180 1130 2 0 {name=l109 sig_type=std_logic lab=stage1_270}
C {lab_pin.sym} -180 1100 2 0 {name=l110 sig_type=std_logic lab=vddd}
T {as Mp1_0} -260 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 1240 0 0 {name=Mn1_270
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.816p
ad=0.816p
ps=5.48u
pd=5.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -180 1210 2 0 {name=l111 sig_type=std_logic lab=stage1_270}
C {lab_pin.sym} -220 1240 0 0 {name=l112 sig_type=std_logic lab=in270}
C {lab_pin.sym} -180 1270 2 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1240 2 0 {name=l114 sig_type=std_logic lab=vss}
T {as Mn1_0} -260 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 1100 0 0 {name=Mp2_270
l=0.13u
w=9u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.16p
ad=2.16p
ps=13.44u
pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1070 2 0 {name=l115 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 140 1100 0 0 {name=l116 sig_type=std_logic lab=stage1_270}
C {lab_pin.sym} 180 1130 2 0 {name=l117 sig_type=std_logic lab=stage2_270}
C {lab_pin.sym} 180 1100 2 0 {name=l118 sig_type=std_logic lab=vddd}
T {as Mp2_0} 100 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1240 0 0 {name=Mn2_270
l=0.13u
w=4.5u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.53p
ad=0.855p
ps=10.36u
pd=5.26u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 1210 2 0 {name=l119 sig_type=std_logic lab=stage2_270}
C {lab_pin.sym} 140 1240 0 0 {name=l120 sig_type=std_logic lab=stage1_270}
C {lab_pin.sym} 180 1270 2 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 1240 2 0 {name=l122 sig_type=std_logic lab=vss}
T {as Mn2_0} 100 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=Mp3_270
l=0.13u
w=15u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.6p
ad=2.85p
ps=22.88u
pd=17.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1070 2 0 {name=l123 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 500 1100 0 0 {name=l124 sig_type=std_logic lab=stage2_270}
C {lab_pin.sym} 540 1130 2 0 {name=l125 sig_type=std_logic lab=stage3_270}
C {lab_pin.sym} 540 1100 2 0 {name=l126 sig_type=std_logic lab=vddd}
T {as Mp3_0} 460 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1240 0 0 {name=Mn3_270
l=0.13u
w=7.5u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.8p
ad=1.8p
ps=11.44u
pd=11.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1210 2 0 {name=l127 sig_type=std_logic lab=stage3_270}
C {lab_pin.sym} 500 1240 0 0 {name=l128 sig_type=std_logic lab=stage2_270}
C {lab_pin.sym} 540 1270 2 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1240 2 0 {name=l130 sig_type=std_logic lab=vss}
T {as Mn3_0} 460 1285 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1100 0 0 {name=Mp4_270
l=0.13u
w=42u
ng=21
m=1
model=sg13_lv_pmos
spiceprefix=X
as=8.28p
ad=8.28p
ps=52.28u
pd=52.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1070 2 0 {name=l131 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 860 1100 0 0 {name=l132 sig_type=std_logic lab=stage3_270}
C {lab_pin.sym} 900 1130 2 0 {name=l133 sig_type=std_logic lab=out270}
C {lab_pin.sym} 900 1100 2 0 {name=l134 sig_type=std_logic lab=vddd}
T {as Mp4_0} 820 1145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1240 0 0 {name=Mn4_270
l=0.13u
w=18u
ng=9
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.72p
ad=3.72p
ps=23.72u
pd=23.72u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 900 1210 2 0 {name=l135 sig_type=std_logic lab=out270}
C {lab_pin.sym} 860 1240 0 0 {name=l136 sig_type=std_logic lab=stage3_270}
C {lab_pin.sym} 900 1270 2 0 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 1240 2 0 {name=l138 sig_type=std_logic lab=vss}
T {as Mn4_0} 820 1285 0 0 0.25 0.25 {}
