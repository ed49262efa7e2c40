** a MOS line that lost its bulk terminal
.subckt pair VDD VSS INP OUT
XMSINK OUT BIAS SSINK sg13_hv_nmos w=16u l=16u ng=1 m=1
.ends
