v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/startup.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=SHDN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MPI0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 -670 0 1 {name=l1 lab=SHDN_N}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=SHDN}
C {lab_pin.sym} 20 -730 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -580 0 0 {name=MNI0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -610 0 1 {name=l5 lab=SHDN_N}
C {lab_pin.sym} -20 -580 0 0 {name=l6 lab=SHDN}
C {lab_pin.sym} 20 -550 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -580 0 1 {name=l8 lab=VSS}
T {SHDN inverter, 2u and 1u at 0.45u, static so no bias current} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -700 0 0 {name=MPOFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -670 0 1 {name=l9 lab=PG}
C {lab_pin.sym} 280 -700 0 0 {name=l10 lab=RUN}
C {lab_pin.sym} 320 -730 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 320 -700 0 1 {name=l12 lab=VDD}
T {holds PG at VDD in shutdown and below the supply detector's threshold} 360 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -700 0 0 {name=MPS l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 -670 0 1 {name=l13 lab=SENSE}
C {lab_pin.sym} 580 -700 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 620 -730 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 -700 0 1 {name=l16 lab=VDD}
T {1u/4u, PG copy well below one unit} 660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MNS1 l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -530 0 1 {name=l17 lab=SENSE}
C {lab_pin.sym} 580 -500 0 0 {name=l18 lab=SHDN_N}
C {lab_pin.sym} 620 -470 0 1 {name=l19 lab=LOAD}
C {lab_pin.sym} 620 -500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -380 0 0 {name=MNS0 l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 -410 0 1 {name=l21 lab=LOAD}
C {lab_pin.sym} 580 -380 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 620 -350 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 -380 0 1 {name=l24 lab=VSS}
T {two 0.5u/100u in series, weak load sets the release threshold} 660 -480 0 0 0.2 0.2 {}
T {MNS0 stays on so LOAD never floats in shutdown, which stalls the cold transient} 660 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=MNSR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 -530 0 1 {name=l25 lab=SENSE}
C {lab_pin.sym} 880 -500 0 0 {name=l26 lab=SHDN}
C {lab_pin.sym} 920 -470 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -500 0 1 {name=l28 lab=VSS}
T {clears SENSE in shutdown} 960 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -500 0 0 {name=MPH0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -470 0 1 {name=l29 lab=HYST}
C {lab_pin.sym} 280 -500 0 0 {name=l30 lab=PG}
C {lab_pin.sym} 320 -530 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 320 -500 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -380 0 0 {name=MPH1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -350 0 1 {name=l33 lab=SENSE}
C {lab_pin.sym} 280 -380 0 0 {name=l34 lab=FIRE}
C {lab_pin.sym} 320 -410 0 1 {name=l35 lab=HYST}
C {lab_pin.sym} 320 -380 0 1 {name=l36 lab=VDD}
T {1u/0.45u switch, carries only the hysteresis copy} 360 -400 0 0 0.2 0.2 {}
T {adds four sense copies once released, so SENSE snaps instead of resting at the inverter threshold at low supply} 360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=CS model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 1 {name=l37 lab=SENSE}
C {lab_pin.sym} 900 -270 0 1 {name=l38 lab=VSS}
T {about 1 pF on SENSE} 940 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -700 0 0 {name=MPI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -670 0 1 {name=l39 lab=FIRE}
C {lab_pin.sym} 1180 -700 0 0 {name=l40 lab=SENSE}
C {lab_pin.sym} 1220 -730 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1220 -700 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -580 0 0 {name=MNI1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 -610 0 1 {name=l43 lab=FIRE}
C {lab_pin.sym} 1180 -580 0 0 {name=l44 lab=SENSE}
C {lab_pin.sym} 1220 -550 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1220 -580 0 1 {name=l46 lab=VSS}
T {1u/0.45u, light load on SENSE} 1260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -700 0 0 {name=MPI2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -670 0 1 {name=l47 lab=FIRE_N}
C {lab_pin.sym} 1480 -700 0 0 {name=l48 lab=FIRE}
C {lab_pin.sym} 1520 -730 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1520 -700 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -580 0 0 {name=MNI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 -610 0 1 {name=l51 lab=FIRE_N}
C {lab_pin.sym} 1480 -580 0 0 {name=l52 lab=FIRE}
C {lab_pin.sym} 1520 -550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 -580 0 1 {name=l54 lab=VSS}
T {2u and 1u, drives the replica switch MPE1} 1560 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPV1 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=V2}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=V2}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNV0 l=50u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 610 0 1 {name=l59 lab=V2}
C {lab_pin.sym} -20 640 0 0 {name=l60 lab=V2}
C {lab_pin.sym} 20 670 0 1 {name=l61 lab=V2LOW}
C {lab_pin.sym} 20 640 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNVS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 850 0 1 {name=l63 lab=V2LOW}
C {lab_pin.sym} -20 880 0 0 {name=l64 lab=SHDN_N}
C {lab_pin.sym} 20 910 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l66 lab=VSS}
T {PMOS and NMOS diodes in series, 0.5u/50u each, about 0.5 uA at 3.6 V} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MNV1 l=50u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 610 0 1 {name=l67 lab=LOWSUP}
C {lab_pin.sym} 280 640 0 0 {name=l68 lab=V2}
C {lab_pin.sym} 320 670 0 1 {name=l69 lab=NV2}
C {lab_pin.sym} 320 640 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=MNVS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 850 0 1 {name=l71 lab=NV2}
C {lab_pin.sym} 280 880 0 0 {name=l72 lab=SHDN_N}
C {lab_pin.sym} 320 910 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 320 880 0 1 {name=l74 lab=VSS}
T {copies the diode chain eight times against MPV3, so LOWSUP falls past about |Vtp| + 1.7 Vtn (1.7 V tt, 1.2 V ff_hot, 2.0 V ss_cold)} 360 620 0 0 0.2 0.2 {}
T {Below every threshold the copy needs |Vtp| + Vtn and the pull-up only |Vtp|, so LOWSUP stays high however weak both are.} 360 740 0 0 0.2 0.2 {}
T {MNVS0 and MNVS1 cut both branches in shutdown} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPV3 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 430 0 1 {name=l75 lab=LOWSUP}
C {lab_pin.sym} 280 400 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 320 370 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l78 lab=VDD}
T {weak pull-up, under 1 uA} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CLOW model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 0 1030 0 1 {name=l80 lab=LOWSUP}
T {about 0.15 pF, holds LOWSUP near VDD on a ramp, where MPV3 alone lags and the Schmitt trigger read the supply as good at 0.1 V} 40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MNSL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 610 0 1 {name=l81 lab=SENSE}
C {lab_pin.sym} 580 640 0 0 {name=l82 lab=LOWB}
C {lab_pin.sym} 620 670 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l84 lab=VSS}
T {keeps the kick armed while the supply is low} 660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MPT0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 1030 0 1 {name=l85 lab=TP}
C {lab_pin.sym} 580 1000 0 0 {name=l86 lab=LOWSUP}
C {lab_pin.sym} 620 970 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 620 1000 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1120 0 0 {name=MPT1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 1150 0 1 {name=l89 lab=SUPOK}
C {lab_pin.sym} 580 1120 0 0 {name=l90 lab=LOWSUP}
C {lab_pin.sym} 620 1090 0 1 {name=l91 lab=TP}
C {lab_pin.sym} 620 1120 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1240 0 0 {name=MNT1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1210 0 1 {name=l93 lab=SUPOK}
C {lab_pin.sym} 580 1240 0 0 {name=l94 lab=LOWSUP}
C {lab_pin.sym} 620 1270 0 1 {name=l95 lab=TN}
C {lab_pin.sym} 620 1240 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1360 0 0 {name=MNT0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 1330 0 1 {name=l97 lab=TN}
C {lab_pin.sym} 580 1360 0 0 {name=l98 lab=LOWSUP}
C {lab_pin.sym} 620 1390 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 620 1360 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1120 0 0 {name=MPT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1150 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 880 1120 0 0 {name=l102 lab=SUPOK}
C {lab_pin.sym} 920 1090 0 1 {name=l103 lab=TP}
C {lab_pin.sym} 920 1120 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1240 0 0 {name=MNT2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1210 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 880 1240 0 0 {name=l106 lab=SUPOK}
C {lab_pin.sym} 920 1270 0 1 {name=l107 lab=TN}
C {lab_pin.sym} 920 1240 0 1 {name=l108 lab=VSS}
T {Schmitt inverter on LOWSUP, so RUN snaps instead of creeping up with a slow ramp, which stopped the solver as MPOFF and the sink fought over PG} 660 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MPT3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 1030 0 1 {name=l109 lab=LOWB}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 lab=SUPOK}
C {lab_pin.sym} 1220 970 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 1220 1000 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1120 0 0 {name=MNT3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1090 0 1 {name=l113 lab=LOWB}
C {lab_pin.sym} 1180 1120 0 0 {name=l114 lab=SUPOK}
C {lab_pin.sym} 1220 1150 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 1220 1120 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 430 0 1 {name=l117 lab=RUNP}
C {lab_pin.sym} 880 400 0 0 {name=l118 lab=SHDN}
C {lab_pin.sym} 920 370 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 550 0 1 {name=l121 lab=RUN}
C {lab_pin.sym} 880 520 0 0 {name=l122 lab=LOWB}
C {lab_pin.sym} 920 490 0 1 {name=l123 lab=RUNP}
C {lab_pin.sym} 920 520 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 640 0 0 {name=MNN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 610 0 1 {name=l125 lab=RUN}
C {lab_pin.sym} 880 640 0 0 {name=l126 lab=SHDN}
C {lab_pin.sym} 920 670 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 920 640 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 610 0 1 {name=l129 lab=RUN}
C {lab_pin.sym} 1180 640 0 0 {name=l130 lab=LOWB}
C {lab_pin.sym} 1220 670 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1220 640 0 1 {name=l132 lab=VSS}
T {RUN is SHDN nor LOWB. Below the threshold PG is held at VDD, so the core, its tap switches and the error amplifier wake together once every switch can conduct.} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPE0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -170 0 1 {name=l133 lab=RTOP0}
C {lab_pin.sym} -20 -200 0 0 {name=l134 lab=SHDN}
C {lab_pin.sym} 20 -230 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPE1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -50 0 1 {name=l137 lab=RTOP}
C {lab_pin.sym} -20 -80 0 0 {name=l138 lab=FIRE_N}
C {lab_pin.sym} 20 -110 0 1 {name=l139 lab=RTOP0}
C {lab_pin.sym} 20 -80 0 1 {name=l140 lab=VDD}
T {two series switches, either one opens the replica} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RRA w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l141 lab=RTOP}
C {lab_pin.sym} 300 -170 0 1 {name=l142 lab=RMID}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=RRB w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -110 0 1 {name=l143 lab=RMID}
C {lab_pin.sym} 300 -50 0 1 {name=l144 lab=RSRC}
T {2 x 1u/77u, the PG unit degeneration, so the replica copies MP0} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPR l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 320 130 0 1 {name=l145 lab=PG}
C {lab_pin.sym} 280 100 0 0 {name=l146 lab=PG}
C {lab_pin.sym} 320 70 0 1 {name=l147 lab=RSRC}
C {lab_pin.sym} 320 100 0 1 {name=l148 lab=VDD}
T {PG unit replica, diode connected} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RLIM[19:0] w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l149 lab=PG,LIM[19:1]}
C {lab_pin.sym} 700 -70 0 1 {name=l150 lab=LIM[19:1],KNEE}
T {20 x 20 kOhm, about half a unit into the replica} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MNE0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 70 0 1 {name=l151 lab=KNEE}
C {lab_pin.sym} 680 100 0 0 {name=l152 lab=FIRE}
C {lab_pin.sym} 720 130 0 1 {name=l153 lab=SINK}
C {lab_pin.sym} 720 100 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 220 0 0 {name=MNE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 190 0 1 {name=l155 lab=SINK}
C {lab_pin.sym} 680 220 0 0 {name=l156 lab=RUN}
C {lab_pin.sym} 720 250 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l158 lab=VSS}
T {1u/0.45u switches, RLIM sets the current} 760 160 0 0 0.2 0.2 {}
