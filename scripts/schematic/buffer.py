from sheet import Sheet

P = dict(
    pair_w="20u", pair_l="10u",
    load_w="8u", load_l="16u", load_seg=2,
    cs_w="4u", cs_l="4u", cs_n=2,
    clamp_w="16u", clamp_l="2u",
    fol_w="80u", fol_l="0.5u", fol_ng=8,
    bias_w="4u", bias_l="2u", sink_n=16,
    cc_w="22.47u", cc_n=4, rz_l="230u",
    rf_n=3, rg_n=20, unit_l="21u",
)

s = Sheet("buffer")
s.ports(["VDD", "VSS", "VTAP", "VREF", "FB", "FBIN", "PG", "PC", "SHDN"])

s.text(-400, -600, "BIAS")
s.string("RPTAIL", -120, -200, "1u", "154u", "VDD", "SPTAIL", 2, note="2 x 1u/154u, half-unit degeneration")
s.mos("pmos", "MPTAIL", 0, 0, "4u", "2u", "TAIL", "PG", "SPTAIL", "VDD",
      note="half PG unit, 5 uA tail")
s.string("RPLOAD", 480, -200, "1u", "154u", "VDD", "SPLOAD", 2, note="as RPTAIL")
s.mos("pmos", "MPLOAD", 600, 0, "4u", "2u", "GATE", "PG", "SPLOAD", "VDD",
      note="half PG unit, no cascode to keep GATE headroom at 3.0 V")
s.string("RPSINK", 1080, -200, "1u", "308u", "VDD", "SPSINK", 2, note="2 x 1u/308u, quarter-unit degeneration")
s.mos("pmos", "MPSINK", 1200, 0, "2u", "2u", "SINKBIAS", "PG", "SPSINK", "VDD",
      note="quarter PG unit, sink bias")
s.mos("nmos", "MNSINKB", 1200, 400, P["bias_w"], P["bias_l"], "SINKBIAS", "SINKBIAS", "VSS", "VSS",
      note="4u/2u diode, 1:16 to the follower sink")

s.text(-400, 800, "INPUT PAIR")
s.mos("pmos", "MINP[3:0]", 0, 1000, P["pair_w"], P["pair_l"], "STAGE1", "VTAP", "TAIL", "TAIL",
      note="4x 20u/10u a side, sized for flicker. N-well on TAIL keeps the tail source in saturation at ss_cold.")
s.mos("pmos", "MINM[3:0]", 600, 1000, P["pair_w"], P["pair_l"], "MIRROR", "FBIN", "TAIL", "TAIL",
      note="FBIN is joined to FB in the top level, so a testbench can break the loop there")

s.text(-400, 1200, "FIRST STAGE LOAD")
s.mos("nmos", "MLOADO", 0, 1400, P["load_w"], P["load_l"], "STAGE1", "MIRROR", "SLOADO", "VSS",
      note="8u/16u with 80 kOhm for low offset and flicker")
s.string("RLOADO", -100, 1550, "1u", "154u", "SLOADO", "VSS", P["load_seg"], note="2 x 1u/154u, 80 kOhm")
s.mos("nmos", "MLOADD", 600, 1400, P["load_w"], P["load_l"], "MIRROR", "MIRROR", "SLOADD", "VSS",
      note="matches MLOADO")
s.string("RLOADD", 500, 1550, "1u", "154u", "SLOADD", "VSS", P["load_seg"], note="as RLOADO")

s.text(-400, 1800, "SECOND STAGE")
s.mos("nmos", f"MCS[{P['cs_n'] - 1}:0]", 0, 2000, P["cs_w"], P["cs_l"], "GATE", "STAGE1", "VSS", "VSS",
      note="2x 4u/4u, STAGE1 near the mirror voltage for low systematic offset")
s.cap(f"CC[{P['cc_n'] - 1}:0]", 600, 2000, P["cc_w"], P["cc_w"], "GATE", "MILLER",
      note="3.0 pF Miller as four 22.47u squares, since a plate is at most 30u. They hold the area and edge "
           "capacitance of the single 45u square. 1.5 pF left 43 degrees at ff_hot with 10 pF, measured with the input pair's gate load on FB.")
s.res("RZ", 900, 2000, "1u", P["rz_l"], "MILLER", "STAGE1", note="60 kOhm, zero near the 1.0 to 1.2 MHz unity-gain frequency")

s.text(1200, 1800, "GATE CLAMP")
s.mos("pmos", "MPCLAMP", 1200, 2000, P["clamp_w"], P["clamp_l"], "CLAMPED", "PG", "GATE", "VDD", ng=2,
      note="16u/2u, four times MPLOAD's width, so it takes the load current once GATE nears SPLOAD. "
           "On a supply ramp the follower lacks headroom, and without it STAGE1 wound down toward VSS and GATE overshot VDD as the loop took over.")
s.mos("nmos", "MNBLEED", 1500, 2200, P["bias_w"], P["bias_l"], "CLAMPED", "SINKBIAS", "VSS", "VSS",
      note="one MSINK copy, a quarter unit. In regulation hot at 3.0 V GATE sits close to SPLOAD and the clamp conducts, "
           "and this sink keeps that current out of STAGE1, where it moved VREF by 5 mV.")
s.mos("nmos", "MNSPILL", 1800, 2200, "2u", "1u", "CLAMPED", "CLAMPED", "STAGE1", "VSS",
      note="2u/1u diode, passes the clamp current beyond MNBLEED's into STAGE1, so STAGE1 stays up while GATE is clamped")

s.text(-400, 2300, "FOLLOWER")
s.mos("nmos", "MFOL", 0, 2500, P["fol_w"], P["fol_l"], "VDD", "GATE", "VREF", "VSS", ng=P["fol_ng"],
      note="80u/0.5u, GATE 0.83 V below VDD at ss_cold")
s.mos("nmos", f"MSINK[{P['sink_n'] - 1}:0]", 600, 2500, P["bias_w"], P["bias_l"], "VREF", "SINKBIAS", "VSS", "VSS",
      note="16 diode copies, 40 uA")

s.text(-400, 2800, "FEEDBACK DIVIDER")
s.string("RF", 0, 3000, "1u", P["unit_l"], "VREF", "FB", P["rf_n"],
         note="5.5 kOhm units, gain 1 + 3/20 = 1.200 V over the 1.044 V zero-TC tap. The RG unit count sets the gain.")
s.string("RG", 0, 3200, "1u", P["unit_l"], "FB", "VSS", P["rg_n"], note="20 of the same 5.5 kOhm units")

s.text(-400, 3400, "SHUTDOWN")
s.mos("nmos", "MSDREF", 0, 3600, "10u", "0.45u", "VREF", "SHDN", "VSS", "VSS", note="10u/0.45u, pulls VREF to VSS")
s.mos("nmos", "MSDGATE", 600, 3600, "2u", "0.45u", "GATE", "SHDN", "VSS", "VSS", note="2u/0.45u, turns the follower off")

s.write()
