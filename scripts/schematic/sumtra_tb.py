from sheet import Sheet

BLOCKS = ["startup", "core", "erramp", "buffer", "ptrt"]

s = Sheet("sumtra_tb")

s.text(-400, -600, "REFERENCE")
s.place("sumtra", 0, 0, "name=xsumtra",
        {"VDD": "VDD", "VSS": "VSS", "VREF": "VREF", "IPTAT": "IPTAT", "IPTRT": "IPTRT",
         "SHDN": "SHDN", "TRIM": "TRIM[4:0]", "ITRIM": "ITRIM[4:0]"})

s.text(-400, 300, "SUPPLY AND SHUTDOWN")
s.place("vsource", -300, 500, "name=vdd value=3.3", {"p": "VDD", "m": "VSS"})
s.place("vsource", -100, 500, "name=vss value=0", {"p": "VSS", "m": "GND"})
s.lines.append("C {gnd.sym} -100 530 0 0 {name=l0 lab=GND}")
s.place("vsource", 100, 500, "name=vshdn value=0", {"p": "SHDN", "m": "VSS"})
s.text(-300, 580, "vss ties VSS to the simulator ground")

s.text(-400, 700, "TRIM CODE 16")
s.place("vsource", -300, 900, "name=vtrim4 value=0", {"p": "TRIM[4]", "m": "VDD"})
s.place("vsource", -100, 900, "name=vtrim[3:0] value=0", {"p": "TRIM[3:0]", "m": "VSS"})
s.place("vsource", 100, 900, "name=vitrim4 value=0", {"p": "ITRIM[4]", "m": "VDD"})
s.place("vsource", 300, 900, "name=vitrim[3:0] value=0", {"p": "ITRIM[3:0]", "m": "VSS"})
s.text(-300, 980, "Bit 4 is tied to VDD and bits 3 to 0 to VSS on both trims.")

s.text(600, -600, "LOADS")
s.place("capa", 700, -400, "name=cload value=5p m=1", {"p": "VREF", "m": "VSS"})
s.mos("nmos", "MIPTAT", 900, -400, "4u", "2u", "IPTAT", "IPTAT", "VSS", "VSS",
      note="diode loads, as a current input of the chip")
s.mos("nmos", "MIPTRT", 900, -200, "4u", "2u", "IPTRT", "IPTRT", "VSS", "VSS")

# Paths start at the folder of this schematic, so the deck runs from any netlist folder
includes = "\n".join(f".include [file normalize [xschem get current_dirname]/../build/xschem/{block}.spice]"
                     for block in BLOCKS)
s.lines.append(f"""C {{code_shown.sym}} 600 200 0 0 {{name=SIMULATION only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
{includes}
.option reltol=1e-4 rshunt=1e12
.control
set num_threads=1
op
print v(VREF) i(vdd)
.endc
"}}""")

s.write()
