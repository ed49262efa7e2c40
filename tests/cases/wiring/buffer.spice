** a cut-down buffer: the follower, one sink and a divider of two RF and three RG units
.subckt buffer VDD VSS VTAP VREF FB FBIN PG PC SHDN
XMFOL VDD GATE VREF VSS sg13_hv_nmos w=80u l=0.5u ng=8 m=1
XMSINK[0] VREF SINKBIAS VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XRF0 VREF RF_1 VSS rppd w=1u l=21u m=1 b=0
XRF1 RF_1 FB VSS rppd w=1u l=21u m=1 b=0
XRG0 FB RG_1 VSS rppd w=1u l=21u m=1 b=0
XRG1 RG_1 RG_2 VSS rppd w=1u l=21u m=1 b=0
XRG2 RG_2 VSS VSS rppd w=1u l=21u m=1 b=0
XRLOADO0 SLOADO VSS VSS rppd w=1u l=154u m=1 b=0
XMINM[0] MIRROR FBIN TAIL TAIL sg13_hv_pmos w=20u l=10u ng=1 m=1
.ends
