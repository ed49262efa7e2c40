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
C {sg13g2_pr/rppd.sym} -120 -200 0 0 {name=RPTAIL0 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -170 0 1 {name=l2 lab=RPTAIL_1}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=RPTAIL1 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -230 0 1 {name=l3 lab=RPTAIL_1}
C {lab_pin.sym} -40 -170 0 1 {name=l4 lab=SPTAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPTAIL l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=SPTAIL}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {quarter PG unit, 2.5 uA tail} 50 -50 0 0 0.2 0.2 {}
T {2 x 1u/308u, 160 kOhm, quarter-unit degeneration} -80 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RPNB0 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -170 0 1 {name=l10 lab=RPNB_1}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=RPNB1 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 1 {name=l11 lab=RPNB_1}
C {lab_pin.sym} 560 -170 0 1 {name=l12 lab=SPNB}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPNB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=NBIAS}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=SPNB}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {quarter PG unit, sink bias} 650 -50 0 0 0.2 0.2 {}
T {2 x 1u/308u, 160 kOhm, quarter-unit degeneration} 520 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -200 0 0 {name=RPNC0 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1080 -170 0 1 {name=l18 lab=RPNC_1}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=RPNC1 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l19 lab=RPNC_1}
C {lab_pin.sym} 1160 -170 0 1 {name=l20 lab=SPNC}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPNC l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=NCASC}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=SPNC}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
T {quarter PG unit, cascode bias} 1250 -50 0 0 0.2 0.2 {}
T {2 x 1u/308u, 160 kOhm, quarter-unit degeneration} 1120 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 400 0 0 {name=MNB l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=NBIAS}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=NBIAS}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=SNB}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=VSS}
T {16u/16u, copy of a fold sink} 650 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 550 0 0 {name=RNB0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 520 0 1 {name=l29 lab=SNB}
C {lab_pin.sym} 500 580 0 1 {name=l30 lab=RNB_1}
C {sg13g2_pr/rppd.sym} 580 550 0 0 {name=RNB1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 520 0 1 {name=l31 lab=RNB_1}
C {lab_pin.sym} 580 580 0 1 {name=l32 lab=VSS}
T {80 kOhm, as under the fold sinks} 500 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNC l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1220 370 0 1 {name=l33 lab=NCASC}
C {lab_pin.sym} 1180 400 0 0 {name=l34 lab=NCASC}
C {lab_pin.sym} 1220 430 0 1 {name=l35 lab=SNC}
C {lab_pin.sym} 1220 400 0 1 {name=l36 lab=VSS}
T {8u/8u, a cascode at twice its current} 1250 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 550 0 0 {name=RNC0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 520 0 1 {name=l37 lab=SNC}
C {lab_pin.sym} 1100 580 0 1 {name=l38 lab=RNC_1}
C {sg13g2_pr/rppd.sym} 1180 550 0 0 {name=RNC1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 520 0 1 {name=l39 lab=RNC_1}
C {lab_pin.sym} 1180 580 0 1 {name=l40 lab=RNC_2}
C {sg13g2_pr/rppd.sym} 1260 550 0 0 {name=RNC2 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 520 0 1 {name=l41 lab=RNC_2}
C {lab_pin.sym} 1260 580 0 1 {name=l42 lab=VSS}
T {120 kOhm, fold nodes near 0.37 V at tt, below the triode limit of the pair at 0.42 V inputs} 1100 600 0 0 0.2 0.2 {}
T {INPUT PAIR} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MINP[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 1030 0 1 {name=l43 lab=FOLDP}
C {lab_pin.sym} -20 1000 0 0 {name=l44 lab=INP}
C {lab_pin.sym} 20 970 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 20 1000 0 1 {name=l46 lab=TAIL}
T {4x 20u/10u a side, sized for flicker. N-well on TAIL removes the body effect.} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MINM[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 620 1030 0 1 {name=l47 lab=FOLDM}
C {lab_pin.sym} 580 1000 0 0 {name=l48 lab=INM}
C {lab_pin.sym} 620 970 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 620 1000 0 1 {name=l50 lab=TAIL}
T {matches MINP} 650 950 0 0 0.2 0.2 {}
T {FOLD SINKS} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MSINKP l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l51 lab=FOLDP}
C {lab_pin.sym} -20 1400 0 0 {name=l52 lab=NBIAS}
C {lab_pin.sym} 20 1430 0 1 {name=l53 lab=SSINKP}
C {lab_pin.sym} 20 1400 0 1 {name=l54 lab=VSS}
T {16u/16u, low overdrive. 80 kOhm below cuts sink noise.} 50 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 1550 0 0 {name=RSINKP0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1520 0 1 {name=l55 lab=SSINKP}
C {lab_pin.sym} -100 1580 0 1 {name=l56 lab=RSINKP_1}
C {sg13g2_pr/rppd.sym} -20 1550 0 0 {name=RSINKP1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 1520 0 1 {name=l57 lab=RSINKP_1}
C {lab_pin.sym} -20 1580 0 1 {name=l58 lab=VSS}
T {2 x 1u/154u, 80 kOhm} -100 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MSINKM l=16u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 620 1370 0 1 {name=l59 lab=FOLDM}
C {lab_pin.sym} 580 1400 0 0 {name=l60 lab=NBIAS}
C {lab_pin.sym} 620 1430 0 1 {name=l61 lab=SSINKM}
C {lab_pin.sym} 620 1400 0 1 {name=l62 lab=VSS}
T {matches MSINKP} 650 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1550 0 0 {name=RSINKM0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1520 0 1 {name=l63 lab=SSINKM}
C {lab_pin.sym} 500 1580 0 1 {name=l64 lab=RSINKM_1}
C {sg13g2_pr/rppd.sym} 580 1550 0 0 {name=RSINKM1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1520 0 1 {name=l65 lab=RSINKM_1}
C {lab_pin.sym} 580 1580 0 1 {name=l66 lab=VSS}
T {as RSINKP} 500 1600 0 0 0.2 0.2 {}
T {NMOS CASCODES} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MCASP l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1970 0 1 {name=l67 lab=MIRROR}
C {lab_pin.sym} -20 2000 0 0 {name=l68 lab=NCASC}
C {lab_pin.sym} 20 2030 0 1 {name=l69 lab=FOLDP}
C {lab_pin.sym} 20 2000 0 1 {name=l70 lab=VSS}
T {8u/8u, long to keep cascode flicker low} 50 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2000 0 0 {name=MCASM l=8u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 1970 0 1 {name=l71 lab=PG}
C {lab_pin.sym} 580 2000 0 0 {name=l72 lab=NCASC}
C {lab_pin.sym} 620 2030 0 1 {name=l73 lab=FOLDM}
C {lab_pin.sym} 620 2000 0 1 {name=l74 lab=VSS}
T {matches MCASP} 650 1950 0 0 0.2 0.2 {}
T {PMOS MIRROR} -400 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 2400 0 0 {name=RMIRP0 w=1u l=462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 2370 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} -100 2430 0 1 {name=l76 lab=RMIRP_1}
C {sg13g2_pr/rppd.sym} -20 2400 0 0 {name=RMIRP1 w=1u l=462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 2370 0 1 {name=l77 lab=RMIRP_1}
C {lab_pin.sym} -20 2430 0 1 {name=l78 lab=SMIRP}
T {240 kOhm, 0.3 V at 1.25 uA for low mirror noise and offset} -100 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2600 0 0 {name=MMIRP l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 2630 0 1 {name=l79 lab=CMIRP}
C {lab_pin.sym} -20 2600 0 0 {name=l80 lab=MIRROR}
C {lab_pin.sym} 20 2570 0 1 {name=l81 lab=SMIRP}
C {lab_pin.sym} 20 2600 0 1 {name=l82 lab=VDD}
T {8u/16u for matching} 50 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MPCP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 2830 0 1 {name=l83 lab=MIRROR}
C {lab_pin.sym} -20 2800 0 0 {name=l84 lab=PC}
C {lab_pin.sym} 20 2770 0 1 {name=l85 lab=CMIRP}
C {lab_pin.sym} 20 2800 0 1 {name=l86 lab=VDD}
T {4u/1u cascode on PC} 50 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 2400 0 0 {name=RMIRM0 w=1u l=462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2370 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 500 2430 0 1 {name=l88 lab=RMIRM_1}
C {sg13g2_pr/rppd.sym} 580 2400 0 0 {name=RMIRM1 w=1u l=462u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 2370 0 1 {name=l89 lab=RMIRM_1}
C {lab_pin.sym} 580 2430 0 1 {name=l90 lab=SMIRM}
T {as RMIRP} 500 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2600 0 0 {name=MMIRM l=16u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 2630 0 1 {name=l91 lab=CMIRM}
C {lab_pin.sym} 580 2600 0 0 {name=l92 lab=MIRROR}
C {lab_pin.sym} 620 2570 0 1 {name=l93 lab=SMIRM}
C {lab_pin.sym} 620 2600 0 1 {name=l94 lab=VDD}
T {matches MMIRP} 650 2550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2800 0 0 {name=MPCM l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 2830 0 1 {name=l95 lab=PG}
C {lab_pin.sym} 580 2800 0 0 {name=l96 lab=PC}
C {lab_pin.sym} 620 2770 0 1 {name=l97 lab=CMIRM}
C {lab_pin.sym} 620 2800 0 1 {name=l98 lab=VDD}
T {matches MPCP} 650 2750 0 0 0.2 0.2 {}
T {COMPENSATION} -400 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=CPG[3:0] model=cap_cmim w=57.5u l=57.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 0 3330 0 1 {name=l100 lab=PG}
T {4x 57.5u square, 20 pF, dominant pole on PG} 40 3280 0 0 0.2 0.2 {}
