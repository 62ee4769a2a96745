v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -100 0 0 {name=p1 lab=inp}
C {ipin.sym} -500 -60 0 0 {name=p2 lab=inn}
C {opin.sym} -500 -20 0 0 {name=p3 lab=outp}
C {opin.sym} -500 20 0 0 {name=p4 lab=outn}
C {ipin.sym} -500 60 0 0 {name=p5 lab=senp}
C {ipin.sym} -500 100 0 0 {name=p6 lab=senn}
C {ipin.sym} -500 140 0 0 {name=p7 lab=vcm}
C {iopin.sym} -500 180 0 0 {name=p8 lab=ibias}
C {ipin.sym} -500 220 0 0 {name=p9 lab=en}
C {ipin.sym} -500 260 0 0 {name=p10 lab=hold}
C {iopin.sym} -500 300 0 0 {name=p11 lab=vdda}
C {iopin.sym} -500 340 0 0 {name=p12 lab=vss}
T {bias and enable} -60 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPB
l=0.5u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.125p
ad=2.125p
ps=13.18u
pd=13.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -130 0 1 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 -100 0 0 {name=l14 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -70 0 1 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -100 0 1 {name=l16 sig_type=std_logic lab=vdda}
T {ibias diode, 25 uA at the density of MT} 130 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 70 0 0 {name=MON
l=0.13u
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
C {lab_pin.sym} 20 40 0 1 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 70 0 0 {name=l18 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 100 0 1 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 70 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ibias series switch, 47 mV at 25 uA} 130 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 240 0 0 {name=MPUB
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
C {lab_pin.sym} 20 210 0 1 {name=l21 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 240 0 0 {name=l22 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 270 0 1 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 240 0 1 {name=l24 sig_type=std_logic lab=vdda}
T {minimum, no dc current} 130 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 410 0 0 {name=MIP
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
C {lab_pin.sym} 20 380 0 1 {name=l25 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 410 0 0 {name=l26 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 440 0 1 {name=l27 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 410 0 1 {name=l28 sig_type=std_logic lab=vdda}
T {minimum inverter for enb} 130 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=MIN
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
C {lab_pin.sym} 20 550 0 1 {name=l29 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 580 0 0 {name=l30 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 610 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l32 sig_type=std_logic lab=vss}
T {minimum inverter for enb} 130 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=MPN
l=0.5u
w=6.25u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.125p
ad=2.125p
ps=13.18u
pd=13.18u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 720 0 1 {name=l33 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 750 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 780 0 1 {name=l35 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 750 0 1 {name=l36 sig_type=std_logic lab=vdda}
T {copy of MPB, 25 uA for the sinks} 130 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MNB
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
C {lab_pin.sym} 20 890 0 1 {name=l37 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 920 0 0 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 950 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 920 0 1 {name=l40 sig_type=std_logic lab=vss}
T {sink diode, same l as M9} 130 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1090 0 0 {name=MPDB
l=0.13u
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
C {lab_pin.sym} 20 1060 0 1 {name=l41 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 1090 0 0 {name=l42 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1120 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1090 0 1 {name=l44 sig_type=std_logic lab=vss}
T {minimum, no dc current} 130 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=MPDC
l=0.13u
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
C {lab_pin.sym} 20 1230 0 1 {name=l45 sig_type=std_logic lab=cmn}
C {lab_pin.sym} -20 1260 0 0 {name=l46 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1260 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum, no dc current} 130 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1430 0 0 {name=MPUC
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
C {lab_pin.sym} 20 1400 0 1 {name=l49 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1430 0 0 {name=l50 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1460 0 1 {name=l51 sig_type=std_logic lab=pc}
C {lab_pin.sym} 20 1430 0 1 {name=l52 sig_type=std_logic lab=vdda}
T {minimum, no dc current} 130 1420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPUM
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
C {lab_pin.sym} 20 1570 0 1 {name=l53 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -20 1600 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1630 0 1 {name=l55 sig_type=std_logic lab=pm}
C {lab_pin.sym} 20 1600 0 1 {name=l56 sig_type=std_logic lab=vdda}
T {minimum, no dc current} 130 1590 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1770 0 0 {name=MPDN
l=0.13u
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
C {lab_pin.sym} 20 1740 0 1 {name=l57 sig_type=std_logic lab=n2}
C {lab_pin.sym} -20 1770 0 0 {name=l58 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1800 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1770 0 1 {name=l60 sig_type=std_logic lab=vss}
T {minimum, no dc current} 130 1760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1940 0 0 {name=MPDO
l=0.13u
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
C {lab_pin.sym} 20 1910 0 1 {name=l61 sig_type=std_logic lab=co}
C {lab_pin.sym} -20 1940 0 0 {name=l62 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1970 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1940 0 1 {name=l64 sig_type=std_logic lab=vss}
T {minimum, no dc current} 130 1930 0 0 0.25 0.25 {}
T {input pair} 560 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -100 0 0 {name=MT
l=0.5u
w=250u
ng=40
m=1
model=sg13_lv_pmos
spiceprefix=X
as=49.38p
ad=47.5p
ps=278.3u
pd=265.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 -130 0 1 {name=l65 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 600 -100 0 0 {name=l66 sig_type=std_logic lab=pb}
C {lab_pin.sym} 640 -70 0 1 {name=l67 sig_type=std_logic lab=tail}
C {lab_pin.sym} 640 -100 0 1 {name=l68 sig_type=std_logic lab=vdda}
T {40x MPB for 1 mA, 0.3 V left at slow_cold} 750 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 70 0 0 {name=M1A
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 40 0 1 {name=l69 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 70 0 0 {name=l70 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 100 0 1 {name=l71 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 70 0 1 {name=l72 sig_type=std_logic lab=tail}
T {pair quarter, 360u/0.6u in all for offset} 750 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 240 0 0 {name=M1B
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 210 0 1 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 240 0 0 {name=l74 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 270 0 1 {name=l75 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 240 0 1 {name=l76 sig_type=std_logic lab=tail}
T {pair quarter} 750 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 410 0 0 {name=M1C
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 380 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 410 0 0 {name=l78 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 440 0 1 {name=l79 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 410 0 1 {name=l80 sig_type=std_logic lab=tail}
T {pair quarter} 750 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 580 0 0 {name=M1D
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 550 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 580 0 0 {name=l82 sig_type=std_logic lab=inp}
C {lab_pin.sym} 640 610 0 1 {name=l83 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 640 580 0 1 {name=l84 sig_type=std_logic lab=tail}
T {pair quarter} 750 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 750 0 0 {name=M2A
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 720 0 1 {name=l85 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 750 0 0 {name=l86 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 780 0 1 {name=l87 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 750 0 1 {name=l88 sig_type=std_logic lab=tail}
T {pair quarter, 360u/0.6u in all for offset} 750 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 920 0 0 {name=M2B
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 890 0 1 {name=l89 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 920 0 0 {name=l90 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 950 0 1 {name=l91 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 920 0 1 {name=l92 sig_type=std_logic lab=tail}
T {pair quarter} 750 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1090 0 0 {name=M2C
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1060 0 1 {name=l93 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 1090 0 0 {name=l94 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1120 0 1 {name=l95 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 1090 0 1 {name=l96 sig_type=std_logic lab=tail}
T {pair quarter} 750 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1260 0 0 {name=M2D
l=0.6u
w=90u
ng=9
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.6p
ad=18.6p
ps=103.7u
pd=103.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1230 0 1 {name=l97 sig_type=std_logic lab=tail}
C {lab_pin.sym} 600 1260 0 0 {name=l98 sig_type=std_logic lab=inn}
C {lab_pin.sym} 640 1290 0 1 {name=l99 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 640 1260 0 1 {name=l100 sig_type=std_logic lab=tail}
T {pair quarter} 750 1250 0 0 0.25 0.25 {}
T {first stage load} 1180 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 -100 0 0 {name=M3A
l=1.7u
w=34u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.01p
ad=6.46p
ps=53.12u
pd=35.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 -130 0 1 {name=l101 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1220 -100 0 0 {name=l102 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1260 -70 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 -100 0 1 {name=l104 sig_type=std_logic lab=vss}
T {load half, 68u/1.7u in all for offset} 1370 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 70 0 0 {name=M3B
l=1.7u
w=34u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.01p
ad=6.46p
ps=53.12u
pd=35.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 40 0 1 {name=l105 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1220 70 0 0 {name=l106 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1260 100 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 70 0 1 {name=l108 sig_type=std_logic lab=vss}
T {load half} 1370 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 240 0 0 {name=M4A
l=1.7u
w=34u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.01p
ad=6.46p
ps=53.12u
pd=35.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 210 0 1 {name=l109 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1220 240 0 0 {name=l110 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1260 270 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 240 0 1 {name=l112 sig_type=std_logic lab=vss}
T {load half, 68u/1.7u in all for offset} 1370 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 410 0 0 {name=M4B
l=1.7u
w=34u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.01p
ad=6.46p
ps=53.12u
pd=35.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 380 0 1 {name=l113 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1220 410 0 0 {name=l114 sig_type=std_logic lab=cmn}
C {lab_pin.sym} 1260 440 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 410 0 1 {name=l116 sig_type=std_logic lab=vss}
T {load half} 1370 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 580 0 0 {name=R1
w=1u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 550 0 0 {name=l117 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1240 610 0 0 {name=l118 sig_type=std_logic lab=cmn}
T {15.6k sets the first stage gain, loads stay diodes in cm} 1370 570 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1240 750 0 0 {name=R2
w=1u
l=60u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 720 0 0 {name=l119 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1240 780 0 0 {name=l120 sig_type=std_logic lab=cmn}
T {15.6k sets the first stage gain, loads stay diodes in cm} 1370 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 920 0 0 {name=CR1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 890 0 0 {name=l121 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1240 950 0 0 {name=l122 sig_type=std_logic lab=cmn}
T {0.6p keeps the loads diodes in cm above 10 MHz} 1370 910 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1240 1090 0 0 {name=CR2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 1060 0 0 {name=l123 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1240 1120 0 0 {name=l124 sig_type=std_logic lab=cmn}
T {0.6p keeps the loads diodes in cm above 10 MHz} 1370 1080 0 0 0.25 0.25 {}
T {output stage} 1800 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 -100 0 0 {name=M5
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=14.56p
ad=12.16p
ps=83.64u
pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 -130 0 1 {name=l125 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1840 -100 0 0 {name=l126 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1880 -70 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -100 0 1 {name=l128 sig_type=std_logic lab=vss}
T {64u/0.5u, 0.9 mA at the first stage level} 1990 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 70 0 0 {name=M6
l=0.5u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=14.56p
ad=12.16p
ps=83.64u
pd=67.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 40 0 1 {name=l129 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 70 0 0 {name=l130 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1880 100 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 70 0 1 {name=l132 sig_type=std_logic lab=vss}
T {64u/0.5u, 0.9 mA at the first stage level} 1990 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 240 0 0 {name=M7
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=33.4p
ad=30.4p
ps=186.7u
pd=166.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 210 0 1 {name=l133 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 240 0 0 {name=l134 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1880 270 0 1 {name=l135 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1880 240 0 1 {name=l136 sig_type=std_logic lab=vdda}
T {160u/1u, 1.1 mA with pc near 0.43 V} 1990 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 410 0 0 {name=M8
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=33.4p
ad=30.4p
ps=186.7u
pd=166.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 380 0 1 {name=l137 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1840 410 0 0 {name=l138 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1880 440 0 1 {name=l139 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1880 410 0 1 {name=l140 sig_type=std_logic lab=vdda}
T {160u/1u, 1.1 mA with pc near 0.43 V} 1990 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 580 0 0 {name=M9
l=1u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 550 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1840 580 0 0 {name=l142 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1880 610 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 580 0 1 {name=l144 sig_type=std_logic lab=vss}
T {8x MNB, 0.2 mA that always pulls down} 1990 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 750 0 0 {name=M10
l=1u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=13.36p
ad=12.16p
ps=78.68u
pd=70.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1880 720 0 1 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 750 0 0 {name=l146 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1880 780 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 750 0 1 {name=l148 sig_type=std_logic lab=vss}
T {8x MNB, 0.2 mA that always pulls down} 1990 740 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1860 920 0 0 {name=CC1
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X}
C {lab_pin.sym} 1860 890 0 0 {name=l149 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1860 950 0 0 {name=l150 sig_type=std_logic lab=zp}
T {1.6p miller, A near 33 at 10 MHz} 1990 910 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1860 1090 0 0 {name=CC2
model=cap_cmim
w=33u
l=33u
m=1
spiceprefix=X}
C {lab_pin.sym} 1860 1060 0 0 {name=l151 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1860 1120 0 0 {name=l152 sig_type=std_logic lab=zn}
T {1.6p miller, A near 33 at 10 MHz} 1990 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1860 1260 0 0 {name=RZ1
w=1u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1860 1230 0 0 {name=l153 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1860 1290 0 0 {name=l154 sig_type=std_logic lab=outp}
T {1.4k puts the zero above the loop crossover} 1990 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1860 1430 0 0 {name=RZ2
w=1u
l=5u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1860 1400 0 0 {name=l155 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1860 1460 0 0 {name=l156 sig_type=std_logic lab=outn}
T {1.4k puts the zero above the loop crossover} 1990 1420 0 0 0.25 0.25 {}
T {common-mode sense} 2420 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 2480 -100 0 0 {name=RS1
w=1u
l=100u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2480 -130 0 0 {name=l157 sig_type=std_logic lab=senp}
C {lab_pin.sym} 2480 -70 0 0 {name=l158 sig_type=std_logic lab=cms}
T {26k, light load on the outputs} 2610 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2480 70 0 0 {name=RS2
w=1u
l=100u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2480 40 0 0 {name=l159 sig_type=std_logic lab=senn}
C {lab_pin.sym} 2480 100 0 0 {name=l160 sig_type=std_logic lab=cms}
T {26k, light load on the outputs} 2610 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2480 240 0 0 {name=CS1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2480 210 0 0 {name=l161 sig_type=std_logic lab=senp}
C {lab_pin.sym} 2480 270 0 0 {name=l162 sig_type=std_logic lab=cms}
T {0.6p sense zero for the cm loop} 2610 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 2480 410 0 0 {name=CS2
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X}
C {lab_pin.sym} 2480 380 0 0 {name=l163 sig_type=std_logic lab=senn}
C {lab_pin.sym} 2480 440 0 0 {name=l164 sig_type=std_logic lab=cms}
T {0.6p sense zero for the cm loop} 2610 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 580 0 0 {name=MCT
l=0.5u
w=25u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.625p
ad=4.75p
ps=39.62u
pd=26.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 550 0 1 {name=l165 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2460 580 0 0 {name=l166 sig_type=std_logic lab=pb}
C {lab_pin.sym} 2500 610 0 1 {name=l167 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2500 580 0 1 {name=l168 sig_type=std_logic lab=vdda}
T {4x MPB, 95 uA} 2610 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 750 0 0 {name=MC1
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 720 0 1 {name=l169 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2460 750 0 0 {name=l170 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2500 780 0 1 {name=l171 sig_type=std_logic lab=co}
C {lab_pin.sym} 2500 750 0 1 {name=l172 sig_type=std_logic lab=ctail}
T {40u/2u, 48 uA each side; four times the area
of 20u/1u, half the cmfb offset} 2610 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 920 0 0 {name=MC2
l=2u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 890 0 1 {name=l173 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2460 920 0 0 {name=l174 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2500 950 0 1 {name=l175 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2500 920 0 1 {name=l176 sig_type=std_logic lab=ctail}
T {as MC1} 2610 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1090 0 0 {name=MC3
l=4u
w=20u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.9875p
ad=3.8p
ps=34.01u
pd=32.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 1060 0 1 {name=l177 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2460 1090 0 0 {name=l178 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2500 1120 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1090 0 1 {name=l180 sig_type=std_logic lab=vss}
T {32 fingers of 0.625u/4u, so MC5 and MC7
are exact copies; four times the first area} 2610 1080 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1260 0 0 {name=MC4
l=4u
w=20u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.9875p
ad=3.8p
ps=34.01u
pd=32.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2500 1230 0 1 {name=l181 sig_type=std_logic lab=co}
C {lab_pin.sym} 2460 1260 0 0 {name=l182 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2500 1290 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1260 0 1 {name=l184 sig_type=std_logic lab=vss}
T {32 fingers, same as MC3} 2610 1250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2480 1430 0 0 {name=RCO
w=1u
l=76u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2480 1400 0 0 {name=l185 sig_type=std_logic lab=co}
C {lab_pin.sym} 2480 1460 0 0 {name=l186 sig_type=std_logic lab=n2}
T {19.7k cuts the first cmfb gain, no current at balance} 2610 1420 0 0 0.25 0.25 {}
T {common-mode second stage} 3040 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -100 0 0 {name=MC5
l=4u
w=5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1375p
ad=0.95p
ps=9.89u
pd=8.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 -130 0 1 {name=l187 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3080 -100 0 0 {name=l188 sig_type=std_logic lab=co}
C {lab_pin.sym} 3120 -70 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 -100 0 1 {name=l190 sig_type=std_logic lab=vss}
T {8 fingers of MC3, 12 uA at balance} 3230 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 70 0 0 {name=MC7
l=4u
w=5u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.1375p
ad=0.95p
ps=9.89u
pd=8.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 40 0 1 {name=l191 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3080 70 0 0 {name=l192 sig_type=std_logic lab=n2}
C {lab_pin.sym} 3120 100 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 70 0 1 {name=l194 sig_type=std_logic lab=vss}
T {8 fingers of MC3, 12 uA at balance} 3230 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 240 0 0 {name=MC8
l=1u
w=1.85u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.629p
ad=0.629p
ps=4.38u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 210 0 1 {name=l195 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3080 240 0 0 {name=l196 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3120 270 0 1 {name=l197 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3120 240 0 1 {name=l198 sig_type=std_logic lab=vdda}
T {density of M7, so pm sits near pc} 3230 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 410 0 0 {name=MC9
l=1u
w=1.85u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.629p
ad=0.629p
ps=4.38u
pd=4.38u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 380 0 1 {name=l199 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 3080 410 0 0 {name=l200 sig_type=std_logic lab=pm}
C {lab_pin.sym} 3120 440 0 1 {name=l201 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3120 410 0 1 {name=l202 sig_type=std_logic lab=vdda}
T {density of M7, so pm sits near pc} 3230 400 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3100 580 0 0 {name=CM1
model=cap_cmim
w=35u
l=35u
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 550 0 0 {name=l203 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3100 610 0 0 {name=l204 sig_type=std_logic lab=outp}
T {1.8p, dominant pole of the cm loop} 3230 570 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 3100 750 0 0 {name=CM2
model=cap_cmim
w=35u
l=35u
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 720 0 0 {name=l205 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3100 780 0 0 {name=l206 sig_type=std_logic lab=outn}
T {1.8p, dominant pole of the cm loop} 3230 740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 920 0 0 {name=MCL
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p
ad=0.68p
ps=4.68u
pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 890 0 1 {name=l207 sig_type=std_logic lab=pc}
C {lab_pin.sym} 3080 920 0 0 {name=l208 sig_type=std_logic lab=cms}
C {lab_pin.sym} 3120 950 0 1 {name=l209 sig_type=std_logic lab=clx}
C {lab_pin.sym} 3120 920 0 1 {name=l210 sig_type=std_logic lab=pc}
T {off in operation, clamps pc while the outputs sit low} 3230 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1090 0 0 {name=MCLS
l=0.13u
w=10u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.65p
ad=1.9p
ps=17.12u
pd=11.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3120 1060 0 1 {name=l211 sig_type=std_logic lab=clx}
C {lab_pin.sym} 3080 1090 0 0 {name=l212 sig_type=std_logic lab=en}
C {lab_pin.sym} 3120 1120 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3120 1090 0 1 {name=l214 sig_type=std_logic lab=vss}
T {wide, so that the resistance of a switch driven
at VDDD levels stays out of the clamp; opens
the clamp when off} 3230 1080 0 0 0.25 0.25 {}
T {hold} 3660 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 3720 -100 0 0 {name=RHINP
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3720 -130 0 0 {name=l215 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3720 -70 0 0 {name=l216 sig_type=std_logic lab=hinp}
T {20.7k keeps the cmfb in control during hold} 3850 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 70 0 0 {name=MHINP
l=0.13u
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
C {lab_pin.sym} 3740 40 0 1 {name=l217 sig_type=std_logic lab=hinp}
C {lab_pin.sym} 3700 70 0 0 {name=l218 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3740 100 0 1 {name=l219 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3740 70 0 1 {name=l220 sig_type=std_logic lab=vss}
T {minimum switch} 3850 60 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3720 240 0 0 {name=RHINN
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3720 210 0 0 {name=l221 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3720 270 0 0 {name=l222 sig_type=std_logic lab=hinn}
T {20.7k keeps the cmfb in control during hold} 3850 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 410 0 0 {name=MHINN
l=0.13u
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
C {lab_pin.sym} 3740 380 0 1 {name=l223 sig_type=std_logic lab=hinn}
C {lab_pin.sym} 3700 410 0 0 {name=l224 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3740 440 0 1 {name=l225 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3740 410 0 1 {name=l226 sig_type=std_logic lab=vss}
T {minimum switch} 3850 400 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3720 580 0 0 {name=RHOUTP
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3720 550 0 0 {name=l227 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3720 610 0 0 {name=l228 sig_type=std_logic lab=houtp}
T {20.7k keeps the cmfb in control during hold} 3850 570 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 750 0 0 {name=MHOUTP
l=0.13u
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
C {lab_pin.sym} 3740 720 0 1 {name=l229 sig_type=std_logic lab=houtp}
C {lab_pin.sym} 3700 750 0 0 {name=l230 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3740 780 0 1 {name=l231 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3740 750 0 1 {name=l232 sig_type=std_logic lab=vss}
T {minimum switch} 3850 740 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 3720 920 0 0 {name=RHOUTN
w=1u
l=80u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3720 890 0 0 {name=l233 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3720 950 0 0 {name=l234 sig_type=std_logic lab=houtn}
T {20.7k keeps the cmfb in control during hold} 3850 910 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 1090 0 0 {name=MHOUTN
l=0.13u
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
C {lab_pin.sym} 3740 1060 0 1 {name=l235 sig_type=std_logic lab=houtn}
C {lab_pin.sym} 3700 1090 0 0 {name=l236 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3740 1120 0 1 {name=l237 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3740 1090 0 1 {name=l238 sig_type=std_logic lab=vss}
T {minimum switch} 3850 1080 0 0 0.25 0.25 {}
T {defined levels when off} 4600 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -100 0 0 {name=MPDT
l=0.13u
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
C {lab_pin.sym} 4720 -130 0 1 {name=lx1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 4680 -100 0 0 {name=lx2 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 -70 0 1 {name=lx3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 -100 0 1 {name=lx4 sig_type=std_logic lab=vss}
T {tail to ground when off} 4830 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 70 0 0 {name=MPDCT
l=0.13u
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
C {lab_pin.sym} 4720 40 0 1 {name=lx5 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 4680 70 0 0 {name=lx6 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 100 0 1 {name=lx7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 70 0 1 {name=lx8 sig_type=std_logic lab=vss}
T {cmfb tail to ground when off} 4830 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 240 0 0 {name=MPDI
l=0.13u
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
C {lab_pin.sym} 4720 210 0 1 {name=lx9 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 4680 240 0 0 {name=lx10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 270 0 1 {name=lx11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 240 0 1 {name=lx12 sig_type=std_logic lab=vss}
T {bias line to ground when off} 4830 230 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 410 0 0 {name=MPDOP
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 380 0 1 {name=lx13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4680 410 0 0 {name=lx14 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 440 0 1 {name=lx15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 410 0 1 {name=lx16 sig_type=std_logic lab=vss}
T {about 0.5 uA at 0.3 V, so an idle
slice barely loads the shared BF nodes} 4830 400 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 580 0 0 {name=MPDON
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p
ad=0.051p
ps=0.98u
pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4720 550 0 1 {name=lx17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4680 580 0 0 {name=lx18 sig_type=std_logic lab=enb}
C {lab_pin.sym} 4720 610 0 1 {name=lx19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4720 580 0 1 {name=lx20 sig_type=std_logic lab=vss}
T {as MPDOP} 4830 570 0 0 0.25 0.25 {}
