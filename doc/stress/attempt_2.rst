Stress attempt 2: shifter and gap feedback kept within the rails
================================================================

Change: 10 kOhm of rppd in series with the shifter's NMOS gates, half-size
dummies on the shifter nodes, cross-coupled PMOS of 0.3/0.6 um, and the gap
feedback delay taken from an rc (13 kOhm, 100 fF) between short inverters.
Run: ``signoff sim signoff/agrtrackhold.toml stress --corner ff_hot
--schematic`` on commit 56e5767. The CI run of commit 9cfabd9, with the
extracted core, gave 3.7037, 3.7102 and 3.7658 V for the first three.

================================  ========
Figure                            Value
================================  ========
max_vgs_v                         3.70373
max_vgd_v                         3.71024
max_vds_v                         3.76650
node_above_avdd_v                 0.13225
node_below_vss_v                  0.19286
junction_forward_v                0.19286
short_hv_max_v                    2.94870
================================  ========

The largest figures are now spread over many stages (S3 drivers, the inverter
after the advance rc, the gap feedback, the shifter loads), each 0.10 to
0.17 V over 3.6 V, from the gate-drain overshoot of an ordinary CMOS stage.
This attempt is kept in the product.
