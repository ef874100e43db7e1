* sketch, extracted by Magic
.subckt sketch avdd vss inp vbn vbp iref out
X0 out inp tail vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
Cw0 out vss 1.5e-15
X1 out inp tail vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p w=5u l=0.6u pre_layout=0
X2 out inp tail vss sg13_hv_nmos ad=1.9p pd=10.76u as=1.9p ps=10.76u w=10u l=0.6u ng=2 pre_layout=0
X3 out vbp avdd avdd sg13_hv_pmos ad=2.85p pd=15.38u as=5.1p ps=30.68u w=15u l=0.5u pre_layout=0
Cw1 inp out 3.481e-17
X4 avdd vbp out avdd sg13_hv_pmos ad=4.08p pd=24.68u as=2.28p ps=12.38u w=15u l=0.5u pre_layout=0
X5 tail vbn vss vss sg13_hv_nmos ad=0.3914p pd=2.44u as=0.7004p ps=4.8u w=2.06u l=2u pre_layout=0
X6 tail vbn vss vss sg13_hv_nmos ad=0.3914p pd=2.44u as=0.3914p ps=2.44u w=2.06u l=1u pre_layout=0
X7 tail iref vss vss sg13_hv_nmos ad=0.3914p pd=2.44u as=0.3914p ps=2.44u w=2.06u l=2u pre_layout=0
X8 net_3_01 tail vss rppd l=14.875u w=2u b=0
X9 out vss cap_cmim l=25.82u w=25.82u
Cw2 avdd net_3_01 1.2079e-16
Cw3 tail vss 7.28e-18
Rfloat0 net_9_3 0 1e15
.ends sketch
