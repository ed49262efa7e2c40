v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/core.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=PC}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=T}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=A}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=B}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=VTAP}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=TRIM0}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=TRIM1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=TRIM2}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=TRIM3}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=TRIM4}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=RS0A[1:0] w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -870 0 1 {name=l2 lab=S0_MID}
C {sg13g2_pr/rppd.sym} 0 -780 0 0 {name=RS0B[1:0] w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -810 0 1 {name=l3 lab=S0_MID}
C {lab_pin.sym} 0 -750 0 1 {name=l4 lab=S0}
T {two PG units, 40 kOhm each, 0.4 V at 10 uA} 40 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -700 0 0 {name=MP0[1:0] l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 -670 0 1 {name=l5 lab=D0}
C {lab_pin.sym} -20 -700 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 -730 0 1 {name=l7 lab=S0}
C {lab_pin.sym} 20 -700 0 1 {name=l8 lab=VDD}
T {8u/2u, PG unit mirror} 60 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -580 0 0 {name=MC0[1:0] l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 -550 0 1 {name=l9 lab=T}
C {lab_pin.sym} -20 -580 0 0 {name=l10 lab=PC}
C {lab_pin.sym} 20 -610 0 1 {name=l11 lab=D0}
C {lab_pin.sym} 20 -580 0 1 {name=l12 lab=VDD}
T {8u/1u, PG unit cascode} 60 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R4AU[14:0] w=1u l=10.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 1 {name=l13 lab=XA,UA[14:1]}
C {lab_pin.sym} 400 -170 0 1 {name=l14 lab=UA[14:1],A}
C {sg13g2_pr/rppd.sym} 400 -500 0 0 {name=R4AT[66:0] w=4u l=1.41u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -530 0 1 {name=l15 lab=T,HA[13:1],TAP31,TAP30,TAP29,TAP28,TAP27,TAP26,TAP25,TAP24,TAP23,TAP22,TAP21,TAP20,TAP19,TAP18,TAP17,TAP16,TAP15,TAP14,TAP13,TAP12,TAP11,TAP10,TAP9,TAP8,TAP7,TAP6,TAP5,TAP4,TAP3,TAP2,TAP1,TAP0,LA[21:1]}
C {lab_pin.sym} 400 -470 0 1 {name=l16 lab=HA[13:1],TAP31,TAP30,TAP29,TAP28,TAP27,TAP26,TAP25,TAP24,TAP23,TAP22,TAP21,TAP20,TAP19,TAP18,TAP17,TAP16,TAP15,TAP14,TAP13,TAP12,TAP11,TAP10,TAP9,TAP8,TAP7,TAP6,TAP5,TAP4,TAP3,TAP2,TAP1,TAP0,LA[21:1],XA}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=R4BU[14:0] w=1u l=10.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l17 lab=XB,UB[14:1]}
C {lab_pin.sym} 800 -170 0 1 {name=l18 lab=UB[14:1],B}
C {sg13g2_pr/rppd.sym} 800 -500 0 0 {name=R4BT[66:0] w=4u l=1.41u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -530 0 1 {name=l19 lab=T,MB[66:1]}
C {lab_pin.sym} 800 -470 0 1 {name=l20 lab=MB[66:1],XB}
T {14 + 31 + 22 trim segments, 109 Ohm each} 440 -540 0 0 0.2 0.2 {}
T {15 units of 2.76 kOhm} 440 -240 0 0 0.2 0.2 {}
T {R4B copies R4A segment for segment} 840 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 100 0 0 {name=Q1[159:0] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 420 70 0 1 {name=l21 lab=A}
C {lab_pin.sym} 380 100 0 0 {name=l22 lab=A}
C {lab_pin.sym} 420 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l24 lab=VSS}
T {160 x Nx=1, one Is draw each} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 100 0 0 {name=Q2[159:0] model=npn13G2 spiceprefix=X Nx=8 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 820 70 0 1 {name=l25 lab=B}
C {lab_pin.sym} 780 100 0 0 {name=l26 lab=A}
C {lab_pin.sym} 820 130 0 1 {name=l27 lab=E2}
C {lab_pin.sym} 820 100 0 1 {name=l28 lab=VSS}
T {160 x Nx=8} 860 80 0 0 0.2 0.2 {}
T {selft=0 on every npn. Self-heating is below 10 mK at 60 nA a unit, and with it on the card stalls the transient near zero current.} 400 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R1[1:0] w=1u l=10.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l29 lab=E2,R1_MID}
C {lab_pin.sym} 800 330 0 1 {name=l30 lab=R1_MID,VSS}
T {two units, 5.5 kOhm, sets I from delta-Vbe} 840 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -900 0 0 {name=RSBA w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -930 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 1300 -870 0 1 {name=l32 lab=SB_MID}
C {sg13g2_pr/rppd.sym} 1300 -780 0 0 {name=RSBB w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -810 0 1 {name=l33 lab=SB_MID}
C {lab_pin.sym} 1300 -750 0 1 {name=l34 lab=SB}
T {2 x 1u/154u, 80 kOhm, half-unit degeneration} 1340 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -700 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1320 -670 0 1 {name=l35 lab=NB}
C {lab_pin.sym} 1280 -700 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 1320 -730 0 1 {name=l37 lab=SB}
C {lab_pin.sym} 1320 -700 0 1 {name=l38 lab=VDD}
T {half PG unit, 5 uA} 1360 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=MNB l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1320 -430 0 1 {name=l39 lab=NB}
C {lab_pin.sym} 1280 -400 0 0 {name=l40 lab=NB}
C {lab_pin.sym} 1320 -370 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1320 -400 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=MNC l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1620 -430 0 1 {name=l43 lab=PC}
C {lab_pin.sym} 1580 -400 0 0 {name=l44 lab=NB}
C {lab_pin.sym} 1620 -370 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1620 -400 0 1 {name=l46 lab=VSS}
T {copy of MNB, sinks the PC stack} 1640 -440 0 0 0.2 0.2 {}
T {8u/4u NMOS mirror, 1:1, low Vdsat keeps PC sink saturated hot} 1360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -900 0 0 {name=RSCA w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -930 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1600 -870 0 1 {name=l48 lab=SC_MID}
C {sg13g2_pr/rppd.sym} 1600 -780 0 0 {name=RSCB w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -810 0 1 {name=l49 lab=SC_MID}
C {lab_pin.sym} 1600 -750 0 1 {name=l50 lab=SC}
T {2 x 1u/154u, same as SB} 1640 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=MPC l=3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 -670 0 1 {name=l51 lab=PC}
C {lab_pin.sym} 1580 -700 0 0 {name=l52 lab=PC}
C {lab_pin.sym} 1620 -730 0 1 {name=l53 lab=SC}
C {lab_pin.sym} 1620 -700 0 1 {name=l54 lab=VDD}
T {1u/3u, sets mirror Vds about 0.5 V} 1660 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=MIP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 -670 0 1 {name=l55 lab=TRIM0_N}
C {lab_pin.sym} 1980 -700 0 0 {name=l56 lab=TRIM0}
C {lab_pin.sym} 2020 -730 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2020 -700 0 1 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -580 0 0 {name=MIN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -610 0 1 {name=l59 lab=TRIM0_N}
C {lab_pin.sym} 1980 -580 0 0 {name=l60 lab=TRIM0}
C {lab_pin.sym} 2020 -550 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2020 -580 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -700 0 0 {name=MIP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -670 0 1 {name=l63 lab=TRIM1_N}
C {lab_pin.sym} 2180 -700 0 0 {name=l64 lab=TRIM1}
C {lab_pin.sym} 2220 -730 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2220 -700 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -580 0 0 {name=MIN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2220 -610 0 1 {name=l67 lab=TRIM1_N}
C {lab_pin.sym} 2180 -580 0 0 {name=l68 lab=TRIM1}
C {lab_pin.sym} 2220 -550 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2220 -580 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=MIP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2420 -670 0 1 {name=l71 lab=TRIM2_N}
C {lab_pin.sym} 2380 -700 0 0 {name=l72 lab=TRIM2}
C {lab_pin.sym} 2420 -730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 2420 -700 0 1 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -580 0 0 {name=MIN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 -610 0 1 {name=l75 lab=TRIM2_N}
C {lab_pin.sym} 2380 -580 0 0 {name=l76 lab=TRIM2}
C {lab_pin.sym} 2420 -550 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2420 -580 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -700 0 0 {name=MIP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2620 -670 0 1 {name=l79 lab=TRIM3_N}
C {lab_pin.sym} 2580 -700 0 0 {name=l80 lab=TRIM3}
C {lab_pin.sym} 2620 -730 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2620 -700 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -580 0 0 {name=MIN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -610 0 1 {name=l83 lab=TRIM3_N}
C {lab_pin.sym} 2580 -580 0 0 {name=l84 lab=TRIM3}
C {lab_pin.sym} 2620 -550 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2620 -580 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -700 0 0 {name=MIP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2820 -670 0 1 {name=l87 lab=TRIM4_N}
C {lab_pin.sym} 2780 -700 0 0 {name=l88 lab=TRIM4}
C {lab_pin.sym} 2820 -730 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2820 -700 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -580 0 0 {name=MIN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 -610 0 1 {name=l91 lab=TRIM4_N}
C {lab_pin.sym} 2780 -580 0 0 {name=l92 lab=TRIM4}
C {lab_pin.sym} 2820 -550 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2820 -580 0 1 {name=l94 lab=VSS}
T {bit inverters, 2u and 1u at 0.45u} 2000 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MS0_0L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -230 0 1 {name=l95 lab=SEL0_0}
C {lab_pin.sym} 1980 -200 0 0 {name=l96 lab=TRIM0_N}
C {lab_pin.sym} 2020 -170 0 1 {name=l97 lab=TAP0}
C {lab_pin.sym} 2020 -200 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -130 0 0 {name=MS0_0H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -160 0 1 {name=l99 lab=SEL0_0}
C {lab_pin.sym} 1980 -130 0 0 {name=l100 lab=TRIM0}
C {lab_pin.sym} 2020 -100 0 1 {name=l101 lab=TAP1}
C {lab_pin.sym} 2020 -130 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -60 0 0 {name=MS0_1L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -90 0 1 {name=l103 lab=SEL0_1}
C {lab_pin.sym} 1980 -60 0 0 {name=l104 lab=TRIM0_N}
C {lab_pin.sym} 2020 -30 0 1 {name=l105 lab=TAP2}
C {lab_pin.sym} 2020 -60 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 10 0 0 {name=MS0_1H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -20 0 1 {name=l107 lab=SEL0_1}
C {lab_pin.sym} 1980 10 0 0 {name=l108 lab=TRIM0}
C {lab_pin.sym} 2020 40 0 1 {name=l109 lab=TAP3}
C {lab_pin.sym} 2020 10 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 80 0 0 {name=MS0_2L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 50 0 1 {name=l111 lab=SEL0_2}
C {lab_pin.sym} 1980 80 0 0 {name=l112 lab=TRIM0_N}
C {lab_pin.sym} 2020 110 0 1 {name=l113 lab=TAP4}
C {lab_pin.sym} 2020 80 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=MS0_2H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 120 0 1 {name=l115 lab=SEL0_2}
C {lab_pin.sym} 1980 150 0 0 {name=l116 lab=TRIM0}
C {lab_pin.sym} 2020 180 0 1 {name=l117 lab=TAP5}
C {lab_pin.sym} 2020 150 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 220 0 0 {name=MS0_3L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 190 0 1 {name=l119 lab=SEL0_3}
C {lab_pin.sym} 1980 220 0 0 {name=l120 lab=TRIM0_N}
C {lab_pin.sym} 2020 250 0 1 {name=l121 lab=TAP6}
C {lab_pin.sym} 2020 220 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 290 0 0 {name=MS0_3H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 260 0 1 {name=l123 lab=SEL0_3}
C {lab_pin.sym} 1980 290 0 0 {name=l124 lab=TRIM0}
C {lab_pin.sym} 2020 320 0 1 {name=l125 lab=TAP7}
C {lab_pin.sym} 2020 290 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 360 0 0 {name=MS0_4L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 330 0 1 {name=l127 lab=SEL0_4}
C {lab_pin.sym} 1980 360 0 0 {name=l128 lab=TRIM0_N}
C {lab_pin.sym} 2020 390 0 1 {name=l129 lab=TAP8}
C {lab_pin.sym} 2020 360 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 430 0 0 {name=MS0_4H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 400 0 1 {name=l131 lab=SEL0_4}
C {lab_pin.sym} 1980 430 0 0 {name=l132 lab=TRIM0}
C {lab_pin.sym} 2020 460 0 1 {name=l133 lab=TAP9}
C {lab_pin.sym} 2020 430 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 500 0 0 {name=MS0_5L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 470 0 1 {name=l135 lab=SEL0_5}
C {lab_pin.sym} 1980 500 0 0 {name=l136 lab=TRIM0_N}
C {lab_pin.sym} 2020 530 0 1 {name=l137 lab=TAP10}
C {lab_pin.sym} 2020 500 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 570 0 0 {name=MS0_5H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 540 0 1 {name=l139 lab=SEL0_5}
C {lab_pin.sym} 1980 570 0 0 {name=l140 lab=TRIM0}
C {lab_pin.sym} 2020 600 0 1 {name=l141 lab=TAP11}
C {lab_pin.sym} 2020 570 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=MS0_6L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 610 0 1 {name=l143 lab=SEL0_6}
C {lab_pin.sym} 1980 640 0 0 {name=l144 lab=TRIM0_N}
C {lab_pin.sym} 2020 670 0 1 {name=l145 lab=TAP12}
C {lab_pin.sym} 2020 640 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 710 0 0 {name=MS0_6H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 680 0 1 {name=l147 lab=SEL0_6}
C {lab_pin.sym} 1980 710 0 0 {name=l148 lab=TRIM0}
C {lab_pin.sym} 2020 740 0 1 {name=l149 lab=TAP13}
C {lab_pin.sym} 2020 710 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 780 0 0 {name=MS0_7L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 750 0 1 {name=l151 lab=SEL0_7}
C {lab_pin.sym} 1980 780 0 0 {name=l152 lab=TRIM0_N}
C {lab_pin.sym} 2020 810 0 1 {name=l153 lab=TAP14}
C {lab_pin.sym} 2020 780 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 850 0 0 {name=MS0_7H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 820 0 1 {name=l155 lab=SEL0_7}
C {lab_pin.sym} 1980 850 0 0 {name=l156 lab=TRIM0}
C {lab_pin.sym} 2020 880 0 1 {name=l157 lab=TAP15}
C {lab_pin.sym} 2020 850 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 920 0 0 {name=MS0_8L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 890 0 1 {name=l159 lab=SEL0_8}
C {lab_pin.sym} 1980 920 0 0 {name=l160 lab=TRIM0_N}
C {lab_pin.sym} 2020 950 0 1 {name=l161 lab=TAP16}
C {lab_pin.sym} 2020 920 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 990 0 0 {name=MS0_8H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 960 0 1 {name=l163 lab=SEL0_8}
C {lab_pin.sym} 1980 990 0 0 {name=l164 lab=TRIM0}
C {lab_pin.sym} 2020 1020 0 1 {name=l165 lab=TAP17}
C {lab_pin.sym} 2020 990 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1060 0 0 {name=MS0_9L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1030 0 1 {name=l167 lab=SEL0_9}
C {lab_pin.sym} 1980 1060 0 0 {name=l168 lab=TRIM0_N}
C {lab_pin.sym} 2020 1090 0 1 {name=l169 lab=TAP18}
C {lab_pin.sym} 2020 1060 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1130 0 0 {name=MS0_9H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1100 0 1 {name=l171 lab=SEL0_9}
C {lab_pin.sym} 1980 1130 0 0 {name=l172 lab=TRIM0}
C {lab_pin.sym} 2020 1160 0 1 {name=l173 lab=TAP19}
C {lab_pin.sym} 2020 1130 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MS0_10L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1170 0 1 {name=l175 lab=SEL0_10}
C {lab_pin.sym} 1980 1200 0 0 {name=l176 lab=TRIM0_N}
C {lab_pin.sym} 2020 1230 0 1 {name=l177 lab=TAP20}
C {lab_pin.sym} 2020 1200 0 1 {name=l178 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1270 0 0 {name=MS0_10H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1240 0 1 {name=l179 lab=SEL0_10}
C {lab_pin.sym} 1980 1270 0 0 {name=l180 lab=TRIM0}
C {lab_pin.sym} 2020 1300 0 1 {name=l181 lab=TAP21}
C {lab_pin.sym} 2020 1270 0 1 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1340 0 0 {name=MS0_11L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1310 0 1 {name=l183 lab=SEL0_11}
C {lab_pin.sym} 1980 1340 0 0 {name=l184 lab=TRIM0_N}
C {lab_pin.sym} 2020 1370 0 1 {name=l185 lab=TAP22}
C {lab_pin.sym} 2020 1340 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1410 0 0 {name=MS0_11H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1380 0 1 {name=l187 lab=SEL0_11}
C {lab_pin.sym} 1980 1410 0 0 {name=l188 lab=TRIM0}
C {lab_pin.sym} 2020 1440 0 1 {name=l189 lab=TAP23}
C {lab_pin.sym} 2020 1410 0 1 {name=l190 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1480 0 0 {name=MS0_12L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1450 0 1 {name=l191 lab=SEL0_12}
C {lab_pin.sym} 1980 1480 0 0 {name=l192 lab=TRIM0_N}
C {lab_pin.sym} 2020 1510 0 1 {name=l193 lab=TAP24}
C {lab_pin.sym} 2020 1480 0 1 {name=l194 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1550 0 0 {name=MS0_12H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1520 0 1 {name=l195 lab=SEL0_12}
C {lab_pin.sym} 1980 1550 0 0 {name=l196 lab=TRIM0}
C {lab_pin.sym} 2020 1580 0 1 {name=l197 lab=TAP25}
C {lab_pin.sym} 2020 1550 0 1 {name=l198 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1620 0 0 {name=MS0_13L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1590 0 1 {name=l199 lab=SEL0_13}
C {lab_pin.sym} 1980 1620 0 0 {name=l200 lab=TRIM0_N}
C {lab_pin.sym} 2020 1650 0 1 {name=l201 lab=TAP26}
C {lab_pin.sym} 2020 1620 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1690 0 0 {name=MS0_13H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1660 0 1 {name=l203 lab=SEL0_13}
C {lab_pin.sym} 1980 1690 0 0 {name=l204 lab=TRIM0}
C {lab_pin.sym} 2020 1720 0 1 {name=l205 lab=TAP27}
C {lab_pin.sym} 2020 1690 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1760 0 0 {name=MS0_14L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1730 0 1 {name=l207 lab=SEL0_14}
C {lab_pin.sym} 1980 1760 0 0 {name=l208 lab=TRIM0_N}
C {lab_pin.sym} 2020 1790 0 1 {name=l209 lab=TAP28}
C {lab_pin.sym} 2020 1760 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1830 0 0 {name=MS0_14H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1800 0 1 {name=l211 lab=SEL0_14}
C {lab_pin.sym} 1980 1830 0 0 {name=l212 lab=TRIM0}
C {lab_pin.sym} 2020 1860 0 1 {name=l213 lab=TAP29}
C {lab_pin.sym} 2020 1830 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1900 0 0 {name=MS0_15L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1870 0 1 {name=l215 lab=SEL0_15}
C {lab_pin.sym} 1980 1900 0 0 {name=l216 lab=TRIM0_N}
C {lab_pin.sym} 2020 1930 0 1 {name=l217 lab=TAP30}
C {lab_pin.sym} 2020 1900 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1970 0 0 {name=MS0_15H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1940 0 1 {name=l219 lab=SEL0_15}
C {lab_pin.sym} 1980 1970 0 0 {name=l220 lab=TRIM0}
C {lab_pin.sym} 2020 2000 0 1 {name=l221 lab=TAP31}
C {lab_pin.sym} 2020 1970 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=MS1_0L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -230 0 1 {name=l223 lab=SEL1_0}
C {lab_pin.sym} 2280 -200 0 0 {name=l224 lab=TRIM1_N}
C {lab_pin.sym} 2320 -170 0 1 {name=l225 lab=SEL0_0}
C {lab_pin.sym} 2320 -200 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -130 0 0 {name=MS1_0H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -160 0 1 {name=l227 lab=SEL1_0}
C {lab_pin.sym} 2280 -130 0 0 {name=l228 lab=TRIM1}
C {lab_pin.sym} 2320 -100 0 1 {name=l229 lab=SEL0_1}
C {lab_pin.sym} 2320 -130 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -60 0 0 {name=MS1_1L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -90 0 1 {name=l231 lab=SEL1_1}
C {lab_pin.sym} 2280 -60 0 0 {name=l232 lab=TRIM1_N}
C {lab_pin.sym} 2320 -30 0 1 {name=l233 lab=SEL0_2}
C {lab_pin.sym} 2320 -60 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 10 0 0 {name=MS1_1H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 -20 0 1 {name=l235 lab=SEL1_1}
C {lab_pin.sym} 2280 10 0 0 {name=l236 lab=TRIM1}
C {lab_pin.sym} 2320 40 0 1 {name=l237 lab=SEL0_3}
C {lab_pin.sym} 2320 10 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 80 0 0 {name=MS1_2L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 50 0 1 {name=l239 lab=SEL1_2}
C {lab_pin.sym} 2280 80 0 0 {name=l240 lab=TRIM1_N}
C {lab_pin.sym} 2320 110 0 1 {name=l241 lab=SEL0_4}
C {lab_pin.sym} 2320 80 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 150 0 0 {name=MS1_2H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 120 0 1 {name=l243 lab=SEL1_2}
C {lab_pin.sym} 2280 150 0 0 {name=l244 lab=TRIM1}
C {lab_pin.sym} 2320 180 0 1 {name=l245 lab=SEL0_5}
C {lab_pin.sym} 2320 150 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 220 0 0 {name=MS1_3L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 190 0 1 {name=l247 lab=SEL1_3}
C {lab_pin.sym} 2280 220 0 0 {name=l248 lab=TRIM1_N}
C {lab_pin.sym} 2320 250 0 1 {name=l249 lab=SEL0_6}
C {lab_pin.sym} 2320 220 0 1 {name=l250 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 290 0 0 {name=MS1_3H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 260 0 1 {name=l251 lab=SEL1_3}
C {lab_pin.sym} 2280 290 0 0 {name=l252 lab=TRIM1}
C {lab_pin.sym} 2320 320 0 1 {name=l253 lab=SEL0_7}
C {lab_pin.sym} 2320 290 0 1 {name=l254 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 360 0 0 {name=MS1_4L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 330 0 1 {name=l255 lab=SEL1_4}
C {lab_pin.sym} 2280 360 0 0 {name=l256 lab=TRIM1_N}
C {lab_pin.sym} 2320 390 0 1 {name=l257 lab=SEL0_8}
C {lab_pin.sym} 2320 360 0 1 {name=l258 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 430 0 0 {name=MS1_4H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 400 0 1 {name=l259 lab=SEL1_4}
C {lab_pin.sym} 2280 430 0 0 {name=l260 lab=TRIM1}
C {lab_pin.sym} 2320 460 0 1 {name=l261 lab=SEL0_9}
C {lab_pin.sym} 2320 430 0 1 {name=l262 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 500 0 0 {name=MS1_5L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 470 0 1 {name=l263 lab=SEL1_5}
C {lab_pin.sym} 2280 500 0 0 {name=l264 lab=TRIM1_N}
C {lab_pin.sym} 2320 530 0 1 {name=l265 lab=SEL0_10}
C {lab_pin.sym} 2320 500 0 1 {name=l266 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 570 0 0 {name=MS1_5H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 540 0 1 {name=l267 lab=SEL1_5}
C {lab_pin.sym} 2280 570 0 0 {name=l268 lab=TRIM1}
C {lab_pin.sym} 2320 600 0 1 {name=l269 lab=SEL0_11}
C {lab_pin.sym} 2320 570 0 1 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 640 0 0 {name=MS1_6L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 610 0 1 {name=l271 lab=SEL1_6}
C {lab_pin.sym} 2280 640 0 0 {name=l272 lab=TRIM1_N}
C {lab_pin.sym} 2320 670 0 1 {name=l273 lab=SEL0_12}
C {lab_pin.sym} 2320 640 0 1 {name=l274 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 710 0 0 {name=MS1_6H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 680 0 1 {name=l275 lab=SEL1_6}
C {lab_pin.sym} 2280 710 0 0 {name=l276 lab=TRIM1}
C {lab_pin.sym} 2320 740 0 1 {name=l277 lab=SEL0_13}
C {lab_pin.sym} 2320 710 0 1 {name=l278 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 780 0 0 {name=MS1_7L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 750 0 1 {name=l279 lab=SEL1_7}
C {lab_pin.sym} 2280 780 0 0 {name=l280 lab=TRIM1_N}
C {lab_pin.sym} 2320 810 0 1 {name=l281 lab=SEL0_14}
C {lab_pin.sym} 2320 780 0 1 {name=l282 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 850 0 0 {name=MS1_7H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 820 0 1 {name=l283 lab=SEL1_7}
C {lab_pin.sym} 2280 850 0 0 {name=l284 lab=TRIM1}
C {lab_pin.sym} 2320 880 0 1 {name=l285 lab=SEL0_15}
C {lab_pin.sym} 2320 850 0 1 {name=l286 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -200 0 0 {name=MS2_0L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -230 0 1 {name=l287 lab=SEL2_0}
C {lab_pin.sym} 2580 -200 0 0 {name=l288 lab=TRIM2_N}
C {lab_pin.sym} 2620 -170 0 1 {name=l289 lab=SEL1_0}
C {lab_pin.sym} 2620 -200 0 1 {name=l290 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -130 0 0 {name=MS2_0H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -160 0 1 {name=l291 lab=SEL2_0}
C {lab_pin.sym} 2580 -130 0 0 {name=l292 lab=TRIM2}
C {lab_pin.sym} 2620 -100 0 1 {name=l293 lab=SEL1_1}
C {lab_pin.sym} 2620 -130 0 1 {name=l294 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -60 0 0 {name=MS2_1L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -90 0 1 {name=l295 lab=SEL2_1}
C {lab_pin.sym} 2580 -60 0 0 {name=l296 lab=TRIM2_N}
C {lab_pin.sym} 2620 -30 0 1 {name=l297 lab=SEL1_2}
C {lab_pin.sym} 2620 -60 0 1 {name=l298 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 10 0 0 {name=MS2_1H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -20 0 1 {name=l299 lab=SEL2_1}
C {lab_pin.sym} 2580 10 0 0 {name=l300 lab=TRIM2}
C {lab_pin.sym} 2620 40 0 1 {name=l301 lab=SEL1_3}
C {lab_pin.sym} 2620 10 0 1 {name=l302 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 80 0 0 {name=MS2_2L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 50 0 1 {name=l303 lab=SEL2_2}
C {lab_pin.sym} 2580 80 0 0 {name=l304 lab=TRIM2_N}
C {lab_pin.sym} 2620 110 0 1 {name=l305 lab=SEL1_4}
C {lab_pin.sym} 2620 80 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 150 0 0 {name=MS2_2H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 120 0 1 {name=l307 lab=SEL2_2}
C {lab_pin.sym} 2580 150 0 0 {name=l308 lab=TRIM2}
C {lab_pin.sym} 2620 180 0 1 {name=l309 lab=SEL1_5}
C {lab_pin.sym} 2620 150 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 220 0 0 {name=MS2_3L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 190 0 1 {name=l311 lab=SEL2_3}
C {lab_pin.sym} 2580 220 0 0 {name=l312 lab=TRIM2_N}
C {lab_pin.sym} 2620 250 0 1 {name=l313 lab=SEL1_6}
C {lab_pin.sym} 2620 220 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 290 0 0 {name=MS2_3H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 260 0 1 {name=l315 lab=SEL2_3}
C {lab_pin.sym} 2580 290 0 0 {name=l316 lab=TRIM2}
C {lab_pin.sym} 2620 320 0 1 {name=l317 lab=SEL1_7}
C {lab_pin.sym} 2620 290 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -200 0 0 {name=MS3_0L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -230 0 1 {name=l319 lab=SEL3_0}
C {lab_pin.sym} 2880 -200 0 0 {name=l320 lab=TRIM3_N}
C {lab_pin.sym} 2920 -170 0 1 {name=l321 lab=SEL2_0}
C {lab_pin.sym} 2920 -200 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -130 0 0 {name=MS3_0H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -160 0 1 {name=l323 lab=SEL3_0}
C {lab_pin.sym} 2880 -130 0 0 {name=l324 lab=TRIM3}
C {lab_pin.sym} 2920 -100 0 1 {name=l325 lab=SEL2_1}
C {lab_pin.sym} 2920 -130 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 -60 0 0 {name=MS3_1L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -90 0 1 {name=l327 lab=SEL3_1}
C {lab_pin.sym} 2880 -60 0 0 {name=l328 lab=TRIM3_N}
C {lab_pin.sym} 2920 -30 0 1 {name=l329 lab=SEL2_2}
C {lab_pin.sym} 2920 -60 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 10 0 0 {name=MS3_1H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2920 -20 0 1 {name=l331 lab=SEL3_1}
C {lab_pin.sym} 2880 10 0 0 {name=l332 lab=TRIM3}
C {lab_pin.sym} 2920 40 0 1 {name=l333 lab=SEL2_3}
C {lab_pin.sym} 2920 10 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -200 0 0 {name=MS4_0L l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 -230 0 1 {name=l335 lab=VTAP}
C {lab_pin.sym} 3180 -200 0 0 {name=l336 lab=TRIM4_N}
C {lab_pin.sym} 3220 -170 0 1 {name=l337 lab=SEL3_0}
C {lab_pin.sym} 3220 -200 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -130 0 0 {name=MS4_0H l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 -160 0 1 {name=l339 lab=VTAP}
C {lab_pin.sym} 3180 -130 0 0 {name=l340 lab=TRIM4}
C {lab_pin.sym} 3220 -100 0 1 {name=l341 lab=SEL3_1}
C {lab_pin.sym} 3220 -130 0 1 {name=l342 lab=VSS}
T {pass pairs 1u/0.45u, gates only on VTAP so no DC in any switch} 2000 -260 0 0 0.2 0.2 {}
