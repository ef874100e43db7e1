.subckt agr_bias avdd vss iref vbn vbnc vbp vbpc

* reference diode and sinks
XMD iref iref vss vss sg13_hv_nmos w=4.16u l=2u ng=1 $ 10 uA, 4 % wider than XMS1 to offset its higher vds
XMS1 vbp iref vss vss sg13_hv_nmos w=4u l=2u ng=1 $ 10 uA into the vbp stack
XMS2 vbpc iref vss vss sg13_hv_nmos w=4u l=2u ng=1 $ 10 uA into the vbpc diode, slews the cascode gates at start-up

* pmos cascode gate
XMPC vbpc vbpc avdd avdd sg13_hv_pmos w=3.6u l=2u ng=1 $ vov 0.6 V, puts 0.36 V across the folding sources

* vbp stack, replica of the folding source and cascode at 10 uA
XMP1 p1 vbp avdd avdd sg13_hv_pmos w=7.06u l=1.5u ng=1 $ XMF1 / 8.5
XMP2 vbp vbpc p1 avdd sg13_hv_pmos w=22u l=0.7u ng=2 $ XMC1 at the same current density

* vbn branch, replica of the tail at 10 uA
XMP3 p3 vbp avdd avdd sg13_hv_pmos w=7.06u l=1.5u ng=1 $ as XMP1
XMP4 vbn vbpc p3 avdd sg13_hv_pmos w=22u l=0.7u ng=2 $ as XMP2
XMV1 vbn vbn vss vss sg13_hv_nmos w=4.12u l=2u ng=2 $ XMT1 / 6.8

* nmos cascode gate
XMP5 p5 vbp avdd avdd sg13_hv_pmos w=7.06u l=1.5u ng=1 $ as XMP1
XMP6 vbnc vbpc p5 avdd sg13_hv_pmos w=22u l=0.7u ng=2 $ as XMP2
XMNC vbnc vbnc vss vss sg13_hv_nmos w=2.3u l=4u ng=1 $ vov 0.6 V, puts 0.38 V across the mirror bottom devices

.ends agr_bias
