v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/ptrt.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=PG}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=T}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=IPTAT}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=IPTRT}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=SENSE}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=SENSEIN}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=ITRIM0}
C {iopin.sym} -400 -130 0 0 {name=p10 lab=ITRIM1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=ITRIM2}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=ITRIM3}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=ITRIM4}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=SHDN}
T {No PC here. IPTAT has no room for a cascode at 3.0 V and 125 C, and the PTAT copy into F needs none.} -400 -480 0 0 0.2 0.2 {}
T {IPTAT OUTPUT} 0 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RA1 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 -370 0 1 {name=l2 lab=SA1}
T {40 kOhm with RA2, 0.4 V at 10 uA} 40 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RA2 w=1u l=77u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=SA1}
C {lab_pin.sym} 0 -270 0 1 {name=l4 lab=SA}
T {second half of the 40 kOhm} 40 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MPA l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 20 -120 0 1 {name=l5 lab=IPTAT}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 -180 0 1 {name=l7 lab=SA}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
T {one PG unit, uncascoded because 8u/2u alone needs 0.47 V at 125 C} 50 -200 0 0 0.2 0.2 {}
T {PTAT COPY} 600 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=RP1[2:0] w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 600 -370 0 1 {name=l10 lab=SP1}
T {three half units, 80 kOhm each} 640 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RP2[2:0] w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 1 {name=l11 lab=SP1}
C {lab_pin.sym} 600 -270 0 1 {name=l12 lab=SP}
T {second half, same as RP1} 640 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MPP[2:0] l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 -120 0 1 {name=l13 lab=F}
C {lab_pin.sym} 580 -150 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 620 -180 0 1 {name=l15 lab=SP}
C {lab_pin.sym} 620 -150 0 1 {name=l16 lab=VDD}
T {1.5 PG units, 15 uA at 27 C} 650 -200 0 0 0.2 0.2 {}
T {V-TO-I CONVERTER} 1200 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MNF l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 1220 -430 0 1 {name=l17 lab=F}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=FG}
C {lab_pin.sym} 1220 -370 0 1 {name=l19 lab=SENSE}
C {lab_pin.sym} 1220 -400 0 1 {name=l20 lab=VSS}
T {wide follower, low Vdsat above T} 1250 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -250 0 0 {name=R3A[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -280 0 1 {name=l21 lab=SENSE}
C {lab_pin.sym} 1200 -220 0 1 {name=l22 lab=R3_1}
T {R3 places the zero 2.2 C below -55 C with T at 1.076 V. Over mismatch the zero sits 0.6 C above its nominal on average, and the error at 125 C spreads 1.6 times as far as at -40 C, so this depth balances the two ends two sigma out. T is used, not the trimmed VTAP, because its PTAT part follows the core current, which cuts the zero's spread over mismatch by about 30%. 1 mV on T moves the zero by 0.2 C.} 1240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -170 0 0 {name=R3B[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -200 0 1 {name=l23 lab=R3_1}
C {lab_pin.sym} 1200 -140 0 1 {name=l24 lab=R3_2}
T {same unit as R3A, for matching} 1240 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -90 0 0 {name=R3C[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -120 0 1 {name=l25 lab=R3_2}
C {lab_pin.sym} 1200 -60 0 1 {name=l26 lab=R3_3}
T {same unit as R3A, for matching} 1240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -10 0 0 {name=R3D[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -40 0 1 {name=l27 lab=R3_3}
C {lab_pin.sym} 1200 20 0 1 {name=l28 lab=R3_4}
T {same unit as R3A, for matching} 1240 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 70 0 0 {name=R3E[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 40 0 1 {name=l29 lab=R3_4}
C {lab_pin.sym} 1200 100 0 1 {name=l30 lab=R3_5}
T {same unit as R3A, for matching} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=R3F[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 120 0 1 {name=l31 lab=R3_5}
C {lab_pin.sym} 1200 180 0 1 {name=l32 lab=R3_6}
T {same unit as R3A, for matching} 1240 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 230 0 0 {name=R3G[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 200 0 1 {name=l33 lab=R3_6}
C {lab_pin.sym} 1200 260 0 1 {name=l34 lab=R3_7}
T {same unit as R3A, for matching} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 310 0 0 {name=R3H[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 280 0 1 {name=l35 lab=R3_7}
C {lab_pin.sym} 1200 340 0 1 {name=l36 lab=R3_8}
T {same unit as R3A, for matching} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 390 0 0 {name=R3I[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 360 0 1 {name=l37 lab=R3_8}
C {lab_pin.sym} 1200 420 0 1 {name=l38 lab=R3_9}
T {same unit as R3A, for matching} 1240 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 470 0 0 {name=R3J[1:0] w=1u l=75.75u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 440 0 1 {name=l39 lab=R3_9}
C {lab_pin.sym} 1200 500 0 1 {name=l40 lab=R3_10}
T {same unit as R3A, for matching} 1240 450 0 0 0.2 0.2 {}
T {ten pairs of rppd units, 101.2 kOhm with RS3} 1230 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1200 580 0 0 {name=RS3 w=1u l=430u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 550 0 1 {name=l41 lab=R3_10}
C {lab_pin.sym} 1200 610 0 1 {name=l42 lab=VSS}
T {3 kOhm rsil share, balances the rppd TC} 1240 560 0 0 0.2 0.2 {}
T {OTA} 1800 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MPL1 l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 1820 -370 0 1 {name=l43 lab=OD}
C {lab_pin.sym} 1780 -400 0 0 {name=l44 lab=OD}
C {lab_pin.sym} 1820 -430 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1820 -400 0 1 {name=l46 lab=VDD}
T {long loads, low gm for offset} 1850 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=MPL2 l=10u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 2120 -370 0 1 {name=l47 lab=FG}
C {lab_pin.sym} 2080 -400 0 0 {name=l48 lab=OD}
C {lab_pin.sym} 2120 -430 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2120 -400 0 1 {name=l50 lab=VDD}
T {matches MPL1} 2150 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -250 0 0 {name=MNI1 l=8u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 1820 -280 0 1 {name=l51 lab=OD}
C {lab_pin.sym} 1780 -250 0 0 {name=l52 lab=T}
C {lab_pin.sym} 1820 -220 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 1820 -250 0 1 {name=l54 lab=VSS}
T {480 um2 pair for offset} 1850 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -250 0 0 {name=MNI2 l=8u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.4p ad=11.4p ps=82.88u pd=62.28u}
C {lab_pin.sym} 2120 -280 0 1 {name=l55 lab=FG}
C {lab_pin.sym} 2080 -250 0 0 {name=l56 lab=SENSEIN}
C {lab_pin.sym} 2120 -220 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 2120 -250 0 1 {name=l58 lab=VSS}
T {SENSEIN is joined to SENSE in the top level, so a testbench can break the loop there} 2150 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -100 0 0 {name=MNTL l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 1820 -130 0 1 {name=l59 lab=TAIL}
C {lab_pin.sym} 1780 -100 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1820 -70 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1820 -100 0 1 {name=l62 lab=VSS}
T {5 uA tail} 1850 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -100 0 0 {name=CC[3:0] model=cap_cmim w=19.975u l=19.975u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -130 0 1 {name=l63 lab=FG}
C {lab_pin.sym} 2100 -70 0 1 {name=l64 lab=VSS}
T {2.4 pF, dominant pole at FG. Four units, because a drawn plate is at most 30u. 19.975u keeps the 2.406 pF of one 40u plate, edge term included.} 2140 -120 0 0 0.2 0.2 {}
T {OTA BIAS} 2400 -500 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2400 -400 0 0 {name=RB1 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2400 -370 0 1 {name=l66 lab=SB1}
T {half PG unit} 2440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=RB2 w=1u l=154u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 0 1 {name=l67 lab=SB1}
C {lab_pin.sym} 2400 -270 0 1 {name=l68 lab=SB}
T {second half, same as RB1} 2440 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2420 -120 0 1 {name=l69 lab=NB}
C {lab_pin.sym} 2380 -150 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 2420 -180 0 1 {name=l71 lab=SB}
C {lab_pin.sym} 2420 -150 0 1 {name=l72 lab=VDD}
T {5 uA} 2450 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 0 0 0 {name=MNBD l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=1.9p ps=21.36u pd=10.76u}
C {lab_pin.sym} 2420 -30 0 1 {name=l73 lab=NB}
C {lab_pin.sym} 2380 0 0 0 {name=l74 lab=NB}
C {lab_pin.sym} 2420 30 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l76 lab=VSS}
T {same as MNTL} 2450 -50 0 0 0.2 0.2 {}
T {DIFFERENCE DIODE} 0 100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MNT l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 20 170 0 1 {name=l77 lab=F}
C {lab_pin.sym} -20 200 0 0 {name=l78 lab=F}
C {lab_pin.sym} 20 230 0 1 {name=l79 lab=DG}
C {lab_pin.sym} 20 200 0 1 {name=l80 lab=VSS}
T {stacked diode lifts F above T} 50 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 350 0 0 {name=MNB[24:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 320 0 1 {name=l81 lab=DG}
C {lab_pin.sym} -20 350 0 0 {name=l82 lab=DG}
C {lab_pin.sym} 20 380 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l84 lab=VSS}
T {25 units, long for matching} 50 300 0 0 0.2 0.2 {}
T {OUTPUT MIRROR} 600 100 0 0 0.4 0.4 {}
T {GAIN TRIM} 900 1050 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MNOC l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.8p ps=41.36u pd=20.76u}
C {lab_pin.sym} 620 170 0 1 {name=l85 lab=X}
C {lab_pin.sym} 580 200 0 0 {name=l86 lab=F}
C {lab_pin.sym} 620 230 0 1 {name=l87 lab=NC}
C {lab_pin.sym} 620 200 0 1 {name=l88 lab=VSS}
T {cascode, same size as MNT} 650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 350 0 0 {name=MNM[19:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 620 320 0 1 {name=l89 lab=NC}
C {lab_pin.sym} 580 350 0 0 {name=l90 lab=DG}
C {lab_pin.sym} 620 380 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 620 350 0 1 {name=l92 lab=VSS}
T {20 units, gain 0.80 at code 0 for the low rppd sheet} 650 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1150 0 0 {name=MNQ4[3:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1120 0 1 {name=l93 lab=ND4}
C {lab_pin.sym} 880 1150 0 0 {name=l94 lab=DG}
C {lab_pin.sym} 920 1180 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 920 1150 0 1 {name=l96 lab=VSS}
T {MSB, 4 units} 950 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MNS4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 920 1270 0 1 {name=l97 lab=ND4}
C {lab_pin.sym} 880 1300 0 0 {name=l98 lab=ITRIM4}
C {lab_pin.sym} 920 1330 0 1 {name=l99 lab=NC}
C {lab_pin.sym} 920 1300 0 1 {name=l100 lab=VSS}
T {1u/0.5u switch, small against its 8u-long leg} 950 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1150 0 0 {name=MNQ3[1:0] l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1120 0 1 {name=l101 lab=ND3}
C {lab_pin.sym} 1180 1150 0 0 {name=l102 lab=DG}
C {lab_pin.sym} 1220 1180 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1220 1150 0 1 {name=l104 lab=VSS}
T {2 units} 1250 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1300 0 0 {name=MNS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 1270 0 1 {name=l105 lab=ND3}
C {lab_pin.sym} 1180 1300 0 0 {name=l106 lab=ITRIM3}
C {lab_pin.sym} 1220 1330 0 1 {name=l107 lab=NC}
C {lab_pin.sym} 1220 1300 0 1 {name=l108 lab=VSS}
T {1u/0.5u switch, small against its 8u-long leg} 1250 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1150 0 0 {name=MNQ2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1120 0 1 {name=l109 lab=ND2}
C {lab_pin.sym} 1480 1150 0 0 {name=l110 lab=DG}
C {lab_pin.sym} 1520 1180 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 1150 0 1 {name=l112 lab=VSS}
T {1 unit} 1550 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1300 0 0 {name=MNS2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 1270 0 1 {name=l113 lab=ND2}
C {lab_pin.sym} 1480 1300 0 0 {name=l114 lab=ITRIM2}
C {lab_pin.sym} 1520 1330 0 1 {name=l115 lab=NC}
C {lab_pin.sym} 1520 1300 0 1 {name=l116 lab=VSS}
T {1u/0.5u switch, small against its 8u-long leg} 1550 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1150 0 0 {name=MNQ1 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 1120 0 1 {name=l117 lab=ND1}
C {lab_pin.sym} 1780 1150 0 0 {name=l118 lab=DG}
C {lab_pin.sym} 1820 1180 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1820 1150 0 1 {name=l120 lab=VSS}
T {half unit} 1850 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1300 0 0 {name=MNS1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 1270 0 1 {name=l121 lab=ND1}
C {lab_pin.sym} 1780 1300 0 0 {name=l122 lab=ITRIM1}
C {lab_pin.sym} 1820 1330 0 1 {name=l123 lab=NC}
C {lab_pin.sym} 1820 1300 0 1 {name=l124 lab=VSS}
T {1u/0.5u switch, small against its 8u-long leg} 1850 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1150 0 0 {name=MNQ0A l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2120 1120 0 1 {name=l125 lab=NQ0}
C {lab_pin.sym} 2080 1150 0 0 {name=l126 lab=DG}
C {lab_pin.sym} 2120 1180 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 2120 1150 0 1 {name=l128 lab=VSS}
T {LSB, quarter unit} 2150 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1300 0 0 {name=MNS0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 1270 0 1 {name=l129 lab=ND0}
C {lab_pin.sym} 2080 1300 0 0 {name=l130 lab=ITRIM0}
C {lab_pin.sym} 2120 1330 0 1 {name=l131 lab=NC}
C {lab_pin.sym} 2120 1300 0 1 {name=l132 lab=VSS}
T {1u/0.5u switch, small against its 8u-long leg} 2150 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1150 0 0 {name=MNQ0B l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2420 1120 0 1 {name=l133 lab=ND0}
C {lab_pin.sym} 2380 1150 0 0 {name=l134 lab=DG}
C {lab_pin.sym} 2420 1180 0 1 {name=l135 lab=NQ0}
C {lab_pin.sym} 2420 1150 0 1 {name=l136 lab=VSS}
T {series pair, 16u exceeds the 10u model range} 2450 1100 0 0 0.2 0.2 {}
T {1.04% a step, gain 0.96 at code 16, 1u/0.5u switches} 900 1360 0 0 0.2 0.2 {}
T {The step covers the rppd sheet at both corners with the mismatch spread on top, about 1 C of trim error at 125 C.} 900 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MPD l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 20 730 0 1 {name=l137 lab=XD}
C {lab_pin.sym} -20 700 0 0 {name=l138 lab=X}
C {lab_pin.sym} 20 670 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l140 lab=VDD}
T {128 um2 for matching, Vdsat 0.4 V at 9 uA} 50 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 850 0 0 {name=MPDC l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 20 880 0 1 {name=l141 lab=X}
C {lab_pin.sym} -20 850 0 0 {name=l142 lab=PG}
C {lab_pin.sym} 20 820 0 1 {name=l143 lab=XD}
C {lab_pin.sym} 20 850 0 1 {name=l144 lab=VDD}
T {cascodes on PG, which sits 1.65 V below VDD} 50 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 700 0 0 {name=MPO l=8u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 620 730 0 1 {name=l145 lab=XO}
C {lab_pin.sym} 580 700 0 0 {name=l146 lab=X}
C {lab_pin.sym} 620 670 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=l148 lab=VDD}
T {1:1 with MPD} 650 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 850 0 0 {name=MPOC l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 620 880 0 1 {name=l149 lab=IPTRT}
C {lab_pin.sym} 580 850 0 0 {name=l150 lab=PG}
C {lab_pin.sym} 620 820 0 1 {name=l151 lab=XO}
C {lab_pin.sym} 620 850 0 1 {name=l152 lab=VDD}
T {as MPDC} 650 800 0 0 0.2 0.2 {}
T {SHUTDOWN} 1500 650 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 750 0 0 {name=MPIV l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 780 0 1 {name=l153 lab=SHDNB}
C {lab_pin.sym} 1480 750 0 0 {name=l154 lab=SHDN}
C {lab_pin.sym} 1520 720 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1520 750 0 1 {name=l156 lab=VDD}
T {small, static} 1550 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 900 0 0 {name=MNIV l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 870 0 1 {name=l157 lab=SHDNB}
C {lab_pin.sym} 1480 900 0 0 {name=l158 lab=SHDN}
C {lab_pin.sym} 1520 930 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1520 900 0 1 {name=l160 lab=VSS}
T {SHDN inverter} 1550 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 900 0 0 {name=MNSF l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 870 0 1 {name=l161 lab=FG}
C {lab_pin.sym} 1780 900 0 0 {name=l162 lab=SHDN}
C {lab_pin.sym} 1820 930 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1820 900 0 1 {name=l164 lab=VSS}
T {follower off, T can stay up} 1850 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 900 0 0 {name=MNSG l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 870 0 1 {name=l165 lab=DG}
C {lab_pin.sym} 2080 900 0 0 {name=l166 lab=SHDN}
C {lab_pin.sym} 2120 930 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 2120 900 0 1 {name=l168 lab=VSS}
T {1u/0.5u pull-down, off in operation} 2150 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 900 0 0 {name=MNSB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 870 0 1 {name=l169 lab=NB}
C {lab_pin.sym} 2380 900 0 0 {name=l170 lab=SHDN}
C {lab_pin.sym} 2420 930 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 2420 900 0 1 {name=l172 lab=VSS}
T {same as MNSG} 2450 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 750 0 0 {name=MPSX l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2120 780 0 1 {name=l173 lab=X}
C {lab_pin.sym} 2080 750 0 0 {name=l174 lab=SHDNB}
C {lab_pin.sym} 2120 720 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 2120 750 0 1 {name=l176 lab=VDD}
T {output mirror off} 2150 700 0 0 0.2 0.2 {}
