v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path @symref]]/../spice/sumtra.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 7 -120 20 -100 20 {}
L 7 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=VREF dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=IPTAT dir=out}
B 5 117.5 17.5 122.5 22.5 {name=IPTRT dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=SHDN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=ITRIM4,ITRIM3,ITRIM2,ITRIM1,ITRIM0 dir=in}
T {VDD} 5 -95 0 0 0.2 0.2 {}
T {VSS} 5 75 0 0 0.2 0.2 {}
T {VREF} 95 -70 0 1 0.2 0.2 {}
T {IPTAT} 95 -30 0 1 0.2 0.2 {}
T {IPTRT} 95 10 0 1 0.2 0.2 {}
T {SHDN} -95 -70 0 0 0.2 0.2 {}
T {TRIM[4:0]} -95 10 0 0 0.2 0.2 {}
T {ITRIM[4:0]} -95 50 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
T {Each trim pin is a bus named bit by bit, MSB first, after the ports of .subckt sumtra. xschem orders the netlist line by that .subckt line in spice/sumtra.spice.} -100 130 0 0 0.15 0.15 {hide=instance}
