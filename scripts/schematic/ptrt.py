from sheet import Sheet

s = Sheet("ptrt")
R3_UNIT = "75.75u"
text = s.text


def mos(kind, x, y, name, w, l, ng, d, g, source, b, note=None):
    s.mos(kind, name, x, y, w, l, d, g, source, b, ng=ng, note=note)


def res(model, x, y, name, w, l, p, m, note=None):
    s.res(name, x, y, w, l, p, m, note=note, model=model)


def cap(x, y, name, w, l, c0, c1, note=None):
    s.cap(name, x, y, w, l, c0, c1, note=note)


s.ports("VDD VSS PG T IPTAT IPTRT SENSE SENSEIN ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 SHDN".split())
text(-400, -480, "No PC here. IPTAT has no room for a cascode at 3.0 V and 125 C, and the PTAT copy into F needs none.")

# IPTAT
text(0, -500, "IPTAT OUTPUT", 0.4)
res("rppd", 0, -400, "RA1", "1u", "77u", "VDD", "SA1", "40 kOhm with RA2, 0.4 V at 10 uA")
res("rppd", 0, -300, "RA2", "1u", "77u", "SA1", "SA", "second half of the 40 kOhm")
mos("pmos", 0, -150, "MPA", "8u", "2u", 2, "IPTAT", "PG", "SA", "VDD",
    "one PG unit, uncascoded because 8u/2u alone needs 0.47 V at 125 C")

# PTAT COPY
text(600, -500, "PTAT COPY", 0.4)
res("rppd", 600, -400, "RP1[2:0]", "1u", "154u", "VDD", "SP1", "three half units, 80 kOhm each")
res("rppd", 600, -300, "RP2[2:0]", "1u", "154u", "SP1", "SP", "second half, same as RP1")
mos("pmos", 600, -150, "MPP[2:0]", "4u", "2u", 1, "F", "PG", "SP", "VDD", "1.5 PG units, 15 uA at 27 C")

# V-TO-I
text(1200, -500, "V-TO-I CONVERTER", 0.4)
mos("nmos", 1200, -400, "MNF", "20u", "1u", 2, "F", "FG", "SENSE", "VSS", "wide follower, low Vdsat above T")
res("rppd", 1200, -250, "R3A[1:0]", "1u", R3_UNIT, "SENSE", "R3_1",
    "R3 places the zero 2.2 C below -55 C with T at 1.076 V. Over mismatch the zero sits 0.6 C above its nominal on average, and the error at 125 C spreads 1.6 times as far as at -40 C, so this depth balances the two ends two sigma out. T is used, not the trimmed VTAP, because its PTAT part follows the core current, which cuts the zero's spread over mismatch by about 30%. 1 mV on T moves the zero by 0.2 C.")
for index in range(1, 10):
    letter = "ABCDEFGHIJ"[index]
    res("rppd", 1200, -250 + 80 * index, f"R3{letter}[1:0]", "1u", R3_UNIT, f"R3_{index}", f"R3_{index + 1}",
        "same unit as R3A, for matching")
text(1230, -190, "ten pairs of rppd units, 101.2 kOhm with RS3")
res("rsil", 1200, 580, "RS3", "1u", "430u", "R3_10", "VSS", "3 kOhm rsil share, balances the rppd TC")

# OTA
text(1800, -500, "OTA", 0.4)
mos("pmos", 1800, -400, "MPL1", "8u", "10u", 2, "OD", "OD", "VDD", "VDD", "long loads, low gm for offset")
mos("pmos", 2100, -400, "MPL2", "8u", "10u", 2, "FG", "OD", "VDD", "VDD", "matches MPL1")
mos("nmos", 1800, -250, "MNI1", "60u", "8u", 6, "OD", "T", "TAIL", "VSS", "480 um2 pair for offset")
mos("nmos", 2100, -250, "MNI2", "60u", "8u", 6, "FG", "SENSEIN", "TAIL", "VSS",
    "SENSEIN is joined to SENSE in the top level, so a testbench can break the loop there")
mos("nmos", 1800, -100, "MNTL", "10u", "2u", 2, "TAIL", "NB", "VSS", "VSS", "5 uA tail")
cap(2100, -100, "CC[3:0]", "19.975u", "19.975u", "FG", "VSS",
    "2.4 pF, dominant pole at FG. Four units, because a drawn plate is at most 30u. 19.975u keeps the 2.406 pF of one 40u plate, edge term included.")

# OTA BIAS
text(2400, -500, "OTA BIAS", 0.4)
res("rppd", 2400, -400, "RB1", "1u", "154u", "VDD", "SB1", "half PG unit")
res("rppd", 2400, -300, "RB2", "1u", "154u", "SB1", "SB", "second half, same as RB1")
mos("pmos", 2400, -150, "MPB", "4u", "2u", 1, "NB", "PG", "SB", "VDD", "5 uA")
mos("nmos", 2400, 0, "MNBD", "10u", "2u", 2, "NB", "NB", "VSS", "VSS", "same as MNTL")

# DIFFERENCE DIODE
text(0, 100, "DIFFERENCE DIODE", 0.4)
mos("nmos", 0, 200, "MNT", "20u", "2u", 2, "F", "F", "DG", "VSS", "stacked diode lifts F above T")
mos("nmos", 0, 350, "MNB[24:0]", "1u", "8u", 1, "DG", "DG", "VSS", "VSS", "25 units, long for matching")

# OUTPUT MIRROR AND GAIN TRIM
text(600, 100, "OUTPUT MIRROR", 0.4)
text(900, 1050, "GAIN TRIM", 0.4)
mos("nmos", 600, 200, "MNOC", "20u", "2u", 2, "X", "F", "NC", "VSS", "cascode, same size as MNT")
mos("nmos", 600, 350, "MNM[19:0]", "1u", "8u", 1, "NC", "DG", "VSS", "VSS",
    "20 units, gain 0.80 at code 0 for the low rppd sheet")
legs = [("MNQ4[3:0]", "1u", "ND4"), ("MNQ3[1:0]", "1u", "ND3"), ("MNQ2", "1u", "ND2"),
        ("MNQ1", "0.5u", "ND1"), ("MNQ0A", "0.5u", "NQ0")]
weights = {4: "MSB, 4 units", 3: "2 units", 2: "1 unit", 1: "half unit"}
for bit, (name, w, drain) in zip((4, 3, 2, 1, 0), legs):
    x = 900 + 300 * (4 - bit)
    mos("nmos", x, 1150, name, w, "8u", 1, drain, "DG", "VSS", "VSS", weights.get(bit, "LSB, quarter unit"))
    mos("nmos", x, 1300, f"MNS{bit}", "1u", "0.5u", 1, f"ND{bit}", f"ITRIM{bit}", "NC", "VSS",
        "1u/0.5u switch, small against its 8u-long leg")
mos("nmos", 2400, 1150, "MNQ0B", "0.5u", "8u", 1, "ND0", "DG", "NQ0", "VSS",
    "series pair, 16u exceeds the 10u model range")
text(900, 1360, "1.04% a step, gain 0.96 at code 16, 1u/0.5u switches")
text(900, 1390, "The step covers the rppd sheet at both corners with the mismatch spread on top, about 1 C of trim error at 125 C.")

mos("pmos", 0, 700, "MPD", "16u", "8u", 4, "XD", "X", "VDD", "VDD", "128 um2 for matching, Vdsat 0.4 V at 9 uA")
mos("pmos", 0, 850, "MPDC", "16u", "1u", 4, "X", "PG", "XD", "VDD",
    "cascodes on PG, which sits 1.65 V below VDD")
mos("pmos", 600, 700, "MPO", "16u", "8u", 4, "XO", "X", "VDD", "VDD", "1:1 with MPD")
mos("pmos", 600, 850, "MPOC", "16u", "1u", 4, "IPTRT", "PG", "XO", "VDD", "as MPDC")

# SHUTDOWN
text(1500, 650, "SHUTDOWN", 0.4)
mos("pmos", 1500, 750, "MPIV", "1u", "0.5u", 1, "SHDNB", "SHDN", "VDD", "VDD", "small, static")
mos("nmos", 1500, 900, "MNIV", "1u", "0.5u", 1, "SHDNB", "SHDN", "VSS", "VSS", "SHDN inverter")
mos("nmos", 1800, 900, "MNSF", "1u", "0.5u", 1, "FG", "SHDN", "VSS", "VSS",
    "follower off, T can stay up")
mos("nmos", 2100, 900, "MNSG", "1u", "0.5u", 1, "DG", "SHDN", "VSS", "VSS", "1u/0.5u pull-down, off in operation")
mos("nmos", 2400, 900, "MNSB", "1u", "0.5u", 1, "NB", "SHDN", "VSS", "VSS", "same as MNSG")
mos("pmos", 2100, 750, "MPSX", "1u", "0.5u", 1, "X", "SHDNB", "VDD", "VDD", "output mirror off")

s.write()
