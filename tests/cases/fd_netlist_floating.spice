* planted unused devices: a spare nmos drain, a plate and a wire load on
* nets that nothing else reaches
.subckt leaf avdd vss in out
XMN out in vss vss sg13_hv_nmos w=1u l=0.6u
XMP out in avdd avdd sg13_hv_pmos w=2u l=0.5u
XMS spare in vss vss sg13_hv_nmos w=1u l=0.6u
XC plate vss cap_cmim w=5u l=5u
XR out load vss rppd w=0.5u l=5u
Cload load vss 10f
.ends leaf

.subckt planted avdd vss in out
Xleaf avdd vss in mid leaf
XMN2 out mid vss vss sg13_hv_nmos w=1u l=0.6u
XMP2 out mid avdd avdd sg13_hv_pmos w=2u l=0.5u
Xbuffer out2 out avdd vss sg13g2_buf_1
Cw_out2 out2 vss 2f
Cw_loose loose vss 1f
.ends planted
