v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=en}
C {iopin.sym} -600 -260 0 0 {name=p2 lab=ibias_i}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=ibias_q}
C {opin.sym} -600 -180 0 0 {name=p4 lab=vcm}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vdda}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
T {enable inverter} -300 -420 0 0 0.3 0.3 {}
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
C {lab_pin.sym} -280 -330 2 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -320 -300 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -270 2 0 {name=l9 sig_type=std_logic lab=disable}
C {lab_pin.sym} -280 -300 2 0 {name=l10 sig_type=std_logic lab=vdda}
T {small, drives only switch gates} -360 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -140 0 0 {name=Minv_n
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
C {lab_pin.sym} -280 -170 2 0 {name=l11 sig_type=std_logic lab=disable}
C {lab_pin.sym} -320 -140 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 -110 2 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -140 2 0 {name=l14 sig_type=std_logic lab=vss}
T {small, drives only switch gates} -360 -95 0 0 0.25 0.25 {}
T {constant-gm core} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=Mmirror
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -330 2 0 {name=l15 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -300 0 0 {name=l16 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 2 0 {name=l17 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -300 2 0 {name=l18 sig_type=std_logic lab=vdda}
T {low overdrive for headroom at 1.14
V, long for matching} -60 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mdiode
l=1u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 280 -300 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -270 2 0 {name=l21 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -300 2 0 {name=l22 sig_type=std_logic lab=vdda}
T {matched to Mmirror} 240 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=Mref
l=1u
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
C {lab_pin.sym} 20 -130 2 0 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 -100 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 -70 2 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 2 0 {name=l26 sig_type=std_logic lab=vss}
T {unit of the 1:4 pair and reference
of the outputs} -60 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Mcut
l=0.13u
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
C {lab_pin.sym} 320 -130 2 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 -100 0 0 {name=l28 sig_type=std_logic lab=en}
C {lab_pin.sym} 320 -70 2 0 {name=l29 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 320 -100 2 0 {name=l30 sig_type=std_logic lab=vss}
T {stacks with Mdegen in power-down,
because long nmos here leak about 10
nA/um at ff 85 C} 240 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 60 0 0 {name=Mdegen
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.12p
ad=1.52p
ps=14.12u
pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 30 2 0 {name=l31 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 280 60 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 90 2 0 {name=l33 sig_type=std_logic lab=degen}
C {lab_pin.sym} 320 60 2 0 {name=l34 sig_type=std_logic lab=vss}
T {four units in four fingers} 240 105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 320 220 0 0 {name=Rdegen
w=1u
l=33.5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 320 190 2 0 {name=l35 sig_type=std_logic lab=degen}
C {lab_pin.sym} 320 250 2 0 {name=l36 sig_type=std_logic lab=vss}
T {sets about 12.5 uA in the core} 260 265 0 0 0.25 0.25 {}
T {power-down switches} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=Moff_p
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
C {lab_pin.sym} 620 -330 2 0 {name=l37 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 580 -300 0 0 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -270 2 0 {name=l39 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -300 2 0 {name=l40 sig_type=std_logic lab=vdda}
T {pulls pbias to vdda when off} 540 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=Moff_n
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
C {lab_pin.sym} 620 -130 2 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 580 -100 0 0 {name=l42 sig_type=std_logic lab=disable}
C {lab_pin.sym} 620 -70 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -100 2 0 {name=l44 sig_type=std_logic lab=vss}
T {pulls nbias to vss when off} 540 -55 0 0 0.25 0.25 {}
T {start-up} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=Mstart_p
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
C {lab_pin.sym} 920 -330 2 0 {name=l45 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 880 -300 0 0 {name=l46 sig_type=std_logic lab=disable}
C {lab_pin.sym} 920 -270 2 0 {name=l47 sig_type=std_logic lab=kick}
C {lab_pin.sym} 920 -300 2 0 {name=l48 sig_type=std_logic lab=vdda}
T {long and narrow, about 0.3 uA once
the core runs} 840 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=Msense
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
C {lab_pin.sym} 920 -130 2 0 {name=l49 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 -100 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -70 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
T {overpowers Mstart_p once nbias rises} 840 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=Mstart_off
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
C {lab_pin.sym} 920 70 2 0 {name=l53 sig_type=std_logic lab=kick}
C {lab_pin.sym} 880 100 0 0 {name=l54 sig_type=std_logic lab=disable}
C {lab_pin.sym} 920 130 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 100 2 0 {name=l56 sig_type=std_logic lab=vss}
T {holds kick low in power-down} 840 145 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=Minject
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
C {lab_pin.sym} 1220 -130 2 0 {name=l57 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -100 0 0 {name=l58 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 -70 2 0 {name=l59 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 -100 2 0 {name=l60 sig_type=std_logic lab=vss}
T {pulls the core out of the zero state} 1140 -55 0 0 0.25 0.25 {}
T {outputs} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -100 0 0 {name=Mcut_i
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -130 2 0 {name=l61 sig_type=std_logic lab=ibias_i}
C {lab_pin.sym} 1480 -100 0 0 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 1520 -70 2 0 {name=l63 sig_type=std_logic lab=drain_i}
C {lab_pin.sym} 1520 -100 2 0 {name=l64 sig_type=std_logic lab=vss}
T {stacks with Mout_i in power-down} 1440 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=Mcut_q
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -130 2 0 {name=l65 sig_type=std_logic lab=ibias_q}
C {lab_pin.sym} 1780 -100 0 0 {name=l66 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -70 2 0 {name=l67 sig_type=std_logic lab=drain_q}
C {lab_pin.sym} 1820 -100 2 0 {name=l68 sig_type=std_logic lab=vss}
T {as Mcut_i} 1740 -55 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 60 0 0 {name=Mout_i
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 30 2 0 {name=l69 sig_type=std_logic lab=drain_i}
C {lab_pin.sym} 1480 60 0 0 {name=l70 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1520 90 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 60 2 0 {name=l72 sig_type=std_logic lab=vss}
T {twice Mref for about 25 uA} 1440 105 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 60 0 0 {name=Mout_q
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p
ad=0.76p
ps=9.36u
pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 30 2 0 {name=l73 sig_type=std_logic lab=drain_q}
C {lab_pin.sym} 1780 60 0 0 {name=l74 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1820 90 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 60 2 0 {name=l76 sig_type=std_logic lab=vss}
T {as Mout_i} 1740 105 0 0 0.25 0.25 {}
T {common-mode reference} 2100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Mdivider
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -330 2 0 {name=l77 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2080 -300 0 0 {name=l78 sig_type=std_logic lab=disable}
C {lab_pin.sym} 2120 -270 2 0 {name=l79 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 2120 -300 2 0 {name=l80 sig_type=std_logic lab=vdda}
T {wide so vcm sits within 0.5% of
vdda/4} 2040 -255 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2120 -150 0 0 {name=Rtop1
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2120 -180 2 0 {name=l81 sig_type=std_logic lab=divider_top}
C {lab_pin.sym} 2120 -120 2 0 {name=l82 sig_type=std_logic lab=divider_1}
T {unit of the 3:1 divider} 2060 -105 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2120 -20 0 0 {name=Rtop2
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2120 -50 2 0 {name=l83 sig_type=std_logic lab=divider_1}
C {lab_pin.sym} 2120 10 2 0 {name=l84 sig_type=std_logic lab=divider_2}
T {unit} 2060 25 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2120 110 0 0 {name=Rtop3
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2120 80 2 0 {name=l85 sig_type=std_logic lab=divider_2}
C {lab_pin.sym} 2120 140 2 0 {name=l86 sig_type=std_logic lab=vcm}
T {unit} 2060 155 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2120 240 0 0 {name=Rbottom
w=1u
l=26u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2120 210 2 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2120 270 2 0 {name=l88 sig_type=std_logic lab=vss}
T {unit, about 5 kohm seen at vcm} 2060 285 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2400 240 0 0 {name=Cvcm
model=cap_cmim
w=57.7u
l=57.7u
m=4
spiceprefix=X}
C {lab_pin.sym} 2400 210 2 0 {name=l89 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2400 270 2 0 {name=l90 sig_type=std_logic lab=vss}
T {four 5 pF plates, about 20 pF} 2340 285 0 0 0.25 0.25 {}
T {defined levels when off} 2900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -300 0 0 {name=Mpd_core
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
C {lab_pin.sym} 3020 -330 0 1 {name=lx1 sig_type=std_logic lab=core_drain}
C {lab_pin.sym} 2980 -300 0 0 {name=lx2 sig_type=std_logic lab=disable}
C {lab_pin.sym} 3020 -270 0 1 {name=lx3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -300 0 1 {name=lx4 sig_type=std_logic lab=vss}
T {defined level when off} 3130 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -130 0 0 {name=Mpd_i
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
C {lab_pin.sym} 3020 -160 0 1 {name=lx5 sig_type=std_logic lab=drain_i}
C {lab_pin.sym} 2980 -130 0 0 {name=lx6 sig_type=std_logic lab=disable}
C {lab_pin.sym} 3020 -100 0 1 {name=lx7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 -130 0 1 {name=lx8 sig_type=std_logic lab=vss}
T {defined level when off} 3130 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 40 0 0 {name=Mpd_q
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
C {lab_pin.sym} 3020 10 0 1 {name=lx9 sig_type=std_logic lab=drain_q}
C {lab_pin.sym} 2980 40 0 0 {name=lx10 sig_type=std_logic lab=disable}
C {lab_pin.sym} 3020 70 0 1 {name=lx11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 40 0 1 {name=lx12 sig_type=std_logic lab=vss}
T {defined level when off} 3130 30 0 0 0.25 0.25 {}
