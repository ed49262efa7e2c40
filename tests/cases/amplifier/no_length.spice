** a MOS line without its length
.subckt pair VDD VSS INP OUT
XMSINK OUT BIAS SSINK VSS sg13_hv_nmos w=16u ng=1 m=1
.ends
