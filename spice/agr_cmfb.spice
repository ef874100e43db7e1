.subckt agr_cmfb avdd vss outp outn vcm vbs cmfb p1 p2

* sense capacitors
XCSP outp cmfb cap_cmim w=8.1u l=8.1u $ 100 fF, a tenth of the next stage
XCSN outn cmfb cap_cmim w=8.1u l=8.1u $ matched to XCSP

* refresh capacitors, vcm - vbs in track, across the sense capacitors in hold
* Any charge left on cmfb each cycle shifts the output common mode by that
* charge over Cr, so Cr is as large as the sense capacitors allow.
XCRP rpa rpb cap_cmim w=6.3u l=6.3u $ 60 fF; the sinks' gates add about 60 fF to cmfb, and 25 fF closed the error by 12 % a clock
XCRN rna rnb cap_cmim w=6.3u l=6.3u $ matched to XCRP

* delayed phases for the transmission gates
* The gates on rpa and rna must open after the nmos on rpb and rnb, or their
* level-dependent charge is drawn through Cr off cmfb. The clock generator's
* p1b and p2b lead p1 and p2 by a stage, so both are made here from p1 and p2.
XMD1P p1bd p1 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMD1N p1bd p1 vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMD2P p1d p1bd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMD2N p1d p1bd vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMD3P p2bd p2 avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMD3N p2bd p2 vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMD4P p2d p2bd avdd avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMD4N p2d p2bd vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1

* refresh switches in track
XMTPB rpb p1 vbs vss sg13_hv_nmos w=0.3u l=0.6u ng=1 $ smallest; its charge on rpb sets the common-mode error
XMTPN rpa p1d vcm vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMTPP rpa p1bd vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMTNB rnb p1 vbs vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMTNN rna p1d vcm vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMTNP rna p1bd vcm avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* refresh switches in hold
XMHPB rpb p2 cmfb vss sg13_hv_nmos w=0.3u l=0.6u ng=1 $ as XMTPB, so that their charges on rpb cancel
XMHPN rpa p2d outp vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMHPP rpa p2bd outp avdd sg13_hv_pmos w=0.5u l=0.5u ng=1
XMHNB rnb p2 cmfb vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMHNN rna p2d outn vss sg13_hv_nmos w=0.3u l=0.6u ng=1
XMHNP rna p2bd outn avdd sg13_hv_pmos w=0.5u l=0.5u ng=1

* power-up one-shot
* start is high until osc crosses the first inverter's threshold, 160 ns
* after the ramp at ff_hot and 380 ns at ss_cold. The bias settles in about
* 150 ns, and the benches read the outputs from the third sample on, after
* the latest release.
XRO avdd osc vss rhigh w=0.5u l=142u $ 420 kohm
XCO osc vss cap_cmim w=25.82u l=25.82u $ 1 pF
XMI1P start osc avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMI1N start osc vss vss sg13_hv_nmos w=1u l=0.6u ng=1
XMI2P startb start avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1
XMI2N startb start vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* precharge, sense capacitors to vcm - vbs
XMPPN outp start vcm vss sg13_hv_nmos w=8u l=0.6u ng=1 $ holds the outputs within 5 mV of vcm against the amplifier's common mode; 2u let them sag 40 mV at ff_hot
XMPPP outp startb vcm avdd sg13_hv_pmos w=16u l=0.5u ng=1
XMPNN outn start vcm vss sg13_hv_nmos w=8u l=0.6u ng=1
XMPNP outn startb vcm avdd sg13_hv_pmos w=16u l=0.5u ng=1
XMPC cmfb start vbs vss sg13_hv_nmos w=2u l=0.6u ng=1 $ keeps cmfb within 1 mV of vbs while the bias settles

.ends agr_cmfb
