v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/erramp.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=INM}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=PG}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=PC}
T {TAIL AND BIAS} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -200 0 0 {name=RPTAIL0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -170 0 1 {name=l2 lab=RPTAIL_1}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=RPTAIL1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -230 0 1 {name=l3 lab=RPTAIL_1}
C {lab_pin.sym} -40 -170 0 1 {name=l4 lab=RPTAIL_2}
C {sg13g2_pr/rppd.sym} 40 -200 0 0 {name=RPTAIL2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 -230 0 1 {name=l5 lab=RPTAIL_2}
C {lab_pin.sym} 40 -170 0 1 {name=l6 lab=RPTAIL_3}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RPTAIL3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 -230 0 1 {name=l7 lab=RPTAIL_3}
C {lab_pin.sym} 120 -170 0 1 {name=l8 lab=RPTAIL_4}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RPTAIL4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 1 {name=l9 lab=RPTAIL_4}
C {lab_pin.sym} 200 -170 0 1 {name=l10 lab=RPTAIL_5}
C {sg13g2_pr/rppd.sym} 280 -200 0 0 {name=RPTAIL5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 -230 0 1 {name=l11 lab=RPTAIL_5}
C {lab_pin.sym} 280 -170 0 1 {name=l12 lab=RPTAIL_6}
C {sg13g2_pr/rppd.sym} 360 -200 0 0 {name=RPTAIL6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 -230 0 1 {name=l13 lab=RPTAIL_6}
C {lab_pin.sym} 360 -170 0 1 {name=l14 lab=RPTAIL_7}
C {sg13g2_pr/rppd.sym} 440 -200 0 0 {name=RPTAIL7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 -230 0 1 {name=l15 lab=RPTAIL_7}
C {lab_pin.sym} 440 -170 0 1 {name=l16 lab=SPTAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPTAIL l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l19 lab=SPTAIL}
C {lab_pin.sym} 20 0 0 1 {name=l20 lab=VDD}
T {quarter PG unit, 2.5 uA tail} 50 -50 0 0 0.2 0.2 {}
T {8 x 1u/77u, 160 kOhm, quarter-unit degeneration} -80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RPNB0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 480 -170 0 1 {name=l22 lab=RPNB_1}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=RPNB1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 1 {name=l23 lab=RPNB_1}
C {lab_pin.sym} 560 -170 0 1 {name=l24 lab=RPNB_2}
C {sg13g2_pr/rppd.sym} 640 -200 0 0 {name=RPNB2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -230 0 1 {name=l25 lab=RPNB_2}
C {lab_pin.sym} 640 -170 0 1 {name=l26 lab=RPNB_3}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RPNB3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -230 0 1 {name=l27 lab=RPNB_3}
C {lab_pin.sym} 720 -170 0 1 {name=l28 lab=RPNB_4}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RPNB4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 1 {name=l29 lab=RPNB_4}
C {lab_pin.sym} 800 -170 0 1 {name=l30 lab=RPNB_5}
C {sg13g2_pr/rppd.sym} 880 -200 0 0 {name=RPNB5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -230 0 1 {name=l31 lab=RPNB_5}
C {lab_pin.sym} 880 -170 0 1 {name=l32 lab=RPNB_6}
C {sg13g2_pr/rppd.sym} 960 -200 0 0 {name=RPNB6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -230 0 1 {name=l33 lab=RPNB_6}
C {lab_pin.sym} 960 -170 0 1 {name=l34 lab=RPNB_7}
C {sg13g2_pr/rppd.sym} 1040 -200 0 0 {name=RPNB7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -230 0 1 {name=l35 lab=RPNB_7}
C {lab_pin.sym} 1040 -170 0 1 {name=l36 lab=SPNB}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPNB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=NBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=PG}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=SPNB}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=VDD}
T {quarter PG unit, sink bias} 650 -50 0 0 0.2 0.2 {}
T {8 x 1u/77u, 160 kOhm, quarter-unit degeneration} 520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -200 0 0 {name=RPNC0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1080 -170 0 1 {name=l42 lab=RPNC_1}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=RPNC1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l43 lab=RPNC_1}
C {lab_pin.sym} 1160 -170 0 1 {name=l44 lab=RPNC_2}
C {sg13g2_pr/rppd.sym} 1240 -200 0 0 {name=RPNC2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -230 0 1 {name=l45 lab=RPNC_2}
C {lab_pin.sym} 1240 -170 0 1 {name=l46 lab=RPNC_3}
C {sg13g2_pr/rppd.sym} 1320 -200 0 0 {name=RPNC3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 -230 0 1 {name=l47 lab=RPNC_3}
C {lab_pin.sym} 1320 -170 0 1 {name=l48 lab=RPNC_4}
C {sg13g2_pr/rppd.sym} 1400 -200 0 0 {name=RPNC4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l49 lab=RPNC_4}
C {lab_pin.sym} 1400 -170 0 1 {name=l50 lab=RPNC_5}
C {sg13g2_pr/rppd.sym} 1480 -200 0 0 {name=RPNC5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -230 0 1 {name=l51 lab=RPNC_5}
C {lab_pin.sym} 1480 -170 0 1 {name=l52 lab=RPNC_6}
C {sg13g2_pr/rppd.sym} 1560 -200 0 0 {name=RPNC6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 -230 0 1 {name=l53 lab=RPNC_6}
C {lab_pin.sym} 1560 -170 0 1 {name=l54 lab=RPNC_7}
C {sg13g2_pr/rppd.sym} 1640 -200 0 0 {name=RPNC7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -230 0 1 {name=l55 lab=RPNC_7}
C {lab_pin.sym} 1640 -170 0 1 {name=l56 lab=SPNC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPNC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 30 0 1 {name=l57 lab=NCASC}
C {lab_pin.sym} 1180 0 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 1220 -30 0 1 {name=l59 lab=SPNC}
C {lab_pin.sym} 1220 0 0 1 {name=l60 lab=VDD}
T {quarter PG unit, cascode bias} 1250 -50 0 0 0.2 0.2 {}
T {8 x 1u/77u, 160 kOhm, quarter-unit degeneration} 1120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNB l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 370 0 1 {name=l61 lab=NBIAS}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=NBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l63 lab=SNB}
C {lab_pin.sym} 620 400 0 1 {name=l64 lab=VSS}
T {16u/16u, copy of a fold sink} 650 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 550 0 0 {name=RNB0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 0 1 {name=l65 lab=SNB}
C {lab_pin.sym} 500 580 0 1 {name=l66 lab=RNB_1}
C {sg13g2_pr/rppd.sym} 580 550 0 0 {name=RNB1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 520 0 1 {name=l67 lab=RNB_1}
C {lab_pin.sym} 580 580 0 1 {name=l68 lab=RNB_2}
C {sg13g2_pr/rppd.sym} 660 550 0 0 {name=RNB2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 520 0 1 {name=l69 lab=RNB_2}
C {lab_pin.sym} 660 580 0 1 {name=l70 lab=RNB_3}
C {sg13g2_pr/rppd.sym} 740 550 0 0 {name=RNB3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 520 0 1 {name=l71 lab=RNB_3}
C {lab_pin.sym} 740 580 0 1 {name=l72 lab=VSS}
T {80 kOhm, as under the fold sinks} 500 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNC l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1220 370 0 1 {name=l73 lab=NCASC}
C {lab_pin.sym} 1180 400 0 0 {name=l74 lab=NCASC}
C {lab_pin.sym} 1220 430 0 1 {name=l75 lab=SNC}
C {lab_pin.sym} 1220 400 0 1 {name=l76 lab=VSS}
T {8u/8u, a cascode at twice its current} 1250 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 550 0 0 {name=RNC0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 520 0 1 {name=l77 lab=SNC}
C {lab_pin.sym} 1100 580 0 1 {name=l78 lab=RNC_1}
C {sg13g2_pr/rppd.sym} 1180 550 0 0 {name=RNC1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 520 0 1 {name=l79 lab=RNC_1}
C {lab_pin.sym} 1180 580 0 1 {name=l80 lab=RNC_2}
C {sg13g2_pr/rppd.sym} 1260 550 0 0 {name=RNC2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 520 0 1 {name=l81 lab=RNC_2}
C {lab_pin.sym} 1260 580 0 1 {name=l82 lab=RNC_3}
C {sg13g2_pr/rppd.sym} 1340 550 0 0 {name=RNC3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1340 520 0 1 {name=l83 lab=RNC_3}
C {lab_pin.sym} 1340 580 0 1 {name=l84 lab=RNC_4}
C {sg13g2_pr/rppd.sym} 1420 550 0 0 {name=RNC4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 520 0 1 {name=l85 lab=RNC_4}
C {lab_pin.sym} 1420 580 0 1 {name=l86 lab=RNC_5}
C {sg13g2_pr/rppd.sym} 1500 550 0 0 {name=RNC5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 520 0 1 {name=l87 lab=RNC_5}
C {lab_pin.sym} 1500 580 0 1 {name=l88 lab=RNC_6}
C {sg13g2_pr/rppd.sym} 1580 550 0 0 {name=RNC6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1580 520 0 1 {name=l89 lab=RNC_6}
C {lab_pin.sym} 1580 580 0 1 {name=l90 lab=RNC_7}
C {sg13g2_pr/rppd.sym} 1660 550 0 0 {name=RNC7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1660 520 0 1 {name=l91 lab=RNC_7}
C {lab_pin.sym} 1660 580 0 1 {name=l92 lab=RNC_8}
C {sg13g2_pr/rppd.sym} 1740 550 0 0 {name=RNC8 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1740 520 0 1 {name=l93 lab=RNC_8}
C {lab_pin.sym} 1740 580 0 1 {name=l94 lab=RNC_9}
C {sg13g2_pr/rppd.sym} 1820 550 0 0 {name=RNC9 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1820 520 0 1 {name=l95 lab=RNC_9}
C {lab_pin.sym} 1820 580 0 1 {name=l96 lab=VSS}
T {200 kOhm, fold nodes at 0.44 to 0.76 V. Sinks keep 90 mV past vdsat cold, the pair 84 mV at 0.43 V inputs hot.} 1100 600 0 0 0.2 0.2 {}
T {INPUT PAIR} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MINP[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 1030 0 1 {name=l97 lab=FOLDP}
C {lab_pin.sym} -20 1000 0 0 {name=l98 lab=INP}
C {lab_pin.sym} 20 970 0 1 {name=l99 lab=TAIL}
C {lab_pin.sym} 20 1000 0 1 {name=l100 lab=TAIL}
T {4x 20u/10u a side, sized for flicker. N-well on TAIL removes the body effect.} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MINM[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 620 1030 0 1 {name=l101 lab=FOLDM}
C {lab_pin.sym} 580 1000 0 0 {name=l102 lab=INM}
C {lab_pin.sym} 620 970 0 1 {name=l103 lab=TAIL}
C {lab_pin.sym} 620 1000 0 1 {name=l104 lab=TAIL}
T {matches MINP} 650 950 0 0 0.2 0.2 {}
T {FOLD SINKS} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MSINKP l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l105 lab=FOLDP}
C {lab_pin.sym} -20 1400 0 0 {name=l106 lab=NBIAS}
C {lab_pin.sym} 20 1430 0 1 {name=l107 lab=SSINKP}
C {lab_pin.sym} 20 1400 0 1 {name=l108 lab=VSS}
T {16u/16u, low overdrive. 80 kOhm below cuts sink noise.} 50 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 1550 0 0 {name=RSINKP0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1520 0 1 {name=l109 lab=SSINKP}
C {lab_pin.sym} -100 1580 0 1 {name=l110 lab=RSINKP_1}
C {sg13g2_pr/rppd.sym} -20 1550 0 0 {name=RSINKP1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 1520 0 1 {name=l111 lab=RSINKP_1}
C {lab_pin.sym} -20 1580 0 1 {name=l112 lab=RSINKP_2}
C {sg13g2_pr/rppd.sym} 60 1550 0 0 {name=RSINKP2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 1520 0 1 {name=l113 lab=RSINKP_2}
C {lab_pin.sym} 60 1580 0 1 {name=l114 lab=RSINKP_3}
C {sg13g2_pr/rppd.sym} 140 1550 0 0 {name=RSINKP3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 1520 0 1 {name=l115 lab=RSINKP_3}
C {lab_pin.sym} 140 1580 0 1 {name=l116 lab=VSS}
T {4 x 1u/77u, 80 kOhm} -100 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MSINKM l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 1370 0 1 {name=l117 lab=FOLDM}
C {lab_pin.sym} 580 1400 0 0 {name=l118 lab=NBIAS}
C {lab_pin.sym} 620 1430 0 1 {name=l119 lab=SSINKM}
C {lab_pin.sym} 620 1400 0 1 {name=l120 lab=VSS}
T {matches MSINKP} 650 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1550 0 0 {name=RSINKM0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1520 0 1 {name=l121 lab=SSINKM}
C {lab_pin.sym} 500 1580 0 1 {name=l122 lab=RSINKM_1}
C {sg13g2_pr/rppd.sym} 580 1550 0 0 {name=RSINKM1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1520 0 1 {name=l123 lab=RSINKM_1}
C {lab_pin.sym} 580 1580 0 1 {name=l124 lab=RSINKM_2}
C {sg13g2_pr/rppd.sym} 660 1550 0 0 {name=RSINKM2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1520 0 1 {name=l125 lab=RSINKM_2}
C {lab_pin.sym} 660 1580 0 1 {name=l126 lab=RSINKM_3}
C {sg13g2_pr/rppd.sym} 740 1550 0 0 {name=RSINKM3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1520 0 1 {name=l127 lab=RSINKM_3}
C {lab_pin.sym} 740 1580 0 1 {name=l128 lab=VSS}
T {as RSINKP} 500 1600 0 0 0.2 0.2 {}
T {NMOS CASCODES} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MCASP l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1970 0 1 {name=l129 lab=MIRROR}
C {lab_pin.sym} -20 2000 0 0 {name=l130 lab=NCASC}
C {lab_pin.sym} 20 2030 0 1 {name=l131 lab=FOLDP}
C {lab_pin.sym} 20 2000 0 1 {name=l132 lab=VSS}
T {8u/8u, long to keep cascode flicker low} 50 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MCASM l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 1970 0 1 {name=l133 lab=PG}
C {lab_pin.sym} 580 2000 0 0 {name=l134 lab=NCASC}
C {lab_pin.sym} 620 2030 0 1 {name=l135 lab=FOLDM}
C {lab_pin.sym} 620 2000 0 1 {name=l136 lab=VSS}
T {matches MCASP} 650 1950 0 0 0.2 0.2 {}
T {PMOS MIRROR} -400 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 2400 0 0 {name=RMIRP0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 2370 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -100 2430 0 1 {name=l138 lab=RMIRP_1}
C {sg13g2_pr/rppd.sym} -20 2400 0 0 {name=RMIRP1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 2370 0 1 {name=l139 lab=RMIRP_1}
C {lab_pin.sym} -20 2430 0 1 {name=l140 lab=RMIRP_2}
C {sg13g2_pr/rppd.sym} 60 2400 0 0 {name=RMIRP2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 2370 0 1 {name=l141 lab=RMIRP_2}
C {lab_pin.sym} 60 2430 0 1 {name=l142 lab=RMIRP_3}
C {sg13g2_pr/rppd.sym} 140 2400 0 0 {name=RMIRP3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 2370 0 1 {name=l143 lab=RMIRP_3}
C {lab_pin.sym} 140 2430 0 1 {name=l144 lab=RMIRP_4}
C {sg13g2_pr/rppd.sym} 220 2400 0 0 {name=RMIRP4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2370 0 1 {name=l145 lab=RMIRP_4}
C {lab_pin.sym} 220 2430 0 1 {name=l146 lab=RMIRP_5}
C {sg13g2_pr/rppd.sym} 300 2400 0 0 {name=RMIRP5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2370 0 1 {name=l147 lab=RMIRP_5}
C {lab_pin.sym} 300 2430 0 1 {name=l148 lab=RMIRP_6}
C {sg13g2_pr/rppd.sym} 380 2400 0 0 {name=RMIRP6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 380 2370 0 1 {name=l149 lab=RMIRP_6}
C {lab_pin.sym} 380 2430 0 1 {name=l150 lab=RMIRP_7}
C {sg13g2_pr/rppd.sym} 460 2400 0 0 {name=RMIRP7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 2370 0 1 {name=l151 lab=RMIRP_7}
C {lab_pin.sym} 460 2430 0 1 {name=l152 lab=RMIRP_8}
C {sg13g2_pr/rppd.sym} 540 2400 0 0 {name=RMIRP8 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2370 0 1 {name=l153 lab=RMIRP_8}
C {lab_pin.sym} 540 2430 0 1 {name=l154 lab=RMIRP_9}
C {sg13g2_pr/rppd.sym} 620 2400 0 0 {name=RMIRP9 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 2370 0 1 {name=l155 lab=RMIRP_9}
C {lab_pin.sym} 620 2430 0 1 {name=l156 lab=RMIRP_10}
C {sg13g2_pr/rppd.sym} 700 2400 0 0 {name=RMIRP10 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 2370 0 1 {name=l157 lab=RMIRP_10}
C {lab_pin.sym} 700 2430 0 1 {name=l158 lab=RMIRP_11}
C {sg13g2_pr/rppd.sym} 780 2400 0 0 {name=RMIRP11 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 2370 0 1 {name=l159 lab=RMIRP_11}
C {lab_pin.sym} 780 2430 0 1 {name=l160 lab=SMIRP}
T {240 kOhm, 0.3 V at 1.25 uA for low mirror noise and offset} -100 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MMIRP l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 2630 0 1 {name=l161 lab=CMIRP}
C {lab_pin.sym} -20 2600 0 0 {name=l162 lab=MIRROR}
C {lab_pin.sym} 20 2570 0 1 {name=l163 lab=SMIRP}
C {lab_pin.sym} 20 2600 0 1 {name=l164 lab=VDD}
T {8u/16u for matching} 50 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MPCP l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 2830 0 1 {name=l165 lab=MIRROR}
C {lab_pin.sym} -20 2800 0 0 {name=l166 lab=PC}
C {lab_pin.sym} 20 2770 0 1 {name=l167 lab=CMIRP}
C {lab_pin.sym} 20 2800 0 1 {name=l168 lab=VDD}
T {2u/8u, inverted like MPC so its Vsg follows PC over 0.28 to 1.67 V. Wider than W/L 0.25, the .op fails at ss_cold.} 50 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RMIRM0 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2370 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 500 2430 0 1 {name=l170 lab=RMIRM_1}
C {sg13g2_pr/rppd.sym} 580 2400 0 0 {name=RMIRM1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 2370 0 1 {name=l171 lab=RMIRM_1}
C {lab_pin.sym} 580 2430 0 1 {name=l172 lab=RMIRM_2}
C {sg13g2_pr/rppd.sym} 660 2400 0 0 {name=RMIRM2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2370 0 1 {name=l173 lab=RMIRM_2}
C {lab_pin.sym} 660 2430 0 1 {name=l174 lab=RMIRM_3}
C {sg13g2_pr/rppd.sym} 740 2400 0 0 {name=RMIRM3 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 2370 0 1 {name=l175 lab=RMIRM_3}
C {lab_pin.sym} 740 2430 0 1 {name=l176 lab=RMIRM_4}
C {sg13g2_pr/rppd.sym} 820 2400 0 0 {name=RMIRM4 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 2370 0 1 {name=l177 lab=RMIRM_4}
C {lab_pin.sym} 820 2430 0 1 {name=l178 lab=RMIRM_5}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RMIRM5 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 2370 0 1 {name=l179 lab=RMIRM_5}
C {lab_pin.sym} 900 2430 0 1 {name=l180 lab=RMIRM_6}
C {sg13g2_pr/rppd.sym} 980 2400 0 0 {name=RMIRM6 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 2370 0 1 {name=l181 lab=RMIRM_6}
C {lab_pin.sym} 980 2430 0 1 {name=l182 lab=RMIRM_7}
C {sg13g2_pr/rppd.sym} 1060 2400 0 0 {name=RMIRM7 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1060 2370 0 1 {name=l183 lab=RMIRM_7}
C {lab_pin.sym} 1060 2430 0 1 {name=l184 lab=RMIRM_8}
C {sg13g2_pr/rppd.sym} 1140 2400 0 0 {name=RMIRM8 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1140 2370 0 1 {name=l185 lab=RMIRM_8}
C {lab_pin.sym} 1140 2430 0 1 {name=l186 lab=RMIRM_9}
C {sg13g2_pr/rppd.sym} 1220 2400 0 0 {name=RMIRM9 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 2370 0 1 {name=l187 lab=RMIRM_9}
C {lab_pin.sym} 1220 2430 0 1 {name=l188 lab=RMIRM_10}
C {sg13g2_pr/rppd.sym} 1300 2400 0 0 {name=RMIRM10 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 2370 0 1 {name=l189 lab=RMIRM_10}
C {lab_pin.sym} 1300 2430 0 1 {name=l190 lab=RMIRM_11}
C {sg13g2_pr/rppd.sym} 1380 2400 0 0 {name=RMIRM11 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 2370 0 1 {name=l191 lab=RMIRM_11}
C {lab_pin.sym} 1380 2430 0 1 {name=l192 lab=SMIRM}
T {as RMIRP} 500 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2600 0 0 {name=MMIRM l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 2630 0 1 {name=l193 lab=CMIRM}
C {lab_pin.sym} 580 2600 0 0 {name=l194 lab=MIRROR}
C {lab_pin.sym} 620 2570 0 1 {name=l195 lab=SMIRM}
C {lab_pin.sym} 620 2600 0 1 {name=l196 lab=VDD}
T {matches MMIRP} 650 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2800 0 0 {name=MPCM l=8u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 2830 0 1 {name=l197 lab=PG}
C {lab_pin.sym} 580 2800 0 0 {name=l198 lab=PC}
C {lab_pin.sym} 620 2770 0 1 {name=l199 lab=CMIRM}
C {lab_pin.sym} 620 2800 0 1 {name=l200 lab=VDD}
T {matches MPCP} 650 2750 0 0 0.2 0.2 {}
T {COMPENSATION} -400 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CPG[15:0] model=cap_cmim w=28.6u l=28.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 0 3330 0 1 {name=l202 lab=PG}
T {16x 28.6u square, 20 pF, dominant pole on PG. A MIM plate is at most 30 um.} 40 3280 0 0 0.2 0.2 {}
