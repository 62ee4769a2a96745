v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=bias_en}
C {ipin.sym} -600 -260 0 0 {name=p2 lab=vref}
C {iopin.sym} -600 -220 0 0 {name=p3 lab=ibias}
C {opin.sym} -600 -180 0 0 {name=p4 lab=vlo}
C {iopin.sym} -600 -140 0 0 {name=p5 lab=vddd}
C {iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
T {enable inverter} -300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=Menb_p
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
C {lab_pin.sym} -280 -330 2 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -320 -300 0 0 {name=l2 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -280 -270 2 0 {name=l3 sig_type=std_logic lab=enb}
C {lab_pin.sym} -280 -300 2 0 {name=l4 sig_type=std_logic lab=vddd}
T {minimum, drives switch gates only} -240 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -130 0 0 {name=Menb_n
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
C {lab_pin.sym} -280 -160 2 0 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} -320 -130 0 0 {name=l6 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} -280 -100 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 -130 2 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum} -240 -140 0 0 0.25 0.25 {}
T {bias} 300 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Mdiode
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -330 2 0 {name=l17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 -300 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -270 2 0 {name=l19 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -300 2 0 {name=l20 sig_type=std_logic lab=vddd}
T {takes the 25 uA sink, long for matching} 360 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -130 0 0 {name=Mpmirror
l=1u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -160 2 0 {name=l21 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 280 -130 0 0 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 -100 2 0 {name=l23 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 -130 2 0 {name=l24 sig_type=std_logic lab=vddd}
T {as Mdiode, 25 uA into Mndiode} 360 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 40 0 0 {name=Mndiode
l=1u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.18p
ad=2.28p
ps=20.12u
pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 10 2 0 {name=l25 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 280 40 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 70 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 40 2 0 {name=l28 sig_type=std_logic lab=vss}
T {unit of the nmos mirrors, wide for weak inversion
so Mbleed has a high gm} 360 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mtail
l=1u
w=48u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
as=10.02p
ad=9.12p
ps=60.68u
pd=54.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 180 2 0 {name=l29 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 210 0 0 {name=l30 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 240 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 210 2 0 {name=l32 sig_type=std_logic lab=vss}
T {four units, 100 uA tail} 360 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=Mbleed
l=1u
w=96u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
as=19.14p
ad=18.24p
ps=114.8u
pd=108.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 350 2 0 {name=l33 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 280 380 0 0 {name=l34 sig_type=std_logic lab=bleed_gate}
C {lab_pin.sym} 320 410 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 380 2 0 {name=l36 sig_type=std_logic lab=vss}
T {eight units, 200 uA, pulls vlo back
when the LO stops and the pass is off} 360 370 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 300 550 0 0 {name=Rbleed
w=0.5u
l=101u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 520 2 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 300 580 2 0 {name=l38 sig_type=std_logic lab=bleed_gate}
T {about 300 kohm, 100 kHz with Cbleed} 360 540 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 300 720 0 0 {name=Cbleed
model=cap_cmim
w=57.7u
l=57.7u
m=1
spiceprefix=X}
C {lab_pin.sym} 300 690 2 0 {name=l39 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 300 750 2 0 {name=l40 sig_type=std_logic lab=bleed_gate}
T {5 pF: above 100 kHz Mbleed follows vlo, a 5 mS load
that lifts the light-load vlo pole, and it sinks
more current while vlo is high} 360 710 0 0 0.25 0.25 {}
T {error amplifier} 900 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -300 0 0 {name=Min_ref
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -330 2 0 {name=l41 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 -300 0 0 {name=l42 sig_type=std_logic lab=vref}
C {lab_pin.sym} 920 -270 2 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -300 2 0 {name=l44 sig_type=std_logic lab=vss}
T {moderate inversion: with the inputs at 0.8 V the tail
sits at 0.32 V at slow_cold with a 4.4 mA load} 960 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -130 0 0 {name=Min_sense
l=0.3u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -160 2 0 {name=l45 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 880 -130 0 0 {name=l46 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 -100 2 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 -130 2 0 {name=l48 sig_type=std_logic lab=vss}
T {as Min_ref} 960 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 40 0 0 {name=Mload_diode
l=0.3u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.2p
ad=15.2p
ps=103.6u
pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 10 2 0 {name=l49 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 40 0 0 {name=l50 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 70 2 0 {name=l51 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 40 2 0 {name=l52 sig_type=std_logic lab=vddd}
T {wide for a low vsg, so Min_sense stays
saturated with its gate 90 mV below vddd} 960 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 210 0 0 {name=Mload_out
l=0.3u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.2p
ad=15.2p
ps=103.6u
pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 180 2 0 {name=l53 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 880 210 0 0 {name=l54 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 920 240 2 0 {name=l55 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 210 2 0 {name=l56 sig_type=std_logic lab=vddd}
T {as Mload_diode} 960 200 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 900 380 0 0 {name=Rsense
w=1u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 900 350 2 0 {name=l57 sig_type=std_logic lab=tap}
C {lab_pin.sym} 900 410 2 0 {name=l58 sig_type=std_logic lab=sense}
T {series into the sense gate; the stability
testbench opens it to insert its probe} 960 370 0 0 0.25 0.25 {}
T {pass device and compensation} 1500 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=Mpass
l=0.2u
w=8000u
ng=800
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1523p
ad=1520p
ps=8325u
pd=8304u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -330 2 0 {name=l59 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 1480 -300 0 0 {name=l60 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -270 2 0 {name=l61 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1520 -300 2 0 {name=l62 sig_type=std_logic lab=vddd}
T {4.4 mA at 80 mV dropout and vsg 0.5 V at slow_cold;
l=0.2u leaks a quarter of what 0.13u does} 1560 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 -130 0 0 {name=Cmiller
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -160 2 0 {name=l63 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1500 -100 2 0 {name=l64 sig_type=std_logic lab=miller}
T {about 2.4 pF: splits the gate and vlo poles, 57 to 60
degrees with the LO static; a larger one costs 1 MHz rejection} 1560 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1500 40 0 0 {name=Rmiller
w=1u
l=30u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 10 2 0 {name=l65 sig_type=std_logic lab=miller}
C {lab_pin.sym} 1500 70 2 0 {name=l66 sig_type=std_logic lab=gate}
T {about 7.8 kohm, far above 1/gm of Mpass,
puts a left-half-plane zero near 9 MHz} 1560 30 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1500 210 0 0 {name=Cdecouple
model=cap_cmim
w=70u
l=70u
m=20
spiceprefix=X}
C {lab_pin.sym} 1500 180 2 0 {name=l67 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 1500 240 2 0 {name=l68 sig_type=std_logic lab=vss}
T {twenty 7.4 pF plates, about 147 pF: an LO edge
in both buffers moves vlo by about 8 mV} 1560 200 0 0 0.25 0.25 {}
T {feedback divider} 2100 -420 0 0 0.3 0.3 {}
C {lab_pin.sym} 2120 -330 2 0 {name=l69 sig_type=std_logic lab=vddd}
T {power-down} 2700 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=Moff_bias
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
C {lab_pin.sym} 2720 -330 2 0 {name=l85 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2680 -300 0 0 {name=l86 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2720 -270 2 0 {name=l87 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2720 -300 2 0 {name=l88 sig_type=std_logic lab=vddd}
T {pulls ibias to vddd} 2760 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -130 0 0 {name=Moff_nbias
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
C {lab_pin.sym} 2720 -160 2 0 {name=l89 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 2680 -130 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 -100 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 -130 2 0 {name=l92 sig_type=std_logic lab=vss}
T {pulls nbias to vss} 2760 -140 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 40 0 0 {name=Moff_mirror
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
C {lab_pin.sym} 2720 10 2 0 {name=l93 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2680 40 0 0 {name=l94 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2720 70 2 0 {name=l95 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 2720 40 2 0 {name=l96 sig_type=std_logic lab=vddd}
T {pulls mirror to vddd} 2760 30 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 210 0 0 {name=Moff_gate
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
C {lab_pin.sym} 2720 180 2 0 {name=l97 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 2680 210 0 0 {name=l98 sig_type=std_logic lab=bias_en}
C {lab_pin.sym} 2720 240 2 0 {name=l99 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2720 210 2 0 {name=l100 sig_type=std_logic lab=vddd}
T {turns Mpass off} 2760 200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 380 0 0 {name=Moff_tail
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
C {lab_pin.sym} 2720 350 2 0 {name=l101 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2680 380 0 0 {name=l102 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 410 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 380 2 0 {name=l104 sig_type=std_logic lab=vss}
T {pulls tail to vss} 2760 370 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 550 0 0 {name=Moff_vlo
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
C {lab_pin.sym} 2720 520 2 0 {name=l105 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 2680 550 0 0 {name=l106 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 580 2 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 550 2 0 {name=l108 sig_type=std_logic lab=vss}
T {pulls vlo to vss, so the buffers draw nothing} 2760 540 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=Rfeed_top
w=1u
l=10u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -330 2 0 {name=lfb1 sig_type=std_logic lab=vlo}
C {lab_pin.sym} 2100 -270 2 0 {name=lfb2 sig_type=std_logic lab=tap}
T {with Rfeed_bottom, vlo = vref (1 + 10/35),
1.029 V from 0.8 V; 88 uA at 1.03 V} 2160 -310 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2100 -130 0 0 {name=Rfeed_bottom
w=1u
l=35u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2100 -160 2 0 {name=lfb3 sig_type=std_logic lab=tap}
C {lab_pin.sym} 2100 -100 2 0 {name=lfb4 sig_type=std_logic lab=vss}
T {same width as Rfeed_top, so the ratio follows the lengths} 2160 -140 0 0 0.25 0.25 {}
