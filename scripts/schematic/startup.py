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
    sh.mos("pmos", "MPV1", 0, 400, "0.5u", "50u", "V2", "V2", "VDD", "VDD")
    sh.mos("nmos", "MNV0", 0, 640, "0.5u", "50u", "V2", "V2", "V2LOW", "VSS")
    sh.mos("nmos", "MNVS0", 0, 880, "1u", "0.45u", "V2LOW", "SHDN_N", "VSS", "VSS")
    sh.text(60, 380, "PMOS and NMOS diodes in series, 0.5u/50u each, about 0.5 uA at 3.6 V")
    sh.mos("nmos", "MNV1", 300, 640, "4u", "50u", "LOWSUP", "V2", "NV2", "VSS")
    sh.mos("nmos", "MNVS1", 300, 880, "1u", "0.45u", "NV2", "SHDN_N", "VSS", "VSS")
    sh.text(360, 620, "copies the diode chain eight times against MPV3, so LOWSUP falls past about |Vtp| + 1.7 Vtn (1.7 V tt, 1.2 V ff_hot, 2.0 V ss_cold)")
    sh.text(360, 740, "Below every threshold the copy needs |Vtp| + Vtn and the pull-up only |Vtp|, so LOWSUP stays high however weak both are.")
    sh.text(360, 860, "MNVS0 and MNVS1 cut both branches in shutdown")
    sh.mos("pmos", "MPV3", 300, 400, "0.5u", "100u", "LOWSUP", "VSS", "VDD", "VDD")
    sh.text(360, 420, "weak pull-up, under 1 uA")
    sh.cap("CLOW", 0, 1000, "10u", "10u", "VDD", "LOWSUP")
    sh.text(40, 1020, "about 0.15 pF, holds LOWSUP near VDD on a ramp, where MPV3 alone lags and the Schmitt trigger read the supply as good at 0.1 V")
    sh.mos("nmos", "MNSL", 600, 640, "1u", "0.45u", "SENSE", "LOWB", "VSS", "VSS")
    sh.text(660, 620, "keeps the kick armed while the supply is low")
    sh.mos("pmos", "MPT0", 600, 1000, "2u", "0.45u", "TP", "LOWSUP", "VDD", "VDD")
    sh.mos("pmos", "MPT1", 600, 1120, "2u", "0.45u", "SUPOK", "LOWSUP", "TP", "VDD")
    sh.mos("nmos", "MNT1", 600, 1240, "1u", "0.45u", "SUPOK", "LOWSUP", "TN", "VSS")
    sh.mos("nmos", "MNT0", 600, 1360, "1u", "0.45u", "TN", "LOWSUP", "VSS", "VSS")
    sh.mos("pmos", "MPT2", 900, 1120, "1u", "0.45u", "VSS", "SUPOK", "TP", "VDD")
    sh.mos("nmos", "MNT2", 900, 1240, "1u", "0.45u", "VDD", "SUPOK", "TN", "VSS")
    sh.text(660, 980, "Schmitt inverter on LOWSUP, so RUN snaps instead of creeping up with a slow ramp, which stopped the solver as MPOFF and the sink fought over PG")
    sh.mos("pmos", "MPT3", 1200, 1000, "2u", "0.45u", "LOWB", "SUPOK", "VDD", "VDD")
    sh.mos("nmos", "MNT3", 1200, 1120, "1u", "0.45u", "LOWB", "SUPOK", "VSS", "VSS")
    sh.mos("pmos", "MPN0", 900, 400, "2u", "0.45u", "RUNP", "SHDN", "VDD", "VDD")
    sh.mos("pmos", "MPN1", 900, 520, "2u", "0.45u", "RUN", "LOWB", "RUNP", "VDD")
    sh.mos("nmos", "MNN0", 900, 640, "1u", "0.45u", "RUN", "SHDN", "VSS", "VSS")
    sh.mos("nmos", "MNN1", 1200, 640, "1u", "0.45u", "RUN", "LOWB", "VSS", "VSS")
    sh.text(960, 380, "RUN is SHDN nor LOWB. Below the threshold PG is held at VDD, so the core, its tap switches and the error amplifier wake together once every switch can conduct.")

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
