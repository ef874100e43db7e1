* agr_top_wiring
* Each load is the net's capacitance in the drawn macro's extraction less that
* of the blocks' own extractions. x and xr run between VSS shields, so their
* loads go to vss, and the top level adds under 0.02 fF between x and out.
.subckt agr_top_wiring vss p1 p1b p1a p1ab p2 p2b x xr out vcm iref vin clk stretch
Cw_p1 p1 vss 2.1f
Cw_p1b p1b vss 2.1f
Cw_p1a p1a vss 2.4f
Cw_p1ab p1ab vss 2.7f
Cw_p2 p2 vss 2.1f
Cw_p2b p2b vss 1.8f
Cw_x x vss 9.8f
Cw_xr xr vss 9.7f
Cw_out out vss 17.8f
Cw_vcm vcm vss 8.0f
Cw_iref iref vss 7.0f
Cw_vin vin vss 5.4f
Cw_clk clk vss 20.0f
Cw_stretch stretch vss 7.0f
.ends agr_top_wiring

