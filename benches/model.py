#!/usr/bin/env python3
import json
import math
import sys

from sumtra import decks, fixtures, model, ngspice, noise

TEMPS = model.TEMPS
NOISE_TEMP = 125    # the hot end, where the noise row is held
NODE_LIMIT_PCT = 3.0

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


def device_deck(header, design, temps):
    lines = ["SUMTRA model parameters: npn units and resistor segments", f".include {header}"]
    for name, scale in (("ref", 1.0), ("high", 1.25)):
        lines.append(NPN.format(name=name, scale=scale, nx1=design.q1_nx, nx2=design.q2_nx))
    lines.append(RESISTORS.format(unit_w=design.unit[0], unit_l=design.unit[1],
                                  segment_w=design.segment[0], segment_l=design.segment[1]))
    control = [".control", "set num_threads=1", "set numdgt=8", f"foreach celsius {' '.join(str(t) for t in temps)}",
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


# Read against round levels, since a figure line carries six digits.
REFERENCE_PROBES = {
    "vref": ("v(vref)", 1.2),
    "vtap": ("v(xdut.xopen.vtap)", 1.0),
    "a": ("v(xdut.a)", 0.0),
    "b": ("v(xdut.b)", 0.0),
    "pg": ("v(xdut.pg)", 0.0),
    "pc": ("v(xdut.xopen.pc)", 0.0),
    "erramp_vos": ("v(xdut.b) - v(xdut.a)", 0.0),
}
for node in fixtures.ERRAMP_NODES:
    REFERENCE_PROBES[f"erramp_{node}"] = (f"v(xdut.xopen.xerramp.{node})", 0.0)
for node in fixtures.BUFFER_NODES:
    REFERENCE_PROBES[f"buffer_{node}"] = (f"v(xdut.xopen.xbuffer.{node})", 0.0)


def reference_control(temps):
    """A .dc temperature sweep of the reference in two halves, walking out from
    the middle, or one operating point when temps holds one temperature."""
    probes = {label: f"{probe} - {offset:g}" for label, (probe, offset) in REFERENCE_PROBES.items()}
    if len(temps) == 1:
        return "\n".join(fixtures.sweep(temps, probes, "_cold")), list(temps), []
    cold = [t for t in temps if t <= 27][::-1]
    hot = [t for t in temps if t > 27]
    lines = []
    for half, part in (("_cold", cold), ("_hot", hot)):
        lines += fixtures.sweep(part, probes, half)
    return "\n".join(lines), cold, hot


def curve(figures, label, count):
    values = figures[label]
    if len(values) != count:
        raise ngspice.SimulationError(f"{label}: expected {count} temperatures, read {len(values)}")
    return values


def main():
    point = "--point" in sys.argv[1:]
    temps = [27] if point else TEMPS
    folder = decks.run_folder()
    header = decks.environment("SIGNOFF_HEADER")
    design = model.Design()

    # DEVICE BENCHES
    deck, labels = device_deck(header, design, temps)
    figures = ngspice.run(deck, folder, "devices", labels)
    devices = {label: curve(figures, label, len(temps)) for label in labels}

    # REFERENCE
    control, cold, hot = reference_control(temps)
    deck = decks.reference_deck("SUMTRA VREF against temperature, code 16", SUPPLY, control)
    names = [f"{label}{half}" for label in REFERENCE_PROBES for half in ("_cold", "_hot") if half == "_cold" or hot]
    figures = ngspice.run(deck, folder, "reference", names)
    reference = {}
    for label, (_, offset) in REFERENCE_PROBES.items():
        values = curve(figures, f"{label}_cold", len(cold))[::-1] + (curve(figures, f"{label}_hot", len(hot)) if hot else [])
        reference[label] = [value + offset for value in values]
    if not decks.in_window(model.curve_at(temps, reference["vref"], 27.0)):
        print(f"VREF at 27 C lies outside {decks.WINDOW}, so no figure is printed")
        return 1

    # AMPLIFIERS ALONE
    # Each sits at the levels that the core gives it in the reference, and
    # gives the model its offset or ratio.
    noise_temp = None if point else NOISE_TEMP
    erramp = fixtures.erramp(folder, "erramp", temps, reference, noise_temp)
    buffer = fixtures.buffer(folder, "buffer", temps, reference, design.buffer_gain, noise_temp)
    erramp_match = fixtures.largest_node_gap(erramp, {node: reference[f"erramp_{node}"] for node in fixtures.ERRAMP_NODES},
                                             fixtures.ERRAMP_NODES)
    buffer_match = fixtures.largest_node_gap(buffer, {node: reference[f"buffer_{node}"] for node in fixtures.BUFFER_NODES},
                                             fixtures.BUFFER_NODES)

    # An amplifier bench away from the block's operating point would give the
    # model another amplifier, so no figure is printed then.
    for name, (gap, node) in (("erramp", erramp_match), ("buffer", buffer_match)):
        if gap > NODE_LIMIT_PCT:
            print(f"{name} bench: node {node} lies {gap:.2f}% from the reference, past {NODE_LIMIT_PCT}%, so no figure is printed")
            return 1

    # MODEL AGAINST THE REFERENCE
    situ_ratio = [vref / vtap for vref, vtap in zip(reference["vref"], reference["vtap"])]
    parameters = model.Parameters.from_benches(design, temps, devices, erramp["vos"], buffer["ratio"])
    predicted = [model.vref(parameters, temp) for temp in temps]
    for index, temp in enumerate(temps):
        print(f"{temp:5.0f} C  circuit {reference['vref'][index]:.6f} V  model {predicted[index]:.6f} V"
              f"  gap {1e3 * (predicted[index] - reference['vref'][index]):+.3f} mV"
              f"  vtap circuit {reference['vtap'][index]:.6f} V model {model.vtap(parameters, temp):.6f} V")
        print(f"{temp:5.0f} C  erramp offset alone {1e6 * erramp['vos'][index]:+.2f} uV, in the reference"
              f" {1e6 * reference['erramp_vos'][index]:+.2f} uV, gm {1e6 * erramp['gm'][index]:.2f} uS,"
              f" output current against PG {1e12 * erramp['output_slope'][index]:+.1f} pA/V;"
              f"  buffer ratio alone {buffer['ratio'][index]:.6f}, in the reference {situ_ratio[index]:.6f}")
    print(f"erramp_node_gap_pct = {erramp_match[0]:.3f}")
    print(f"buffer_node_gap_pct = {buffer_match[0]:.3f}")
    print(f"largest node gaps at erramp {erramp_match[1]} and buffer {buffer_match[1]}")
    print(f"unit_tc1_ppm = {1e6 * parameters.unit.tc1:.2f}")
    print(f"segment_tc1_ppm = {1e6 * parameters.segment.tc1:.2f}")
    print(f"g_27 = {model.preamp_gain(parameters, 27.0):.3f}")
    print(f"erramp_weight = {model.offset_weight(parameters, 27.0):.3f}")
    record = {
        "corner": decks.environment("SIGNOFF_CORNER"),
        "temps": temps,
        "circuit_vref": reference["vref"],
        "circuit_vtap": reference["vtap"],
        "devices": devices,
        "erramp_vos": erramp["vos"],
        "erramp_output_slope": erramp["output_slope"],
        "erramp_gm": erramp["gm"],
        "buffer_ratio": buffer["ratio"],
        "situ_erramp_vos": reference["erramp_vos"],
        "situ_buffer_ratio": situ_ratio,
        "node_gap_pct": {"erramp": erramp_match[0], "buffer": buffer_match[0]},
    }

    # NOISE
    # The core's and the other blocks' terms come from .noise of the whole
    # reference, the amplifiers' from their own benches at their inputs.
    if not point:
        deck = decks.reference_deck("SUMTRA VREF noise by generator", SUPPLY.replace("{vdd}", "{vdd} ac 1"),
                                    NOISE.format(temp=NOISE_TEMP))
        circuit_noise = ngspice.run(deck, folder, "noise", ["vn_total"])["vn_total"][0]
        groups = noise.group(noise.read_raw((folder / "noise2.raw").read_text()))
        amplifiers = {
            "erramp": (erramp["noise"]["flicker"], erramp["noise"]["white"], model.offset_weight(parameters, NOISE_TEMP)),
            "buffer": (buffer["noise"]["flicker"], buffer["noise"]["white"],
                       model.curve_at(temps, buffer["ratio"], NOISE_TEMP)),
        }
        terms = model.noise_terms(groups, amplifiers)
        for term in terms:
            print(f"noise {term.name}: {1e6 * math.sqrt(term.power()):.3f} uV at VREF, weight {term.weight:.3f}")
        print(f"noise_circuit_uv = {1e6 * circuit_noise:.4f}")
        print(f"noise_uv = {1e6 * model.band_noise(terms):.4f}")
        print(f"erramp_flicker_uv = {1e6 * math.sqrt(erramp['noise']['flicker'] * math.log(100)):.4f}")
        print(f"erramp_white_nv = {1e9 * math.sqrt(erramp['noise']['white']):.3f}")
        print(f"buffer_flicker_uv = {1e6 * math.sqrt(buffer['noise']['flicker'] * math.log(100)):.4f}")
        record.update({
            "noise_groups": [[block, part, kind, power] for (block, part, kind), power in sorted(groups.items())],
            "noise_temp": NOISE_TEMP,
            "noise_circuit_uv": 1e6 * circuit_noise,
            "amplifier_noise": {name: {"flicker": bench["noise"]["flicker"], "white": bench["noise"]["white"],
                                       "band": bench["noise"]["band"]}
                                for name, bench in (("erramp", erramp), ("buffer", buffer))},
        })
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    print(f"vref_error_mv = {1e3 * model.largest_gap(predicted, reference['vref']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
