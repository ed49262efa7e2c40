** a cut-down core: a unit and a trim segment or two of each string, one tap switch, two npn of each kind
.subckt core VDD VSS PG PC T A B VTAP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
XR4AU[0] XA A VSS rppd w=1u l=10.4u m=1 b=0
XR4AT[66] T TAP16 VSS rppd w=4u l=1.41u m=1 b=0
XR4AT[0] TAP16 XA VSS rppd w=4u l=1.41u m=1 b=0
XR4BU[0] XB B VSS rppd w=1u l=10.4u m=1 b=0
XR4BT[66] T XB VSS rppd w=4u l=1.41u m=1 b=0
XMS0_8L SEL0_8 TRIM0_N TAP16 VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XR1[1] E2 R1_MID VSS rppd w=1u l=10.4u m=1 b=0
XR1[0] R1_MID VSS VSS rppd w=1u l=10.4u m=1 b=0
XQ1[1] A A VSS VSS npn13G2 Nx=1 selft=0
XQ1[0] A A VSS VSS npn13G2 Nx=1 selft=0
XQ2[1] B A E2 VSS npn13G2 Nx=8 selft=0
XQ2[0] B A E2 VSS npn13G2 Nx=8 selft=0
.ends
