.subckt agr_ota avdd vss inp inn out vbn vbnc vbp vbpc

* tail and input pair
XMT1 tail vbn vss vss sg13_hv_nmos w=28u l=2u ng=14 $ 68 uA, vdss 0.27 V, long for ro at the 0.6 V tail node
XM1 fold_d inp tail vss sg13_hv_nmos w=24u l=0.6u ng=6 $ gm/Id 14 at tt, 0.48 mS, sets the hold crossover
XM2 fold_o inn tail vss sg13_hv_nmos w=24u l=0.6u ng=6 $ matched to XM1

* folding sources
XMF1 fold_d vbp avdd avdd sg13_hv_pmos w=60u l=1.5u ng=8 $ 85 uA at gm/Id 5, vdss 0.27 V for low noise
XMF2 fold_o vbp avdd avdd sg13_hv_pmos w=60u l=1.5u ng=8 $ matched to XMF1

* pmos cascodes
XMC1 mirror vbpc fold_d avdd sg13_hv_pmos w=112u l=0.7u ng=8 $ gm/Id 11, l=0.7 keeps the gain at VCM + 0.8 V
XMC2 out vbpc fold_o avdd sg13_hv_pmos w=112u l=0.7u ng=8 $ folding pole near 600 MHz at tt

* nmos cascode mirror, diode side on XMK1
XMK1 mirror vbnc src_d vss sg13_hv_nmos w=90u l=1.5u ng=6 $ gm/Id 12, l=1.5 keeps the gain at VCM - 0.8 V
XMK2 out vbnc src_o vss sg13_hv_nmos w=90u l=1.5u ng=6 $ matched to XMK1
XMM1 src_d mirror vss vss sg13_hv_nmos w=15u l=1.5u ng=4 $ 51 uA at gm/Id 6, vdss 0.27 V for low noise
XMM2 src_o mirror vss vss sg13_hv_nmos w=15u l=1.5u ng=4 $ diode-side path near 300 MHz at tt

.ends agr_ota
