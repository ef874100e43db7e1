* agr_top_fd_wiring
* Sized from agr_top_wiring, the drawn single-ended macro's extraction. Each
* phase line reaches two samplers, so it takes twice the single-ended load,
* and xa and xb take the loads of x and xr.
.subckt agr_top_fd_wiring vss p1 p1b p1a p1ab p2 p2b xa xb outp outn vcm iref vinp vinn clk stretch
Cw_p1 p1 vss 4.2f
Cw_p1b p1b vss 4.2f
Cw_p1a p1a vss 4.8f
Cw_p1ab p1ab vss 5.4f
Cw_p2 p2 vss 4.2f
Cw_p2b p2b vss 3.6f
Cw_xa xa vss 9.0f
Cw_xb xb vss 8.9f
Cw_outp outp vss 17.1f
Cw_outn outn vss 17.1f
Cw_vcm vcm vss 8.0f
Cw_iref iref vss 7.0f
Cw_vinp vinp vss 5.4f
Cw_vinn vinn vss 5.4f
Cw_clk clk vss 20.0f
Cw_stretch stretch vss 7.0f
.ends agr_top_fd_wiring
