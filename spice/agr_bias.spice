.subckt agr_bias avdd vss iref vbn vbnc vbp vbpc

* reference diode and sinks
XMD iref iref vss vss sg13_hv_nmos w=4.16u l=2u ng=1 $ 10 uA, 4 % wider than a finger of XMS1 and XMS2 to offset their higher vds
XMS1 vbp iref vss vss sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA into the vbp stack, which then charges the folding source gates in time at start-up
XMS2 vbpc iref vss vss sg13_hv_nmos w=16u l=2u ng=4 $ 40 uA into the vbpc diode: a low-impedance cascode gate recovers from slewing kicks

* pmos cascode gate, degenerated replica of the folding source's voltage
XRPC avdd spc vss rppd w=2u l=59.5u $ XRF1 x 12.5 / 4 at 40 uA, the same drop as XRF1
XMPC vbpc vbpc spc avdd sg13_hv_pmos w=19u l=0.5u ng=2 $ puts 0.18 V across the folding sources at ss_hot

* vbp stack, replica of the folding source and cascode at 40 uA
XRP1 avdd sp1 vss rppd w=2u l=59.5u $ XRF1 x 12.5 / 4
XMP1 p1 vbp sp1 avdd sg13_hv_pmos w=96u l=0.5u ng=8 $ XMF1 x 4 / 12.5
XMP2 vbp vbpc p1 avdd sg13_hv_pmos w=240u l=0.5u ng=16 $ near XMC2's current density

* vbn branch, replica of the tail at 10 uA
XRP3 avdd sp3 vss rppd w=2u l=238u $ XRF1 x 12.5
XMP3 p3 vbp sp3 avdd sg13_hv_pmos w=24u l=0.5u ng=2 $ XMF1 / 12.5
XMP4 vbn vbpc p3 avdd sg13_hv_pmos w=60u l=0.5u ng=4 $ XMP2 / 4
XMV1 vbn vbn vss vss sg13_hv_nmos w=4.12u l=2u ng=2 $ XMT1 / 10

* nmos cascode gate at 40 uA, degenerated replica of the mirror's voltage
XRP5 avdd sp5 vss rppd w=2u l=59.5u $ as XRP1
XMP5 p5 vbp sp5 avdd sg13_hv_pmos w=96u l=0.5u ng=8 $ as XMP1
XMP6 vbnc vbpc p5 avdd sg13_hv_pmos w=240u l=0.5u ng=16 $ as XMP2
XMNC vbnc vbnc snc vss sg13_hv_nmos w=2.4u l=0.5u ng=1 $ puts 0.26 V across the mirror bottom devices at ss_hot
XRNC snc vss vss rppd w=2u l=35.7u $ XRM1 x 7.5 / 4 at 40 uA, the same drop as XRM1

.ends agr_bias
