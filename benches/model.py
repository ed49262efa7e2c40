#!/usr/bin/env python3
import json
import math
import sys

from sumtra import decks, model, ngspice, noise

TEMPS = model.TEMPS
NOISE_TEMP = 125    # the hot end, where the noise row is held

# NPN UNITS
# One unit of each array at the core's unit current (10 uA / 160 at 27 C,
# PTAT) and at 1.25 times it, for the slope of Vbe against ln(Ie). Each has
# Vbc = 0 as in the core, and the Q2 unit's emitter sits on a PTAT source
# close to its delta-Vbe, so its collector sees the substrate as Q2 does.
NPN = """
* Q1 UNIT {name}
b1{name} 0 N1{name} i={scale}*62.5n*(temper+273.15)/300.15
vc1{name} N1{name} C1{name} 0
vs1{name} S1{name} 0 0
ve1{name} E1{name} 0 0
xq1{name} C1{name} N1{name} E1{name} S1{name} npn13G2 Nx={nx1} selft=0
* Q2 UNIT {name}
b2{name} 0 N2{name} i={scale}*62.5n*(temper+273.15)/300.15
vc2{name} N2{name} C2{name} 0
vs2{name} S2{name} 0 0
ve2{name} E2{name} R2{name} 0
be2{name} R2{name} 0 v=55m*(temper+273.15)/300.15
xq2{name} C2{name} N2{name} E2{name} S2{name} npn13G2 Nx={nx2} selft=0
"""

# RESISTOR SEGMENTS
# Each carries the branch current, 10 uA at 27 C and PTAT, with its body on VSS.
RESISTORS = """
bunit 0 RU i=10u*(temper+273.15)/300.15
xunit RU 0 0 rppd w={unit_w} l={unit_l} m=1 b=0
bsegment 0 RS i=10u*(temper+273.15)/300.15
xsegment RS 0 0 rppd w={segment_w} l={segment_l} m=1 b=0
"""

SUPPLY = "vdd VDD 0 {vdd}\nvshdn SHDN 0 0\n.include benches/loads.spice"

# The per-generator integrals of noise2 go to an ASCII raw file, because
# their names hold spaces that the control language can't loop over.
NOISE = """
option temp={temp}
op
noise v(vref) vdd dec 20 0.1 10 1
setplot noise2
let vn = onoise_total
echo "vn_total = $&vn"
set filetype=ascii
write noise2.raw
"""


def device_deck(header, design):
    lines = ["SUMTRA model parameters: npn units and resistor segments", f".include {header}"]
    for name, scale in (("ref", 1.0), ("high", 1.25)):
        lines.append(NPN.format(name=name, scale=scale, nx1=design.q1_nx, nx2=design.q2_nx))
    lines.append(RESISTORS.format(unit_w=design.unit[0], unit_l=design.unit[1],
                                  segment_w=design.segment[0], segment_l=design.segment[1]))
    control = [".control", "set num_threads=1", "set numdgt=8", f"foreach celsius {' '.join(str(t) for t in TEMPS)}",
               "  option temp=$celsius", "  op"]
    probes = {
        "unit_r": "v(ru) / (10u * ($celsius + 273.15) / 300.15)",
        "segment_r": "v(rs) / (10u * ($celsius + 273.15) / 300.15)",
    }
    for name in ("ref", "high"):
        for side in ("1", "2"):
            probes[f"q{side}_{name}_ie"] = f"i(ve{side}{name})"
            probes[f"q{side}_{name}_ic"] = f"i(vc{side}{name})"
            probes[f"q{side}_{name}_leak"] = f"i(vs{side}{name})"
            probes[f"q{side}_{name}_vbe"] = f"v(n{side}{name}) - v(e{side}{name})"
    for label, probe in probes.items():
        control += [f"  let value = {probe}", f'  echo "{label} = $&value"']
    control += ["end", ".endc", ".end", ""]
    return "\n".join(lines + control), list(probes)


def reference_control():
    """Both halves of a .dc temperature sweep of the reference, walking out from 20 and 35 C."""
    cold = [t for t in TEMPS if t <= 27][::-1]
    hot = [t for t in TEMPS if t > 27]
    probes = {"vref": "v(vref)", "vtap": "v(xdut.xopen.vtap)", "erramp_vos": "v(xdut.b) - v(xdut.a)"}
    lines = ["set numdgt=8"]
    for half, temps in (("cold", cold), ("hot", hot)):
        step = temps[1] - temps[0]
        for label, probe in probes.items():
            lines += decks.temperature_sweep(f"{temps[0]} {temps[-1]} {step}", probe, f"{label}_{half}")
    return "\n".join(lines), cold, hot, list(probes)


def curve(figures, label, count):
    values = figures[label]
    if len(values) != count:
        raise ngspice.SimulationError(f"{label}: expected {count} temperatures, read {len(values)}")
    return values


def main():
    folder = decks.run_folder()
    header = decks.environment("SIGNOFF_HEADER")
    design = model.Design()

    # BLOCK BENCHES
    deck, labels = device_deck(header, design)
    figures = ngspice.run(deck, folder, "devices", labels)
    devices = {label: curve(figures, label, len(TEMPS)) for label in labels}

    control, cold, hot, labels = reference_control()
    deck = decks.reference_deck("SUMTRA VREF against temperature, code 16", SUPPLY, control)
    names = [f"{label}_{half}" for label in labels for half in ("cold", "hot")]
    figures = ngspice.run(deck, folder, "reference", names)
    reference = {label: curve(figures, f"{label}_cold", len(cold))[::-1] + curve(figures, f"{label}_hot", len(hot))
                 for label in labels}
    if not decks.in_window(model.interpolate(TEMPS, reference["vref"], 27.0)):
        print(f"VREF at 27 C lies outside {decks.WINDOW}, so no figure is printed")
        return 1

    deck = decks.reference_deck("SUMTRA VREF noise by generator", SUPPLY.replace("{vdd}", "{vdd} ac 1"),
                                NOISE.format(temp=NOISE_TEMP))
    circuit_noise = ngspice.run(deck, folder, "noise", ["vn_total"])["vn_total"][0]
    groups = noise.group(noise.read_raw((folder / "noise2.raw").read_text()))

    # MODEL AGAINST THE REFERENCE
    # The two amplifiers are read in the reference's own operating point.
    ratio = [vref / vtap for vref, vtap in zip(reference["vref"], reference["vtap"])]
    parameters = model.Parameters.from_benches(design, TEMPS, devices, reference["erramp_vos"], ratio)
    predicted = [model.vref(parameters, temp) for temp in TEMPS]
    for temp, circuit, value, vtap in zip(TEMPS, reference["vref"], predicted, reference["vtap"]):
        print(f"{temp:5.0f} C  circuit {circuit:.6f} V  model {value:.6f} V  gap {1e3 * (value - circuit):+.3f} mV"
              f"  vtap circuit {vtap:.6f} V model {model.vtap(parameters, temp):.6f} V")
    terms = model.noise_terms(groups, model.offset_weight(parameters, NOISE_TEMP),
                              model.interpolate(TEMPS, ratio, NOISE_TEMP))
    for term in terms:
        print(f"noise {term.name}: {1e6 * math.sqrt(term.power()):.3f} uV at VREF, weight {term.weight:.3f}")
    print(f"noise_circuit_uv = {1e6 * circuit_noise:.4f}")
    print(f"noise_uv = {1e6 * model.band_noise(terms):.4f}")
    erramp = next(term for term in terms if term.name == "erramp flicker")
    print(f"erramp_flicker_uv = {1e6 * math.sqrt(erramp.input_flicker * math.log(100)):.4f}")
    print(f"unit_tc1_ppm = {1e6 * parameters.unit.tc1:.2f}")
    print(f"segment_tc1_ppm = {1e6 * parameters.segment.tc1:.2f}")
    print(f"g_27 = {model.preamp_gain(parameters, 27.0):.3f}")
    print(f"erramp_weight = {model.offset_weight(parameters, 27.0):.3f}")
    record = {
        "corner": decks.environment("SIGNOFF_CORNER"),
        "temps": TEMPS,
        "circuit_vref": reference["vref"],
        "circuit_vtap": reference["vtap"],
        "devices": devices,
        "erramp_vos": reference["erramp_vos"],
        "buffer_ratio": ratio,
        "noise_groups": [[block, part, kind, power] for (block, part, kind), power in sorted(groups.items())],
        "noise_temp": NOISE_TEMP,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    print(f"vref_error_mv = {1e3 * model.largest_gap(predicted, reference['vref']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
