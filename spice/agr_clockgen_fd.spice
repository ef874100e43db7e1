* agr_clockgen_fd
.subckt agr_clockgen_fd avdd dvdd vss clk stretch p1 p1b p1a p1ab p2 p2b

* stretch latch and track request
* The latch is open only while clk is low, so a stretch edge, even one forced
* in mid-track, takes effect at the next rising edge of clk.
Xlatch held stretch clk dvdd dvdd vss sg13g2_dllrq_1
Xrequest request held clk dvdd vss sg13g2_nor2b_1

* latency so that p2 falls after the clk edge at the fast corner
* Four cells and the shifter's gate resistors hold p2 for about 2.6 ns after
* clk rises at ff_hot, the next stage's read window, and still start hold
* within 12 ns at ss_hot.
Xlatency1 request_1 request dvdd vss sg13g2_dlygate4sd3_1
Xlatency2 request_2 request_1 dvdd vss sg13g2_dlygate4sd3_1
Xlatency3 request_3 request_2 dvdd vss sg13g2_dlygate4sd3_1
Xlatency4 request_late request_3 dvdd vss sg13g2_dlygate4sd3_1
Xrequest_n request_n request_late dvdd vss sg13g2_inv_2            ; x2 for the 12u shifter gate
Xrequest_p request_p request_n dvdd vss sg13g2_inv_2               ; as Xrequest_n

* level shifter
* The phases are timed from the falling edges of ls_hold and ls_track, which
* the strong nmos sets alike on both sides. The slow pmos pull-ups can only
* delay the rising edges of p1 and p2, which widens the gaps.
* A shifter node is left floating for a moment as its nmos turns off, and the
* channel charge pushed it 0.6 V below ground. The gate resistors let that
* charge drain through the channel, and each dummy takes back the charge of
* the nmos on its node as the opposite input rises.
XRLN1 request_p request_p_slow vss rppd w=0.5u l=20u            ; 10 kohm, slows the turn-off of XMLN1
XRLN2 request_n request_n_slow vss rppd w=0.5u l=20u            ; as XRLN1
XMLN1 ls_hold request_p_slow vss vss sg13_hv_nmos w=12u l=0.6u ng=4 ; wide, 1.08 V gate drive on a 0.77 V threshold
XMLN2 ls_track request_n_slow vss vss sg13_hv_nmos w=12u l=0.6u ng=4 ; same as XMLN1
XMLD1 ls_hold request_n ls_hold vss sg13_hv_nmos w=6u l=0.6u ng=2 ; half of XMLN1, source and drain on its node
XMLD2 ls_track request_p ls_track vss sg13_hv_nmos w=6u l=0.6u ng=2 ; as XMLD1
XMLP1 ls_hold ls_track avdd avdd sg13_hv_pmos w=0.3u l=0.6u     ; weak, so the nmos wins with 1.08 V at ss_cold; short, little gate charge
XMLP2 ls_track ls_hold avdd avdd sg13_hv_pmos w=0.3u l=0.6u     ; same as XMLP1

* track and hold edges
XMTN track ls_hold vss vss sg13_hv_nmos w=1u l=0.6u             ; small, keeps the shifter node light
XMTP track ls_hold avdd avdd sg13_hv_pmos w=2u l=0.5u           ; twice the nmos for a mid-rail trip
XMHN hold ls_track vss vss sg13_hv_nmos w=1u l=0.6u             ; as XMTN, so both shifter nodes carry one load
XMHP hold ls_track avdd avdd sg13_hv_pmos w=2u l=0.5u           ; as XMTP

* advance delay
* p1 ends this much after p1a. Most of it is taken from an rppd and cap_cmim
* pair rather than from gates, because the RC moves far less with temperature
* and supply, and the advance must stay within 1.5 to 3 ns everywhere.
XMD1N track_copy hold vss vss sg13_hv_nmos w=2u l=0.6u          ; copy of track that falls on the fast edge
XMD1P track_copy hold avdd avdd sg13_hv_pmos w=4u l=0.5u        ; drives XMD2 and the extend gate
XMD2N delay1 track_copy vss vss sg13_hv_nmos w=4u l=0.6u ng=2   ; strong, so the resistor sets the delay
XMD2P delay1 track_copy avdd avdd sg13_hv_pmos w=8u l=0.5u ng=2 ; as XMD2N
XRD delay1 delay_rc vss rppd w=0.5u l=35u                       ; 18.5 kohm, centres the advance at 2.2 ns with both samplers on p1
XCD delay_rc vss cap_cmim w=8.2u l=8.2u                         ; 100 fF, about 1.5 ns with the resistor
XMD3N track_delayed delay_rc vss vss sg13_hv_nmos w=2u l=0.6u   ; holds track_delayed against the kick of XMEP2
XMD3P track_delayed delay_rc avdd avdd sg13_hv_pmos w=4u l=0.5u ; mid-rail trip, so the rc gives about 0.7 RC

* extended track, low while track_copy or track_delayed is high
XMEN1 extend_n track_copy vss vss sg13_hv_nmos w=1u l=0.6u      ; unit nor, drives one gate
XMEN2 extend_n track_delayed vss vss sg13_hv_nmos w=1u l=0.6u   ; as XMEN1
XMEP1 extend_mid track_copy avdd avdd sg13_hv_pmos w=4u l=0.5u  ; stacked pair, 4u each
XMEP2 extend_n track_delayed extend_mid avdd sg13_hv_pmos w=4u l=0.5u ; as XMEP1

* non-overlap feedback
* Each phase is read back from its own output pin through a delay, so the
* gap holds whatever the load on the pin. The delay is an rc between two
* short inverters. Long-channel inverters gave the same delay, but their gate
* capacitance coupled every edge onto their weakly driven outputs, which
* swung 0.7 V beyond the rails.
XMF1AN p1_drive p1 vss vss sg13_hv_nmos w=1u l=0.6u             ; small, light on the p1 pin
XMF1AP p1_drive p1 avdd avdd sg13_hv_pmos w=2u l=0.5u           ; as XMF1AN
XRF1 p1_drive p1_sense vss rppd w=0.5u l=25u                    ; 13 kohm
XCF1 p1_sense vss cap_cmim w=8.2u l=8.2u                        ; 100 fF, about 1 ns with the resistor
XMF1BN p1_seen p1_sense vss vss sg13_hv_nmos w=2u l=0.6u        ; holds p1_seen against the kick of the p2 gate
XMF1BP p1_seen p1_sense avdd avdd sg13_hv_pmos w=4u l=0.5u      ; as XMF1BN
XMF2AN p2_drive p2 vss vss sg13_hv_nmos w=1u l=0.6u             ; small, light on the p2 pin
XMF2AP p2_drive p2 avdd avdd sg13_hv_pmos w=2u l=0.5u           ; as XMF2AN
XRF2 p2_drive p2_sense vss rppd w=0.5u l=25u                    ; as XRF1
XCF2 p2_sense vss cap_cmim w=8.2u l=8.2u                        ; as XCF1
XMF2BN p2_seen p2_sense vss vss sg13_hv_nmos w=2u l=0.6u        ; holds p2_seen against the kick of the p1 gates
XMF2BP p2_seen p2_sense avdd avdd sg13_hv_pmos w=4u l=0.5u      ; as XMF2BN

* p1 gate, extended track and p2 low
XM1N1 gate1 extend_n vss vss sg13_hv_nmos w=2u l=0.6u           ; ends track on both samplers' p1b driver and pre1, so the advance is mostly rc
XM1N2 gate1 p2_seen vss vss sg13_hv_nmos w=2u l=0.6u           ; as XM1N1
XM1P1 gate1_mid extend_n avdd avdd sg13_hv_pmos w=4u l=0.5u     ; stacked pair, 4u each
XM1P2 gate1 p2_seen gate1_mid avdd sg13_hv_pmos w=4u l=0.5u     ; as XM1P1

* p1a gate, track and p1 high
XMAN1 gate1a hold vss vss sg13_hv_nmos w=1u l=0.6u             ; drives the p1ab driver and pre1a
XMAN2 gate1a p1b vss vss sg13_hv_nmos w=1u l=0.6u              ; as XMAN1
XMAP1 gate1a_mid hold avdd avdd sg13_hv_pmos w=4u l=0.5u        ; stacked pair, 4u each
XMAP2 gate1a p1b gate1a_mid avdd sg13_hv_pmos w=4u l=0.5u       ; as XMAP1

* p2 gate, track low and p1 low
XM2N1 gate2 track vss vss sg13_hv_nmos w=1u l=0.6u             ; drives the p2b driver and pre2
XM2N2 gate2 p1_seen vss vss sg13_hv_nmos w=1u l=0.6u           ; as XM2N1
XM2P1 gate2_mid track avdd avdd sg13_hv_pmos w=8u l=0.5u ng=2   ; stacked pair, 8u each, starts hold on both samplers' p2b driver and pre2
XM2P2 gate2 p1_seen gate2_mid avdd sg13_hv_pmos w=8u l=0.5u ng=2 ; as XM2P1

* p1 drivers
XMP1AN pre1 gate1 vss vss sg13_hv_nmos w=1u l=0.6u             ; unit inverter into the p1 driver
XMP1AP pre1 gate1 avdd avdd sg13_hv_pmos w=2u l=0.5u           ; as XMP1AN
XMP1N p1 pre1 vss vss sg13_hv_nmos w=2u l=0.6u ng=2             ; two s1 nmos gates (2 x 16u), edges under 1 ns
XMP1P p1 pre1 avdd avdd sg13_hv_pmos w=4u l=0.5u ng=2           ; as XMP1N
XMP1BN p1b gate1 vss vss sg13_hv_nmos w=4u l=0.6u ng=4          ; two s1 pmos gates (2 x 35u), edges under 1 ns
XMP1BP p1b gate1 avdd avdd sg13_hv_pmos w=8u l=0.5u ng=4        ; as XMP1BN

* p1a drivers
* s3 opens on slow edges. On a fast edge its charge divides between x and out
* through s1, whose resistance follows the input, and the pedestal bends.
XMPAAN pre1a gate1a vss vss sg13_hv_nmos w=1u l=0.6u           ; unit inverter into the p1a driver
XMPAAP pre1a gate1a avdd avdd sg13_hv_pmos w=2u l=0.5u         ; as XMPAAN
XMPAN p1a pre1a vss vss sg13_hv_nmos w=1u l=1.2u                ; both samplers' s3 nmos gates (2 x 2u), falls in 0.27 to 0.53 ns
XMPAP p1a pre1a avdd avdd sg13_hv_pmos w=2u l=0.5u              ; as XMPAN, edges under 1 ns
XMPABN p1ab gate1a vss vss sg13_hv_nmos w=1u l=0.6u             ; both samplers' s3 pmos gates (2 x 9u)
XMPABP p1ab gate1a avdd avdd sg13_hv_pmos w=2u l=1u             ; rises in 0.59 to 1.03 ns

* p2 drivers
XMP2AN pre2 gate2 vss vss sg13_hv_nmos w=1u l=0.6u             ; unit inverter into the p2 driver
XMP2AP pre2 gate2 avdd avdd sg13_hv_pmos w=2u l=0.5u           ; as XMP2AN
XMP2N p2 pre2 vss vss sg13_hv_nmos w=3u l=0.6u ng=2             ; two s2 nmos gates (2 x 20u), edges under 1 ns
XMP2P p2 pre2 avdd avdd sg13_hv_pmos w=6u l=0.5u ng=4           ; as XMP2N
XMP2BN p2b gate2 vss vss sg13_hv_nmos w=4u l=0.6u ng=4          ; two s2 pmos gates (2 x 40u), edges under 1 ns
XMP2BP p2b gate2 avdd avdd sg13_hv_pmos w=8u l=0.5u ng=4        ; as XMP2BN

* wire loads, from the drawn agr_clockgen's extraction
* Each is the net's whole extracted capacitance, to any other net, lumped to
* vss. On agr_clockgen's schematic they give the extracted block's phase
* figures within 0.05 ns at tt.
Cw_p1b p1b vss 25.1f
Cw_hold hold vss 15.8f
Cw_p1 p1 vss 14.8f
Cw_track track vss 14.8f
Cw_ls_track ls_track vss 14.5f
Cw_ls_hold ls_hold vss 14.5f
Cw_track_delayed track_delayed vss 14.2f
Cw_gate2 gate2 vss 13.7f
Cw_gate1 gate1 vss 13.6f
Cw_p2_seen p2_seen vss 12.5f
Cw_p2 p2 vss 12.5f
Cw_track_copy track_copy vss 12.3f
Cw_gate1a gate1a vss 12.3f
Cw_request_p request_p vss 11.6f
Cw_request_n request_n vss 11.6f
Cw_p1_seen p1_seen vss 11.0f
Cw_extend_n extend_n vss 8.5f
Cw_pre2 pre2 vss 7.4f
Cw_pre1a pre1a vss 6.9f
Cw_pre1 pre1 vss 6.9f
Cw_p1_sense p1_sense vss 6.8f
Cw_delay_rc delay_rc vss 6.4f
Cw_request_n_slow request_n_slow vss 6.1f
Cw_p2_sense p2_sense vss 6.0f
Cw_request_p_slow request_p_slow vss 6.0f
Cw_p2b p2b vss 6.0f
Cw_delay1 delay1 vss 4.8f
Cw_p2_drive p2_drive vss 4.5f
Cw_gate2_mid gate2_mid vss 4.5f
Cw_extend_mid extend_mid vss 4.4f
Cw_p1_drive p1_drive vss 4.3f
Cw_p1a p1a vss 4.2f
Cw_gate1a_mid gate1a_mid vss 3.9f
Cw_gate1_mid gate1_mid vss 3.6f
Cw_p1ab p1ab vss 3.6f
Cw_clk clk vss 2.7f
Cw_held held vss 1.9f
Cw_request request vss 1.8f
Cw_request_3 request_3 vss 1.6f
Cw_request_2 request_2 vss 1.6f
Cw_request_late request_late vss 1.6f
Cw_request_1 request_1 vss 1.5f
Cw_stretch stretch vss 1.3f
.ends agr_clockgen_fd
