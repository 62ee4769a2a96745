v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -100 0 0 {name=p1 lab=inp}
C {iopin.sym} -500 -60 0 0 {name=p2 lab=inn}
C {iopin.sym} -500 -20 0 0 {name=p3 lab=outp}
C {iopin.sym} -500 20 0 0 {name=p4 lab=outn}
C {iopin.sym} -500 60 0 0 {name=p5 lab=vss}
T {feedback} -60 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RF1
w=2u
l=7.45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -70 0 0 {name=l7 sig_type=std_logic lab=inn}
T {2u wide, 1.0k} 130 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 0 70 0 0 {name=RF2
w=2u
l=7.45u
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 40 0 0 {name=l8 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 100 0 0 {name=l9 sig_type=std_logic lab=inp}
T {2u wide, 1.0k} 130 60 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 240 0 0 {name=CF1
model=cap_cmim
w=57.5u
l=57.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 210 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 0 270 0 0 {name=l11 sig_type=std_logic lab=outp}
T {5p, feedback pole near 32 MHz} 130 230 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 410 0 0 {name=CF2
model=cap_cmim
w=57.5u
l=57.5u
m=1
spiceprefix=X}
C {lab_pin.sym} 0 380 0 0 {name=l12 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 440 0 0 {name=l13 sig_type=std_logic lab=outn}
T {5p, feedback pole near 32 MHz} 130 400 0 0 0.25 0.25 {}
T {input shunt} 560 -220 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cmim.sym} 620 -100 0 0 {name=CBBP
model=cap_cmim
w=57.65u
l=57.65u
m=6
spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -70 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 620 100 0 0 {name=CBBN
model=cap_cmim
w=57.65u
l=57.65u
m=6
spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 130 0 0 {name=l17 sig_type=std_logic lab=vss}
T {six 5p units to ground: low common-mode
impedance at the LO, a single cmim stops at 8p} 750 -110 0 0 0.25 0.25 {}
