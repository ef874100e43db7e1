Stress attempt 3: S3 drivers with short channels and source resistors
=====================================================================

Change, on a scratch copy of the stress run of attempt 2: XMPAN 1/0.6 um with
12 kOhm of rppd (0.5/24 um) in its source, in place of 1/1.2 um, and XMPABP
2/0.5 um with the same resistor to AVDD, in place of 2/1 um, so that p1a and
p1ab keep their slow edges without the gate charge of a long channel. Run:
``ngspice -b`` on the copied deck, reduced by ``measure/agr_stress.py``.

================================  ========
Figure                            Value
================================  ========
max_vgs_v                         3.70374
max_vgd_v                         3.71025
max_vds_v                         3.80141
node_above_avdd_v                 0.19090
node_below_vss_v                  0.28371
junction_forward_v                0.28371
================================  ========

The p1a driver's PMOS now saw 3.80 V, and a node came within 0.02 V of the
junction row. The change was not kept. Keeping every node of a clock path on
a 3.6 V supply inside the rails needs edges far slower than the 1 ns that the
switches are timed with, so the three rows at 3.6 V are out of reach.
