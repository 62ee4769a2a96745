* pair, extracted by Magic
.subckt pair a b y z tail vss
X0 y a tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3.4u w=2u l=0.5u pre_layout=0
X1 tail a y tail sg13_lv_pmos ad=0.5p pd=3.4u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X2 y a vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X3 vss a y vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X4 z b tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3.4u w=2u l=0.5u pre_layout=0
X5 z b tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.5p ps=3.4u w=2u l=0.5u pre_layout=0
X6 z b vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X7 z b vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X8 tail tail tail tail sg13_lv_pmos ad=0.3p pd=2.6u as=0.3p ps=2.6u w=2u l=0.5u pre_layout=0
X9 y a vss rppd l=10u w=1u b=0
X10 z b vss rppd l=10u w=1u b=0
C0 y z 1.5e-15
C1 a vss 2f
.ends pair
