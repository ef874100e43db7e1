.subckt agr_core avdd vss iref inp inn out
Xbias avdd vss iref vbn vbnc vbp vbpc agr_bias
Xota avdd vss inp inn out vbn vbnc vbp vbpc agr_ota
.ends agr_core
