* next stage's switch and sampling capacitor, the load on OUT in hold
.subckt agr_next_stage out gate gateb plate avdd vss
XMn out gate plate vss sg13_hv_nmos w=10u l=0.45u ng=2
XMp out gateb plate avdd sg13_hv_pmos w=20u l=0.4u ng=4
XC plate vss cap_cmim w=25.8u l=25.8u
.ends agr_next_stage
