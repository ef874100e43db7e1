Stress attempt 1: clock generator of the CI run of efd449b
===========================================================

Circuit: agr_clockgen as it stood at commit efd449b (cross-coupled level
shifter with 12/0.6 um NMOS and 1/2 um PMOS, gap feedback through inverters of
1.5 and 2.5 um channel length). Run: ``signoff sim signoff/agrtrackhold.toml
stress --corner ff_hot``, schematic.

================================  ========
Figure                            Value
================================  ========
max_vgs_v                         4.19064
max_vgd_v                         4.20243
max_vds_v                         4.28634
node_above_avdd_v                 0.56638
node_below_vss_v                  0.68634
junction_forward_v                0.68634
short_hv_max_v                    3.13681
================================  ========

The worst devices were XMLP1 (|VGS|), XMF1BN (|VGD|, junction) and XMF1BP
(|VDS|) of the clock generator. The shifter nodes went 0.6 V and the gap
feedback outputs 0.7 V below ground.
