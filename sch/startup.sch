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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MPV1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 430 0 1 {name=l55 lab=V2}
C {lab_pin.sym} -20 400 0 0 {name=l56 lab=V2}
C {lab_pin.sym} 20 370 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=VDD}
T {PMOS diode, V2 follows VDD less one |Vtp|} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=MNV0A l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 610 0 1 {name=l59 lab=V2}
C {lab_pin.sym} -20 640 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 20 670 0 1 {name=l61 lab=V2MID}
C {lab_pin.sym} 20 640 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 760 0 0 {name=MNV0B l=100u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 730 0 1 {name=l63 lab=V2MID}
C {lab_pin.sym} -20 760 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 20 790 0 1 {name=l65 lab=V2LOW}
C {lab_pin.sym} 20 760 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 880 0 0 {name=MNVS0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 850 0 1 {name=l67 lab=V2LOW}
C {lab_pin.sym} -20 880 0 0 {name=l68 lab=SHDN_N}
C {lab_pin.sym} 20 910 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 20 880 0 1 {name=l70 lab=VSS}
T {two 0.5u/100u in series, under 1.5 uA at 3.6 V} 60 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 640 0 0 {name=MNV1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 610 0 1 {name=l71 lab=LOWSUP}
C {lab_pin.sym} 280 640 0 0 {name=l72 lab=V2}
C {lab_pin.sym} 320 670 0 1 {name=l73 lab=NV1}
C {lab_pin.sym} 320 640 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 760 0 0 {name=MNV2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 730 0 1 {name=l75 lab=NV1}
C {lab_pin.sym} 280 760 0 0 {name=l76 lab=NV1}
C {lab_pin.sym} 320 790 0 1 {name=l77 lab=NV2}
C {lab_pin.sym} 320 760 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 880 0 0 {name=MNVS1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 850 0 1 {name=l79 lab=NV2}
C {lab_pin.sym} 280 880 0 0 {name=l80 lab=SHDN_N}
C {lab_pin.sym} 320 910 0 1 {name=l81 lab=VSS}
C {lab_pin.sym} 320 880 0 1 {name=l82 lab=VSS}
T {2u/1u pair needs two Vtn on V2, so LOWSUP falls past |Vtp| + 2 Vtn (2.1 V tt, 1.6 V ff_hot, 2.4 V ss_cold)} 360 620 0 0 0.2 0.2 {}
T {The diode-connected MNV2 also starves this side in subthreshold, so LOWSUP stays high while VDD is below every threshold.} 360 740 0 0 0.2 0.2 {}
T {MNVS0 and MNVS1 cut both branches in shutdown} 360 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 760 0 0 {name=MNVH l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 730 0 1 {name=l83 lab=LOWSUP}
C {lab_pin.sym} 580 760 0 0 {name=l84 lab=RUN}
C {lab_pin.sym} 620 790 0 1 {name=l85 lab=NV2}
C {lab_pin.sym} 620 760 0 1 {name=l86 lab=VSS}
T {latches LOWSUP low once RUN rises, so RUN snaps instead of creeping up with a slow ramp, which stopped the solver} 660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPV3 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=LOWSUP}
C {lab_pin.sym} 280 400 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 320 370 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l90 lab=VDD}
T {weak pull-up, under 1 uA} 360 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 640 0 0 {name=MNSL l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 610 0 1 {name=l91 lab=SENSE}
C {lab_pin.sym} 580 640 0 0 {name=l92 lab=LOWSUP}
C {lab_pin.sym} 620 670 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 620 640 0 1 {name=l94 lab=VSS}
T {keeps the kick armed while the supply is low} 660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 400 0 0 {name=MPN0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 430 0 1 {name=l95 lab=RUNP}
C {lab_pin.sym} 880 400 0 0 {name=l96 lab=SHDN}
C {lab_pin.sym} 920 370 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 920 400 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 520 0 0 {name=MPN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 920 550 0 1 {name=l99 lab=RUN}
C {lab_pin.sym} 880 520 0 0 {name=l100 lab=LOWSUP}
C {lab_pin.sym} 920 490 0 1 {name=l101 lab=RUNP}
C {lab_pin.sym} 920 520 0 1 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 640 0 0 {name=MNN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 610 0 1 {name=l103 lab=RUN}
C {lab_pin.sym} 880 640 0 0 {name=l104 lab=SHDN}
C {lab_pin.sym} 920 670 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 920 640 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 640 0 0 {name=MNN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 610 0 1 {name=l107 lab=RUN}
C {lab_pin.sym} 1180 640 0 0 {name=l108 lab=LOWSUP}
C {lab_pin.sym} 1220 670 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1220 640 0 1 {name=l110 lab=VSS}
T {RUN is SHDN nor LOWSUP. Below the threshold PG is held at VDD, so the core, its tap switches and the error amplifier wake together once every switch can conduct.} 960 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPE0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -170 0 1 {name=l111 lab=RTOP0}
C {lab_pin.sym} -20 -200 0 0 {name=l112 lab=SHDN}
C {lab_pin.sym} 20 -230 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=MPE1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -50 0 1 {name=l115 lab=RTOP}
C {lab_pin.sym} -20 -80 0 0 {name=l116 lab=FIRE_N}
C {lab_pin.sym} 20 -110 0 1 {name=l117 lab=RTOP0}
C {lab_pin.sym} 20 -80 0 1 {name=l118 lab=VDD}
T {two series switches, either one opens the replica} 60 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RRA w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l119 lab=RTOP}
C {lab_pin.sym} 300 -170 0 1 {name=l120 lab=RMID}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=RRB w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -110 0 1 {name=l121 lab=RMID}
C {lab_pin.sym} 300 -50 0 1 {name=l122 lab=RSRC}
T {2 x 1u/77u, the PG unit degeneration, so the replica copies MP0} 340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPR l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 320 130 0 1 {name=l123 lab=PG}
C {lab_pin.sym} 280 100 0 0 {name=l124 lab=PG}
C {lab_pin.sym} 320 70 0 1 {name=l125 lab=RSRC}
C {lab_pin.sym} 320 100 0 1 {name=l126 lab=VDD}
T {PG unit replica, diode connected} 360 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -100 0 0 {name=RLIM[19:0] w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -130 0 1 {name=l127 lab=PG,LIM[19:1]}
C {lab_pin.sym} 700 -70 0 1 {name=l128 lab=LIM[19:1],KNEE}
T {20 x 20 kOhm, about half a unit into the replica} 740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MNE0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 70 0 1 {name=l129 lab=KNEE}
C {lab_pin.sym} 680 100 0 0 {name=l130 lab=FIRE}
C {lab_pin.sym} 720 130 0 1 {name=l131 lab=SINK}
C {lab_pin.sym} 720 100 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 220 0 0 {name=MNE1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 720 190 0 1 {name=l133 lab=SINK}
C {lab_pin.sym} 680 220 0 0 {name=l134 lab=RUN}
C {lab_pin.sym} 720 250 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 720 220 0 1 {name=l136 lab=VSS}
T {1u/0.45u switches, RLIM sets the current} 760 160 0 0 0.2 0.2 {}
