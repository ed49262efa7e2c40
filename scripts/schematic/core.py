from sheet import Sheet

PC_W, PC_L = "1u", "3u"

# core resistor plan
UNIT = ("1u", "10.4u")       # R1 and lower R4 segment
TRIMSEG = ("4u", "1.41u")    # trim step segment
N_UNIT = 15                  # unit segments from A to the trim chain
N_BELOW = 22                  # trim segments between the unit part and tap 0
N_ABOVE = 14                 # trim segments between tap 31 and T


def chain(top, mids, bottom):
    """Labels for a series array, top instance first."""
    upper = ",".join([top] + mids)
    lower = ",".join(mids + [bottom])
    return upper, lower


def series_nets(prefix, count):
    if count <= 1:
        return []
    return [f"{prefix}[{count - 1}:1]"]


def pg_unit(sh, name, x, y, source, count, half=False):
    """Degeneration of `count` PG units from VDD to `source`."""
    l = "154u" if half else "77u"
    arr = f"[{count - 1}:0]" if count > 1 else ""
    mid = source + "_MID"
    sh.res(f"R{name}A{arr}", x, y, "1u", l, "VDD", mid)
    sh.res(f"R{name}B{arr}", x, y + 120, "1u", l, mid, source)


def core():
    sh = Sheet("core")
    sh.ports(["VDD", "VSS", "PG", "PC", "T", "A", "B", "VTAP", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"])

    # MP0 and cascode
    pg_unit(sh, "S0", 0, -900, "S0", 2)
    sh.text(40, -940, "two PG units, 40 kOhm each, 0.4 V at 10 uA")
    sh.mos("pmos", "MP0[1:0]", 0, -700, "8u", "2u", "D0", "PG", "S0", "VDD", ng=2)
    sh.text(60, -720, "8u/2u, PG unit mirror")
    sh.mos("pmos", "MC0[1:0]", 0, -580, "8u", "1u", "T", "PC", "D0", "VDD", ng=2)
    sh.text(60, -600, "8u/1u, PG unit cascode")

    # R4A AND TRIM TAPS
    n_trim = N_BELOW + 31 + N_ABOVE
    for side, bottom in (("A", "A"), ("B", "B")):
        x = 400 if side == "A" else 800
        top_unit = f"R{side}U"
        upper, lower = chain(f"X{side}", series_nets(f"U{side}", N_UNIT), bottom)
        sh.res(f"R4{side}U[{N_UNIT - 1}:0]", x, -200, *UNIT, upper, lower)
        if side == "A":
            mids = [f"H{side}[{N_ABOVE - 1}:1]", ",".join(f"TAP{i}" for i in range(31, -1, -1)), f"L{side}[{N_BELOW - 1}:1]"]
        else:
            mids = [f"M{side}[{n_trim - 1}:1]"]
        upper, lower = chain("T", mids, f"X{side}")
        sh.res(f"R4{side}T[{n_trim - 1}:0]", x, -500, *TRIMSEG, upper, lower)
    sh.text(440, -540, f"{N_ABOVE} + 31 + {N_BELOW} trim segments, 109 Ohm each")
    sh.text(440, -240, f"{N_UNIT} units of 2.76 kOhm")
    sh.text(840, -540, "R4B copies R4A segment for segment")

    # BIPOLAR PAIR
    sh.npn("Q1[159:0]", 400, 100, "A", "A", "VSS", 1)
    sh.text(460, 80, "160 x Nx=1, one Is draw each")
    sh.npn("Q2[159:0]", 800, 100, "B", "A", "E2", 8)
    sh.text(860, 80, "160 x Nx=8")
    sh.text(400, 200, "selft=0 on every npn. Self-heating is below 10 mK at 60 nA a unit, and with it on the card stalls the transient near zero current.")
    sh.res("R1[1:0]", 800, 300, *UNIT, "E2,R1_MID", "R1_MID,VSS")
    sh.text(840, 280, "two units, 5.5 kOhm, sets I from delta-Vbe")

    # CASCODE BIAS
    pg_unit(sh, "SB", 1300, -900, "SB", 1, half=True)
    sh.text(1340, -940, "2 x 1u/154u, 80 kOhm, half-unit degeneration")
    sh.mos("pmos", "MPB", 1300, -700, "4u", "2u", "NB", "PG", "SB", "VDD")
    sh.text(1360, -720, "half PG unit, 5 uA")
    sh.mos("nmos", "MNB", 1300, -400, "8u", "4u", "NB", "NB", "VSS", "VSS")
    sh.mos("nmos", "MNC", 1600, -400, "8u", "4u", "PC", "NB", "VSS", "VSS")
    sh.text(1640, -440, "copy of MNB, sinks the PC stack")
    sh.text(1360, -380, "8u/4u NMOS mirror, 1:1, low Vdsat keeps PC sink saturated hot")
    pg_unit(sh, "SC", 1600, -900, "SC", 1, half=True)
    sh.text(1640, -940, "2 x 1u/154u, same as SB")
    sh.mos("pmos", "MPC", 1600, -700, PC_W, PC_L, "PC", "PC", "SC", "VDD")
    sh.text(1660, -720, f"{PC_W}/{PC_L}, sets mirror Vds about 0.5 V")

    # TRIM DECODE
    for k in range(5):
        sh.mos("pmos", f"MIP{k}", 2000 + 200 * k, -700, "2u", "0.45u", f"TRIM{k}_N", f"TRIM{k}", "VDD", "VDD")
        sh.mos("nmos", f"MIN{k}", 2000 + 200 * k, -580, "1u", "0.45u", f"TRIM{k}_N", f"TRIM{k}", "VSS", "VSS")
    sh.text(2000, -800, "bit inverters, 2u and 1u at 0.45u")

    # TAP TREE
    nodes = [f"TAP{i}" for i in range(32)]
    for level in range(5):
        parents = []
        for j in range(len(nodes) // 2):
            out = "VTAP" if level == 4 else f"SEL{level}_{j}"
            y = -200 + 140 * j
            x = 2000 + 300 * level
            low, high = nodes[2 * j], nodes[2 * j + 1]
            sh.mos("nmos", f"MS{level}_{j}L", x, y, "1u", "0.45u", out, f"TRIM{level}_N", low, "VSS")
            sh.mos("pmos", f"MSP{level}_{j}L", x + 120, y, "2u", "0.45u", out, f"TRIM{level}", low, "VDD")
            sh.mos("nmos", f"MS{level}_{j}H", x, y + 70, "1u", "0.45u", out, f"TRIM{level}", high, "VSS")
            sh.mos("pmos", f"MSP{level}_{j}H", x + 120, y + 70, "2u", "0.45u", out, f"TRIM{level}_N", high, "VDD")
            parents.append(out)
        nodes = parents
    sh.text(2000, -260, "transmission gates, NMOS 1u/0.45u and PMOS 2u/0.45u, gates only on VTAP so no DC in any switch")
    sh.text(2000, -230, "The PMOS half carries the taps near 1.1 V while VDD is below about 2 V, where the NMOS half alone is off.")
    sh.write()


if __name__ == "__main__":
    core()
