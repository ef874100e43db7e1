* loose fill metal, extracted by Magic
.subckt loose avdd vss out
X0 out vss vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u
Cw0 out vss 1e-15
Cw1 net_1_2 vss 7e-17
Cw2 avdd net_1_2 5e-17
Cw3 net_1_2 net_3_4 3e-18
Cw4 net_3_4 out 2e-17
Cw5 tail vss 1e-16
Rfloat0 net_1_2 0 1e15
Rfloat1 net_3_4 0 1e15
Rfloat2 tail 0 1e15
X1 tail vss vss vss sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u
.ends loose
