v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by scripts/schematic/sumtra_tb.py, which holds the sizes. Edit the script and rerun it.} -400 -800 0 0 0.2 0.2 {}
T {REFERENCE} -400 -600 0 0 0.2 0.2 {}
C {../sym/sumtra.sym} 0 0 0 0 {name=xsumtra}
C {lab_pin.sym} 0 -120 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 0 120 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l3 lab=VREF}
C {lab_pin.sym} 120 -20 0 1 {name=l4 lab=IPTAT}
C {lab_pin.sym} 120 20 0 1 {name=l5 lab=IPTRT}
C {lab_pin.sym} -120 -60 0 0 {name=l6 lab=SHDN}
C {lab_pin.sym} -120 20 0 0 {name=l7 lab=TRIM[4:0]}
C {lab_pin.sym} -120 60 0 0 {name=l8 lab=ITRIM[4:0]}
T {SUPPLY AND SHUTDOWN} -400 300 0 0 0.2 0.2 {}
C {vsource.sym} -300 500 0 0 {name=vdd value=3.3}
C {lab_pin.sym} -300 470 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -300 530 0 1 {name=l10 lab=VSS}
C {vsource.sym} -100 500 0 0 {name=vss value=0}
C {lab_pin.sym} -100 470 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -100 530 0 1 {name=l12 lab=GND}
C {gnd.sym} -100 530 0 0 {name=l0 lab=GND}
C {vsource.sym} 100 500 0 0 {name=vshdn value=0}
C {lab_pin.sym} 100 470 0 1 {name=l13 lab=SHDN}
C {lab_pin.sym} 100 530 0 1 {name=l14 lab=VSS}
T {vss ties VSS to the simulator ground} -300 580 0 0 0.2 0.2 {}
T {TRIM CODE 16} -400 700 0 0 0.2 0.2 {}
C {vsource.sym} -300 900 0 0 {name=vtrim4 value=0}
C {lab_pin.sym} -300 870 0 1 {name=l15 lab=TRIM[4]}
C {lab_pin.sym} -300 930 0 1 {name=l16 lab=VDD}
C {vsource.sym} -100 900 0 0 {name=vtrim[3:0] value=0}
C {lab_pin.sym} -100 870 0 1 {name=l17 lab=TRIM[3:0]}
C {lab_pin.sym} -100 930 0 1 {name=l18 lab=VSS}
C {vsource.sym} 100 900 0 0 {name=vitrim4 value=0}
C {lab_pin.sym} 100 870 0 1 {name=l19 lab=ITRIM[4]}
C {lab_pin.sym} 100 930 0 1 {name=l20 lab=VDD}
C {vsource.sym} 300 900 0 0 {name=vitrim[3:0] value=0}
C {lab_pin.sym} 300 870 0 1 {name=l21 lab=ITRIM[3:0]}
C {lab_pin.sym} 300 930 0 1 {name=l22 lab=VSS}
T {Bit 4 is tied to VDD and bits 3 to 0 to VSS on both trims.} -300 980 0 0 0.2 0.2 {}
T {LOADS} 600 -600 0 0 0.2 0.2 {}
C {capa.sym} 700 -400 0 0 {name=cload value=5p m=1}
C {lab_pin.sym} 700 -430 0 1 {name=l23 lab=VREF}
C {lab_pin.sym} 700 -370 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -400 0 0 {name=MIPTAT l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -430 0 1 {name=l25 lab=IPTAT}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=IPTAT}
C {lab_pin.sym} 920 -370 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 920 -400 0 1 {name=l28 lab=VSS}
T {diode loads, as a current input of the chip} 950 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MIPTRT l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=IPTRT}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=IPTRT}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VSS}
C {code_shown.sym} 600 200 0 0 {name=SIMULATION only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file normalize [xschem get current_dirname]/../build/xschem/startup.spice]
.include [file normalize [xschem get current_dirname]/../build/xschem/core.spice]
.include [file normalize [xschem get current_dirname]/../build/xschem/erramp.spice]
.include [file normalize [xschem get current_dirname]/../build/xschem/buffer.spice]
.include [file normalize [xschem get current_dirname]/../build/xschem/ptrt.spice]
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
print v(VREF) i(vdd)
.endc
"}
