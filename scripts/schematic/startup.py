from sheet import Sheet


SENSE_W, SENSE_L = "1u", "4u"
LOAD_W, LOAD_L = "0.5u", "100u"
N_LIMIT = 20


def startup():
    sh = Sheet("startup")
    sh.ports(["VDD", "VSS", "PG", "SHDN"])

    # SHUTDOWN
    sh.mos("pmos", "MPI0", 0, -700, "2u", "0.45u", "SHDN_N", "SHDN", "VDD", "VDD")
    sh.mos("nmos", "MNI0", 0, -580, "1u", "0.45u", "SHDN_N", "SHDN", "VSS", "VSS")
    sh.text(60, -620, "SHDN inverter, 2u and 1u at 0.45u, static so no bias current")
    sh.mos("pmos", "MPOFF", 300, -700, "2u", "0.45u", "PG", "RUN", "VDD", "VDD")
    sh.text(360, -720, "holds PG at VDD in shutdown and below the supply detector's threshold")

    # CORE CURRENT SENSE
    sh.mos("pmos", "MPS", 600, -700, SENSE_W, SENSE_L, "SENSE", "PG", "VDD", "VDD")
    sh.text(660, -720, f"{SENSE_W}/{SENSE_L}, PG copy well below one unit")
    sh.mos("nmos", "MNS1", 600, -500, LOAD_W, LOAD_L, "SENSE", "SHDN_N", "LOAD", "VSS")
    sh.mos("nmos", "MNS0", 600, -380, LOAD_W, LOAD_L, "LOAD", "VDD", "VSS", "VSS")
    sh.text(660, -480, f"two {LOAD_W}/{LOAD_L} in series, weak load sets the release threshold")
    sh.text(660, -360, "MNS0 stays on so LOAD never floats in shutdown, which stalls the cold transient")
    sh.mos("nmos", "MNSR", 900, -500, "1u", "0.45u", "SENSE", "SHDN", "VSS", "VSS")
    sh.text(960, -480, "clears SENSE in shutdown")
    sh.mos("pmos", "MPH0", 300, -500, "4u", "4u", "HYST", "PG", "VDD", "VDD")
    sh.mos("pmos", "MPH1", 300, -380, "1u", "0.45u", "SENSE", "FIRE", "HYST", "VDD")
    sh.text(360, -400, "1u/0.45u switch, carries only the hysteresis copy")
    sh.text(360, -520, "adds four sense copies once released, so SENSE snaps instead of resting at the inverter threshold at low supply")
    sh.cap("CS", 900, -300, "25u", "25u", "SENSE", "VSS")
    sh.text(940, -280, "about 1 pF on SENSE")
    sh.mos("pmos", "MPI1", 1200, -700, "1u", "0.45u", "FIRE", "SENSE", "VDD", "VDD")
    sh.mos("nmos", "MNI1", 1200, -580, "1u", "0.45u", "FIRE", "SENSE", "VSS", "VSS")
    sh.text(1260, -620, "1u/0.45u, light load on SENSE")
    sh.mos("pmos", "MPI2", 1500, -700, "2u", "0.45u", "FIRE_N", "FIRE", "VDD", "VDD")
    sh.mos("nmos", "MNI2", 1500, -580, "1u", "0.45u", "FIRE_N", "FIRE", "VSS", "VSS")
    sh.text(1560, -620, "2u and 1u, drives the replica switch MPE1")

    # SUPPLY DETECTOR
    sh.mos("pmos", "MPV1", 0, 400, "2u", "2u", "V2", "V2", "VDD", "VDD")
    sh.text(60, 380, "PMOS diode, V2 follows VDD less one |Vtp|")
    sh.mos("nmos", "MNV0A", 0, 640, "0.5u", "100u", "V2", "VDD", "V2MID", "VSS")
    sh.mos("nmos", "MNV0B", 0, 760, "0.5u", "100u", "V2MID", "VDD", "V2LOW", "VSS")
    sh.mos("nmos", "MNVS0", 0, 880, "1u", "0.45u", "V2LOW", "SHDN_N", "VSS", "VSS")
    sh.text(60, 700, "two 0.5u/100u in series, under 1.5 uA at 3.6 V")
    sh.mos("nmos", "MNV1", 300, 640, "2u", "1u", "LOWSUP", "V2", "NV1", "VSS")
    sh.mos("nmos", "MNV2", 300, 760, "2u", "1u", "NV1", "NV1", "NV2", "VSS")
    sh.mos("nmos", "MNVS1", 300, 880, "1u", "0.45u", "NV2", "SHDN_N", "VSS", "VSS")
    sh.text(360, 620, "2u/1u pair needs two Vtn on V2, so LOWSUP falls past |Vtp| + 2 Vtn (2.1 V tt, 1.6 V ff_hot, 2.4 V ss_cold)")
    sh.text(360, 740, "The diode-connected MNV2 also starves this side in subthreshold, so LOWSUP stays high while VDD is below every threshold.")
    sh.text(360, 860, "MNVS0 and MNVS1 cut both branches in shutdown")
    sh.mos("nmos", "MNVH", 600, 760, "0.5u", "20u", "LOWSUP", "RUN", "NV2", "VSS")
    sh.text(660, 740, "latches LOWSUP low once RUN rises, so RUN snaps instead of creeping up with a slow ramp, which stopped the solver")
    sh.mos("pmos", "MPV3", 300, 400, "0.5u", "100u", "LOWSUP", "VSS", "VDD", "VDD")
    sh.text(360, 420, "weak pull-up, under 1 uA")
    sh.mos("nmos", "MNSL", 600, 640, "1u", "0.45u", "SENSE", "LOWSUP", "VSS", "VSS")
    sh.text(660, 620, "keeps the kick armed while the supply is low")
    sh.mos("pmos", "MPN0", 900, 400, "2u", "0.45u", "RUNP", "SHDN", "VDD", "VDD")
    sh.mos("pmos", "MPN1", 900, 520, "2u", "0.45u", "RUN", "LOWSUP", "RUNP", "VDD")
    sh.mos("nmos", "MNN0", 900, 640, "1u", "0.45u", "RUN", "SHDN", "VSS", "VSS")
    sh.mos("nmos", "MNN1", 1200, 640, "1u", "0.45u", "RUN", "LOWSUP", "VSS", "VSS")
    sh.text(960, 380, "RUN is SHDN nor LOWSUP. Below the threshold PG is held at VDD, so the core, its tap switches and the error amplifier wake together once every switch can conduct.")

    # SWITCHED PG REPLICA
    sh.mos("pmos", "MPE0", 0, -200, "4u", "0.45u", "RTOP0", "SHDN", "VDD", "VDD")
    sh.mos("pmos", "MPE1", 0, -80, "4u", "0.45u", "RTOP", "FIRE_N", "RTOP0", "VDD")
    sh.text(60, -100, "two series switches, either one opens the replica")
    sh.res("RRA", 300, -200, "1u", "77u", "RTOP", "RMID")
    sh.res("RRB", 300, -80, "1u", "77u", "RMID", "RSRC")
    sh.text(340, -160, "2 x 1u/77u, the PG unit degeneration, so the replica copies MP0")
    sh.mos("pmos", "MPR", 300, 100, "8u", "2u", "PG", "PG", "RSRC", "VDD", ng=2)
    sh.text(360, 80, "PG unit replica, diode connected")

    # CURRENT LIMITED SINK
    sh.res(f"RLIM[{N_LIMIT - 1}:0]", 700, -100, "1u", "77u", f"PG,LIM[{N_LIMIT - 1}:1]", f"LIM[{N_LIMIT - 1}:1],KNEE")
    sh.text(740, -140, f"{N_LIMIT} x 20 kOhm, about half a unit into the replica")
    sh.mos("nmos", "MNE0", 700, 100, "1u", "0.45u", "KNEE", "FIRE", "SINK", "VSS")
    sh.mos("nmos", "MNE1", 700, 220, "1u", "0.45u", "SINK", "RUN", "VSS", "VSS")
    sh.text(760, 160, "1u/0.45u switches, RLIM sets the current")
    sh.write()


if __name__ == "__main__":
    startup()
