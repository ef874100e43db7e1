.subckt agr_sink_bias avdd vss vbn vbnc vbp vbpc vbs

* folding source at a quarter, with its degeneration and cascode
XRS avdd ss vss rppd w=2u l=51.44u $ XRF1 x 4
XMS ps vbp ss avdd sg13_hv_pmos w=111u l=0.5u ng=8 $ XMF1 / 4, 46 uA
XMSC vbs vbpc ps avdd sg13_hv_pmos w=120u l=0.5u ng=8 $ XMC1 / 4

* half the tail at a quarter, taken from vbs
XMT vbs vbn vss vss sg13_hv_nmos w=8.24u l=2u ng=4 $ XMT1 / 8, 20 uA; its drain near the tail's

* sink at a quarter behind the vbnc cascode, diode at vbs
* An eighth would save 76 uW, but vbs then settled too slowly for the
* precharge at power-up.
XMK vbs vbnc ks vss sg13_hv_nmos w=80u l=1.5u ng=4 $ XMK1 / 4, 26 uA
XMM ks vbs sm vss sg13_hv_nmos w=6u l=0.45u ng=1 $ one finger of XMM1
XRM sm vss vss rppd w=2u l=54.4u $ XRM1 x 4

* every p1 the refresh switches take their channel charge from vbs
XCB vbs vss cap_cmim w=18.26u l=18.26u $ 0.5 pF, holds their kick under 1 % of vbs

.ends agr_sink_bias
