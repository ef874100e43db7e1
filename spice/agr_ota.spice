.subckt agr_ota avdd vss inp inn out vbn vbnc vbp vbpc

* tail and input pair
XMT1 tail vbn vss vss sg13_hv_nmos w=41.2u l=2u ng=20 $ 100 uA, 10 times XMV1, long for ro at the 0.7 V tail node
XM1 pd_d inp tail vss sg13_hv_nmos w=140u l=0.6u ng=28 $ weak inversion, gm/Id 18 at ss_hot, 0.90 mS; l=0.6 halves the flicker of l=0.45 at 10 MHz
XM2 pd_o inn tail vss sg13_hv_nmos w=140u l=0.6u ng=28 $ matched to XM1, 28 fingers for the common centroid

* pair cascodes, gate on avdd: the pair's low ro leaves the folding nodes and
* the folding nodes' swing stays off the top plate; the pair keeps 1.2 V or more
XMA1 fold_d avdd pd_d vss sg13_hv_nmos w=48u l=0.45u ng=8 $ pd_d at avdd less one vgs, about 2.0 V at AVDD 3.0
XMA2 fold_o avdd pd_o vss sg13_hv_nmos w=48u l=0.45u ng=8 $ matched to XMA1

* folding sources, degenerated: the resistor makes 4kT/R, less noise current
* than a transistor that takes the same voltage
XRF1 avdd sf_d vss rppd w=2.5u l=23.8u $ 2.5 kohm, 0.31 V at 125 uA (0.34 V wcs, 0.29 V bcs)
XRF2 avdd sf_o vss rppd w=2.5u l=23.8u $ matched to XRF1
XMF1 fold_d vbp sf_d avdd sg13_hv_pmos w=300u l=0.5u ng=20 $ 125 uA = 1.25 x tail, gm/Id 11, vdss 0.16 V leaves the headroom to XRF1
XMF2 fold_o vbp sf_o avdd sg13_hv_pmos w=300u l=0.5u ng=20 $ matched to XMF1

* pmos cascodes
XMC1 mirror vbpc fold_d avdd sg13_hv_pmos w=180u l=0.5u ng=12 $ half of XMC2: on the diode side it needs no swing, and less drain at the mirror node
XMC2 out vbpc fold_o avdd sg13_hv_pmos w=360u l=0.5u ng=24 $ weak inversion, vdss 0.14 V, keeps 65 dB of loop gain at VCM + 0.8 V and AVDD 3.0

* nmos cascode mirror, diode side on XMK1, degenerated
XMK1 mirror vbnc src_d vss sg13_hv_nmos w=192u l=1.5u ng=8 $ gm/Id 12, l=1.5 keeps the gain at VCM - 0.8 V
XMK2 out vbnc src_o vss sg13_hv_nmos w=192u l=1.5u ng=8 $ matched to XMK1
XMM1 src_d mirror sm_d vss sg13_hv_nmos w=17.5u l=0.45u ng=2 $ 75 uA at gm/Id 8.5, a small gate for a high mirror pole
XMM2 src_o mirror sm_o vss sg13_hv_nmos w=17.5u l=0.45u ng=2 $ matched to XMM1
XRM1 sm_d vss vss rppd w=2.5u l=23.8u $ 2.5 kohm, 0.19 V at 75 uA; more empties the mirror when slewing at 125 uA
XRM2 sm_o vss vss rppd w=2.5u l=23.8u $ matched to XRM1

* load capacitance inside the amplifier
* The next stage may connect at any time in hold, so this load alone must keep
* the hold loop at 60 deg. The tail and folding currents grew with it, to keep
* the slew rate with the next stage connected.
XCO out vss cap_cmim w=33.67u l=33.67u $ 1.7 pF, 62 deg at ff, 0 C, 3.6 V with the next stage open

* avdd coupling of out copied onto the mirror
* In hold out has more capacitance to nodes on AVDD than the mirror: XMC2's
* overlap beyond XMC1's, the flip switch's nmos gate on p2, the switch wells and
* the next stage's switch. The same coupling on the mirror diode is mirrored
* into out with the opposite sign, so supply ripple cancels at the output.
XCM mirror avdd cap_cmim w=8.2u l=8.2u $ 100 fF; 150 fF overshoots (61.3 against 64.8 dB at 7/16, tt)

.ends agr_ota
