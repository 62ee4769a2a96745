* extracted core as a run folder holds it: resistors numbered by Magic, transistors merged
.subckt core out_ip bf_ip vdda vss
Xxota_i_xm1a xota_i_x1p bf_ip xota_i_tail xota_i_tail sg13_lv_pmos w=90u l=0.6u ng=9
X13 net_105_85_165_85 xota_i_co vss rppd l=19u w=1u b=0
X130 out_ip net_63_85_165_85 vss rppd l=20u w=1u b=0
X7 net_63_85_165_85 bf_ip vss rppd l=20u w=1u b=0
X997 xota_i_pc out_ip cap_cmim l=35u w=35u
.ends core
.subckt bias en ibias vss
X13 en ibias vss rppd l=26u w=1u b=0
.ends bias
