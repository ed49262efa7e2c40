** two devices and a resistor, with a continuation line and a bus name
.subckt pair VDD VSS INP OUT
XMINP[1] OUT INP TAIL TAIL sg13_hv_pmos w=20u l=10u ng=1 m=1 as=6.8p ad=6.8p
+ ps=40.68u pd=40.68u
XMSINK OUT BIAS SSINK VSS sg13_hv_nmos w=16u l=16u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRSINK SSINK VSS VSS rppd w=1u l=154u m=1 b=0
.ends
