.subckt agr_ota_fd avdd vss inp inn outp outn vbn vbnc vbp vbpc cmfb

* tail and input pair
* The tail's gate is fed through a resistor, so that the tail node's kick
* when the pair is steered at the start of hold stays off the vbn line.
XRV vbn vbt vss rppd w=0.5u l=38u $ 20 kohm, twice vbn's own resistance; the gate alone keeps start-up short
XMT1 tail vbt vss vss sg13_hv_nmos w=65.92u l=2u ng=32 $ 160 uA, 16 fingers of XMV1 each; a fully steered pair leaves each output 80 uA
XM1 pd_d inp tail vss sg13_hv_nmos w=140u l=0.6u ng=28 $ as agr_ota, gm/Id 19 at 80 uA, 1.5 mS
XM2 pd_o inn tail vss sg13_hv_nmos w=140u l=0.6u ng=28 $ matched to XM1

* pair cascodes, gate on avdd
XMA1 fold_d avdd pd_d vss sg13_hv_nmos w=48u l=0.45u ng=8 $ as agr_ota
XMA2 fold_o avdd pd_o vss sg13_hv_nmos w=48u l=0.45u ng=8 $ matched to XMA1

* folding sources, degenerated
XRF1 avdd sf_d vss rppd w=2u l=12.86u $ 1.7 kohm, 0.31 V at 185 uA as agr_ota's 3.1 kohm at 100 uA
XRF2 avdd sf_o vss rppd w=2u l=12.86u $ matched to XRF1
XMF1 fold_d vbp sf_d avdd sg13_hv_pmos w=444u l=0.5u ng=32 $ 185 uA, XMP1 x 185 / 40
XMF2 fold_o vbp sf_o avdd sg13_hv_pmos w=444u l=0.5u ng=32 $ matched to XMF1

* pmos cascodes, inn's branch on outp
* gates fed through a resistor as the tail's, for the kicks of slewing
XRC vbpc vbpf vss rppd w=0.5u l=19u $ 10 kohm
XMC1 outn vbpf fold_d avdd sg13_hv_pmos w=480u l=0.5u ng=32 $ 105 uA, vdss 0.15 V keeps 67 dB at VCM + 0.8 V and AVDD 3.0
XMC2 outp vbpf fold_o avdd sg13_hv_pmos w=480u l=0.5u ng=32 $ matched to XMC1

* nmos sinks, cascoded, bottom gates on cmfb
XMK1 outn vbnc src_d vss sg13_hv_nmos w=320u l=1.5u ng=16 $ agr_ota's XMK1 density at 105 uA, so vbnc keeps 0.2 V across XMM1
XMK2 outp vbnc src_o vss sg13_hv_nmos w=320u l=1.5u ng=16 $ matched to XMK1
XMM1 src_d cmfb sm_d vss sg13_hv_nmos w=24u l=0.45u ng=4 $ 105 uA at gm/Id 8.5; a small gate keeps the sense divider near 0.8
XMM2 src_o cmfb sm_o vss sg13_hv_nmos w=24u l=0.45u ng=4 $ matched to XMM1
XRM1 sm_d vss vss rppd w=2u l=13.6u $ 1.8 kohm, 0.19 V at 105 uA, less sink noise
XRM2 sm_o vss vss rppd w=2u l=13.6u $ matched to XRM1

* output load, narrows the hold noise band (212 against 152 uV without)
XCO1 outp vss cap_cmim w=25.82u l=25.82u $ 1 pF
XCO2 outn vss cap_cmim w=25.82u l=25.82u $ 1 pF

.ends agr_ota_fd
