v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/buffer.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VTAP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VREF}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=FB}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=FBIN}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=PG}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=PC}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=SHDN}
T {BIAS} -400 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -120 -200 0 0 {name=RPTAIL0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -120 -170 0 1 {name=l2 lab=RPTAIL_1}
C {sg13g2_pr/rppd.sym} -40 -200 0 0 {name=RPTAIL1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 -230 0 1 {name=l3 lab=RPTAIL_1}
C {lab_pin.sym} -40 -170 0 1 {name=l4 lab=SPTAIL}
T {2 x 1u/154u, half-unit degeneration} -120 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPTAIL l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=SPTAIL}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {half PG unit, 5 uA tail} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 480 -200 0 0 {name=RPLOAD0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -170 0 1 {name=l10 lab=RPLOAD_1}
C {sg13g2_pr/rppd.sym} 560 -200 0 0 {name=RPLOAD1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -230 0 1 {name=l11 lab=RPLOAD_1}
C {lab_pin.sym} 560 -170 0 1 {name=l12 lab=SPLOAD}
T {as RPTAIL} 480 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MPLOAD l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=GATE}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=SPLOAD}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=VDD}
T {half PG unit, no cascode to keep GATE headroom at 3.0 V} 650 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 -200 0 0 {name=RPSINK0 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1080 -170 0 1 {name=l18 lab=RPSINK_1}
C {sg13g2_pr/rppd.sym} 1160 -200 0 0 {name=RPSINK1 w=1u l=308u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l19 lab=RPSINK_1}
C {lab_pin.sym} 1160 -170 0 1 {name=l20 lab=SPSINK}
T {2 x 1u/308u, quarter-unit degeneration} 1080 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPSINK l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 30 0 1 {name=l21 lab=SINKBIAS}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=PG}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=SPSINK}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VDD}
T {quarter PG unit, sink bias} 1250 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=MNSINKB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 370 0 1 {name=l25 lab=SINKBIAS}
C {lab_pin.sym} 1180 400 0 0 {name=l26 lab=SINKBIAS}
C {lab_pin.sym} 1220 430 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l28 lab=VSS}
T {4u/2u diode, 1:16 to the follower sink} 1250 350 0 0 0.2 0.2 {}
T {INPUT PAIR} -400 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MINP[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 20 1030 0 1 {name=l29 lab=STAGE1}
C {lab_pin.sym} -20 1000 0 0 {name=l30 lab=VTAP}
C {lab_pin.sym} 20 970 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 20 1000 0 1 {name=l32 lab=TAIL}
T {4x 20u/10u a side, sized for flicker. N-well on TAIL keeps the tail source in saturation at ss_cold.} 50 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MINM[3:0] l=10u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 620 1030 0 1 {name=l33 lab=MIRROR}
C {lab_pin.sym} 580 1000 0 0 {name=l34 lab=FBIN}
C {lab_pin.sym} 620 970 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 620 1000 0 1 {name=l36 lab=TAIL}
T {FBIN is joined to FB in the top level, so a testbench can break the loop there} 650 950 0 0 0.2 0.2 {}
T {FIRST STAGE LOAD} -400 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MLOADO l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 20 1370 0 1 {name=l37 lab=STAGE1}
C {lab_pin.sym} -20 1400 0 0 {name=l38 lab=MIRROR}
C {lab_pin.sym} 20 1430 0 1 {name=l39 lab=SLOADO}
C {lab_pin.sym} 20 1400 0 1 {name=l40 lab=VSS}
T {8u/16u with 80 kOhm for low offset and flicker} 50 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 1550 0 0 {name=RLOADO0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 1520 0 1 {name=l41 lab=SLOADO}
C {lab_pin.sym} -100 1580 0 1 {name=l42 lab=RLOADO_1}
C {sg13g2_pr/rppd.sym} -20 1550 0 0 {name=RLOADO1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 1520 0 1 {name=l43 lab=RLOADO_1}
C {lab_pin.sym} -20 1580 0 1 {name=l44 lab=VSS}
T {2 x 1u/154u, 80 kOhm} -100 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MLOADD l=16u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 620 1370 0 1 {name=l45 lab=MIRROR}
C {lab_pin.sym} 580 1400 0 0 {name=l46 lab=MIRROR}
C {lab_pin.sym} 620 1430 0 1 {name=l47 lab=SLOADD}
C {lab_pin.sym} 620 1400 0 1 {name=l48 lab=VSS}
T {matches MLOADO} 650 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 1550 0 0 {name=RLOADD0 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1520 0 1 {name=l49 lab=SLOADD}
C {lab_pin.sym} 500 1580 0 1 {name=l50 lab=RLOADD_1}
C {sg13g2_pr/rppd.sym} 580 1550 0 0 {name=RLOADD1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 1520 0 1 {name=l51 lab=RLOADD_1}
C {lab_pin.sym} 580 1580 0 1 {name=l52 lab=VSS}
T {as RLOADO} 500 1600 0 0 0.2 0.2 {}
T {SECOND STAGE} -400 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MCS[1:0] l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1970 0 1 {name=l53 lab=GATE}
C {lab_pin.sym} -20 2000 0 0 {name=l54 lab=STAGE1}
C {lab_pin.sym} 20 2030 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l56 lab=VSS}
T {2x 4u/4u, STAGE1 near the mirror voltage for low systematic offset} 50 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 2000 0 0 {name=CC[3:0] model=cap_cmim w=22.47u l=22.47u m=1 spiceprefix=X}
C {lab_pin.sym} 600 1970 0 1 {name=l57 lab=GATE}
C {lab_pin.sym} 600 2030 0 1 {name=l58 lab=MILLER}
T {3.0 pF Miller as four 22.47u squares, since a plate is at most 30u. They hold the area and edge capacitance of the single 45u square. 1.5 pF left 43 degrees at ff_hot with 10 pF, measured with the input pair's gate load on FB.} 640 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2000 0 0 {name=RZ w=1u l=230u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1970 0 1 {name=l59 lab=MILLER}
C {lab_pin.sym} 900 2030 0 1 {name=l60 lab=STAGE1}
T {60 kOhm, zero near the 1.0 to 1.2 MHz unity-gain frequency} 940 1980 0 0 0.2 0.2 {}
T {GATE CLAMP} 1200 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2000 0 0 {name=MPCLAMP l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=3.04p ps=33.36u pd=16.76u}
C {lab_pin.sym} 1220 2030 0 1 {name=l61 lab=CLAMPED}
C {lab_pin.sym} 1180 2000 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1220 1970 0 1 {name=l63 lab=GATE}
C {lab_pin.sym} 1220 2000 0 1 {name=l64 lab=VDD}
T {16u/2u, four times MPLOAD's width, so it takes the load current once GATE nears SPLOAD. On a supply ramp the follower lacks headroom, and without it STAGE1 wound down toward VSS and GATE overshot VDD as the loop took over.} 1250 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 2200 0 0 {name=MNBLEED l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 2170 0 1 {name=l65 lab=CLAMPED}
C {lab_pin.sym} 1480 2200 0 0 {name=l66 lab=SINKBIAS}
C {lab_pin.sym} 1520 2230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l68 lab=VSS}
T {one MSINK copy, a quarter unit. In regulation hot at 3.0 V GATE sits close to SPLOAD and the clamp conducts, and this sink keeps that current out of STAGE1, where it moved VREF by 5 mV.} 1550 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2200 0 0 {name=MNSPILL l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1820 2170 0 1 {name=l69 lab=CLAMPED}
C {lab_pin.sym} 1780 2200 0 0 {name=l70 lab=CLAMPED}
C {lab_pin.sym} 1820 2230 0 1 {name=l71 lab=STAGE1}
C {lab_pin.sym} 1820 2200 0 1 {name=l72 lab=VSS}
T {2u/1u diode, passes the clamp current beyond MNBLEED's into STAGE1, so STAGE1 stays up while GATE is clamped} 1850 2150 0 0 0.2 0.2 {}
T {FOLLOWER} -400 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2500 0 0 {name=MFOL l=0.5u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=18.2p ad=15.2p ps=103.64u pd=83.04u}
C {lab_pin.sym} 20 2470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} -20 2500 0 0 {name=l74 lab=GATE}
C {lab_pin.sym} 20 2530 0 1 {name=l75 lab=VREF}
C {lab_pin.sym} 20 2500 0 1 {name=l76 lab=VSS}
T {80u/0.5u, GATE 0.83 V below VDD at ss_cold} 50 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2500 0 0 {name=MSINK[15:0] l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 2470 0 1 {name=l77 lab=VREF}
C {lab_pin.sym} 580 2500 0 0 {name=l78 lab=SINKBIAS}
C {lab_pin.sym} 620 2530 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 620 2500 0 1 {name=l80 lab=VSS}
T {16 diode copies, 40 uA} 650 2450 0 0 0.2 0.2 {}
T {FEEDBACK DIVIDER} -400 2800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RF0 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l81 lab=VREF}
C {lab_pin.sym} 0 3030 0 1 {name=l82 lab=RF_1}
C {sg13g2_pr/rppd.sym} 80 3000 0 0 {name=RF1 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 2970 0 1 {name=l83 lab=RF_1}
C {lab_pin.sym} 80 3030 0 1 {name=l84 lab=RF_2}
C {sg13g2_pr/rppd.sym} 160 3000 0 0 {name=RF2 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 2970 0 1 {name=l85 lab=RF_2}
C {lab_pin.sym} 160 3030 0 1 {name=l86 lab=FB}
T {5.5 kOhm units, gain 1 + 3/20 = 1.200 V over the 1.044 V zero-TC tap. The RG unit count sets the gain.} 0 3050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3200 0 0 {name=RG0 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3170 0 1 {name=l87 lab=FB}
C {lab_pin.sym} 0 3230 0 1 {name=l88 lab=RG_1}
C {sg13g2_pr/rppd.sym} 80 3200 0 0 {name=RG1 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 80 3170 0 1 {name=l89 lab=RG_1}
C {lab_pin.sym} 80 3230 0 1 {name=l90 lab=RG_2}
C {sg13g2_pr/rppd.sym} 160 3200 0 0 {name=RG2 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 3170 0 1 {name=l91 lab=RG_2}
C {lab_pin.sym} 160 3230 0 1 {name=l92 lab=RG_3}
C {sg13g2_pr/rppd.sym} 240 3200 0 0 {name=RG3 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 3170 0 1 {name=l93 lab=RG_3}
C {lab_pin.sym} 240 3230 0 1 {name=l94 lab=RG_4}
C {sg13g2_pr/rppd.sym} 320 3200 0 0 {name=RG4 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 3170 0 1 {name=l95 lab=RG_4}
C {lab_pin.sym} 320 3230 0 1 {name=l96 lab=RG_5}
C {sg13g2_pr/rppd.sym} 400 3200 0 0 {name=RG5 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 3170 0 1 {name=l97 lab=RG_5}
C {lab_pin.sym} 400 3230 0 1 {name=l98 lab=RG_6}
C {sg13g2_pr/rppd.sym} 480 3200 0 0 {name=RG6 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 3170 0 1 {name=l99 lab=RG_6}
C {lab_pin.sym} 480 3230 0 1 {name=l100 lab=RG_7}
C {sg13g2_pr/rppd.sym} 560 3200 0 0 {name=RG7 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 3170 0 1 {name=l101 lab=RG_7}
C {lab_pin.sym} 560 3230 0 1 {name=l102 lab=RG_8}
C {sg13g2_pr/rppd.sym} 640 3200 0 0 {name=RG8 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 3170 0 1 {name=l103 lab=RG_8}
C {lab_pin.sym} 640 3230 0 1 {name=l104 lab=RG_9}
C {sg13g2_pr/rppd.sym} 720 3200 0 0 {name=RG9 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 3170 0 1 {name=l105 lab=RG_9}
C {lab_pin.sym} 720 3230 0 1 {name=l106 lab=RG_10}
C {sg13g2_pr/rppd.sym} 800 3200 0 0 {name=RG10 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 3170 0 1 {name=l107 lab=RG_10}
C {lab_pin.sym} 800 3230 0 1 {name=l108 lab=RG_11}
C {sg13g2_pr/rppd.sym} 880 3200 0 0 {name=RG11 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 3170 0 1 {name=l109 lab=RG_11}
C {lab_pin.sym} 880 3230 0 1 {name=l110 lab=RG_12}
C {sg13g2_pr/rppd.sym} 960 3200 0 0 {name=RG12 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3170 0 1 {name=l111 lab=RG_12}
C {lab_pin.sym} 960 3230 0 1 {name=l112 lab=RG_13}
C {sg13g2_pr/rppd.sym} 1040 3200 0 0 {name=RG13 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 3170 0 1 {name=l113 lab=RG_13}
C {lab_pin.sym} 1040 3230 0 1 {name=l114 lab=RG_14}
C {sg13g2_pr/rppd.sym} 1120 3200 0 0 {name=RG14 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 3170 0 1 {name=l115 lab=RG_14}
C {lab_pin.sym} 1120 3230 0 1 {name=l116 lab=RG_15}
C {sg13g2_pr/rppd.sym} 1200 3200 0 0 {name=RG15 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 3170 0 1 {name=l117 lab=RG_15}
C {lab_pin.sym} 1200 3230 0 1 {name=l118 lab=RG_16}
C {sg13g2_pr/rppd.sym} 1280 3200 0 0 {name=RG16 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1280 3170 0 1 {name=l119 lab=RG_16}
C {lab_pin.sym} 1280 3230 0 1 {name=l120 lab=RG_17}
C {sg13g2_pr/rppd.sym} 1360 3200 0 0 {name=RG17 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 3170 0 1 {name=l121 lab=RG_17}
C {lab_pin.sym} 1360 3230 0 1 {name=l122 lab=RG_18}
C {sg13g2_pr/rppd.sym} 1440 3200 0 0 {name=RG18 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 3170 0 1 {name=l123 lab=RG_18}
C {lab_pin.sym} 1440 3230 0 1 {name=l124 lab=RG_19}
C {sg13g2_pr/rppd.sym} 1520 3200 0 0 {name=RG19 w=1u l=21u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 3170 0 1 {name=l125 lab=RG_19}
C {lab_pin.sym} 1520 3230 0 1 {name=l126 lab=VSS}
T {20 of the same 5.5 kOhm units} 0 3250 0 0 0.2 0.2 {}
T {SHUTDOWN} -400 3400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MSDREF l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 3570 0 1 {name=l127 lab=VREF}
C {lab_pin.sym} -20 3600 0 0 {name=l128 lab=SHDN}
C {lab_pin.sym} 20 3630 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=l130 lab=VSS}
T {10u/0.45u, pulls VREF to VSS} 50 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3600 0 0 {name=MSDGATE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 620 3570 0 1 {name=l131 lab=GATE}
C {lab_pin.sym} 580 3600 0 0 {name=l132 lab=SHDN}
C {lab_pin.sym} 620 3630 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 620 3600 0 1 {name=l134 lab=VSS}
T {2u/0.45u, turns the follower off} 650 3550 0 0 0.2 0.2 {}
