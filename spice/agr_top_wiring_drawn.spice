* agr_top_wiring, drawn
* The macro's own extraction carries the wiring between its blocks, so the
* schematic that its layout is matched against has none.
.subckt agr_top_wiring vss p1 p1b p1a p1ab p2 p2b x xr out vcm iref vin clk stretch
.ends agr_top_wiring
