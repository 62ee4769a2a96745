.subckt amp inp out tail vss
XM1 out inp tail tail sg13_lv_pmos w=4u l=0.5u ng=2 m=1 as=1p ad=1p ps=5u pd=5u
XM2A out inp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=1p ad=1p ps=5u pd=5u
XM2B out inp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=1p ad=1p ps=5u pd=5u
XR1 out inp vss rppd w=1u l=10u m=1 b=0
.ends
