.subckt agr_core_fd avdd vss iref vcm inp inn outp outn p1 p2
Xbias avdd vss iref vbn vbnc vbp vbpc agr_bias
Xsink avdd vss vbn vbnc vbp vbpc vbs agr_sink_bias
Xota avdd vss inp inn outp outn vbn vbnc vbp vbpc cmfb agr_ota_fd
Xcmfb avdd vss outp outn vcm vbs cmfb p1 p2 agr_cmfb
.ends agr_core_fd
