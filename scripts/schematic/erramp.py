from sheet import Sheet

P = dict(
    pair_w="20u", pair_l="10u",
    sink_w="16u", sink_l="16u", sink_seg=4,
    casc_w="8u", casc_l="8u", cbias_seg=10,
    mir_w="8u", mir_l="16u", mir_seg=12,
    pcasc_w="2u", pcasc_l="8u",
    cap_w="28.6u", cap_n=16,
    seg_l="77u",                 # every rppd segment is a core PG-unit segment
)

s = Sheet("erramp")
s.ports(["VDD", "VSS", "INP", "INM", "PG", "PC"])

# quarter PG units: tail and both NMOS bias branches
def quarter(name, x, y, drain, note):
    s.string(f"R{name}", x - 120, y - 200, "1u", P["seg_l"], "VDD", f"S{name}", 8)
    s.mos("pmos", f"M{name}", x, y, "2u", "2u", drain, "PG", f"S{name}", "VDD", note=note)
    s.text(x - 80, y - 240, "8 x 1u/77u, 160 kOhm, quarter-unit degeneration")

s.text(-400, -600, "TAIL AND BIAS")
quarter("PTAIL", 0, 0, "TAIL", "quarter PG unit, 2.5 uA tail")
quarter("PNB", 600, 0, "NBIAS", "quarter PG unit, sink bias")
quarter("PNC", 1200, 0, "NCASC", "quarter PG unit, cascode bias")

s.mos("nmos", "MNB", 600, 400, P["sink_w"], P["sink_l"], "NBIAS", "NBIAS", "SNB", "VSS",
      note="16u/16u, copy of a fold sink")
s.string("RNB", 500, 550, "1u", P["seg_l"], "SNB", "VSS", P["sink_seg"], note="80 kOhm, as under the fold sinks")
s.mos("nmos", "MNC", 1200, 400, P["casc_w"], P["casc_l"], "NCASC", "NCASC", "SNC", "VSS",
      note="8u/8u, a cascode at twice its current")
s.string("RNC", 1100, 550, "1u", P["seg_l"], "SNC", "VSS", P["cbias_seg"],
         note="200 kOhm, fold nodes at 0.44 to 0.76 V. Sinks keep 90 mV past vdsat cold, the pair 84 mV at 0.43 V inputs hot.")

s.text(-400, 800, "INPUT PAIR")
s.mos("pmos", "MINP[3:0]", 0, 1000, P["pair_w"], P["pair_l"], "FOLDP", "INP", "TAIL", "TAIL",
      note="4x 20u/10u a side, sized for flicker. N-well on TAIL removes the body effect.")
s.mos("pmos", "MINM[3:0]", 600, 1000, P["pair_w"], P["pair_l"], "FOLDM", "INM", "TAIL", "TAIL",
      note="matches MINP")

s.text(-400, 1200, "FOLD SINKS")
s.mos("nmos", "MSINKP", 0, 1400, P["sink_w"], P["sink_l"], "FOLDP", "NBIAS", "SSINKP", "VSS",
      note="16u/16u, low overdrive. 80 kOhm below cuts sink noise.")
s.string("RSINKP", -100, 1550, "1u", P["seg_l"], "SSINKP", "VSS", P["sink_seg"], note="4 x 1u/77u, 80 kOhm")
s.mos("nmos", "MSINKM", 600, 1400, P["sink_w"], P["sink_l"], "FOLDM", "NBIAS", "SSINKM", "VSS",
      note="matches MSINKP")
s.string("RSINKM", 500, 1550, "1u", P["seg_l"], "SSINKM", "VSS", P["sink_seg"], note="as RSINKP")

s.text(-400, 1800, "NMOS CASCODES")
s.mos("nmos", "MCASP", 0, 2000, P["casc_w"], P["casc_l"], "MIRROR", "NCASC", "FOLDP", "VSS",
      note="8u/8u, long to keep cascode flicker low")
s.mos("nmos", "MCASM", 600, 2000, P["casc_w"], P["casc_l"], "PG", "NCASC", "FOLDM", "VSS",
      note="matches MCASP")

s.text(-400, 2300, "PMOS MIRROR")
s.string("RMIRP", -100, 2400, "1u", P["seg_l"], "VDD", "SMIRP", P["mir_seg"],
         note="240 kOhm, 0.3 V at 1.25 uA for low mirror noise and offset")
s.mos("pmos", "MMIRP", 0, 2600, P["mir_w"], P["mir_l"], "CMIRP", "MIRROR", "SMIRP", "VDD",
      note="8u/16u for matching")
s.mos("pmos", "MPCP", 0, 2800, P["pcasc_w"], P["pcasc_l"], "MIRROR", "PC", "CMIRP", "VDD",
      note="2u/8u, inverted like MPC so its Vsg follows PC over 0.28 to 1.67 V. Wider than W/L 0.25, the .op fails at ss_cold.")
s.string("RMIRM", 500, 2400, "1u", P["seg_l"], "VDD", "SMIRM", P["mir_seg"], note="as RMIRP")
s.mos("pmos", "MMIRM", 600, 2600, P["mir_w"], P["mir_l"], "CMIRM", "MIRROR", "SMIRM", "VDD",
      note="matches MMIRP")
s.mos("pmos", "MPCM", 600, 2800, P["pcasc_w"], P["pcasc_l"], "PG", "PC", "CMIRM", "VDD",
      note="matches MPCP")

s.text(-400, 3100, "COMPENSATION")
s.cap(f"CPG[{P['cap_n'] - 1}:0]", 0, 3300, P["cap_w"], P["cap_w"], "VDD", "PG",
      note="16x 28.6u square, 20 pF, dominant pole on PG. A MIM plate is at most 30 um.")

s.write()
