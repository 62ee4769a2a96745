v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=g0}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=g90}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=g180}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=g270}
C {iopin.sym} -400 0 0 0 {name=p6 lab=b0}
C {iopin.sym} -400 40 0 0 {name=p7 lab=b90}
C {iopin.sym} -400 80 0 0 {name=p8 lab=b180}
C {iopin.sym} -400 120 0 0 {name=p9 lab=b270}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 0 0 0 {name=Msw0
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.72p
ad=9.12p
ps=61.72u
pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} -80 -30 2 0 {name=l11 sig_type=std_logic lab=rf}
C {lab_pin.sym} -120 0 0 0 {name=l12 sig_type=std_logic lab=g0}
C {lab_pin.sym} -80 30 2 0 {name=l13 sig_type=std_logic lab=b0}
C {lab_pin.sym} -80 0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {48u: 61 ohm at slow cold from 32u left
end-fire s11 -8.7 dB at 1 GHz, 48u gives -14} -160 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=Msw90
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.72p
ad=9.12p
ps=61.72u
pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 180 -30 2 0 {name=l15 sig_type=std_logic lab=rf}
C {lab_pin.sym} 140 0 0 0 {name=l16 sig_type=std_logic lab=g90}
C {lab_pin.sym} 180 30 2 0 {name=l17 sig_type=std_logic lab=b90}
C {lab_pin.sym} 180 0 2 0 {name=l18 sig_type=std_logic lab=vss}
T {as Msw0} 100 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Msw180
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.72p
ad=9.12p
ps=61.72u
pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 2 0 {name=l19 sig_type=std_logic lab=rf}
C {lab_pin.sym} 400 0 0 0 {name=l20 sig_type=std_logic lab=g180}
C {lab_pin.sym} 440 30 2 0 {name=l21 sig_type=std_logic lab=b180}
C {lab_pin.sym} 440 0 2 0 {name=l22 sig_type=std_logic lab=vss}
T {as Msw0} 360 45 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=Msw270
l=0.13u
w=48u
ng=24
m=1
model=sg13_lv_nmos
spiceprefix=X
as=9.72p
ad=9.12p
ps=61.72u
pd=57.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 700 -30 2 0 {name=l23 sig_type=std_logic lab=rf}
C {lab_pin.sym} 660 0 0 0 {name=l24 sig_type=std_logic lab=g270}
C {lab_pin.sym} 700 30 2 0 {name=l25 sig_type=std_logic lab=b270}
C {lab_pin.sym} 700 0 2 0 {name=l26 sig_type=std_logic lab=vss}
T {as Msw0} 620 45 0 0 0.25 0.25 {}
T {four-phase switches} -120 -120 0 0 0.25 0.25 {}
