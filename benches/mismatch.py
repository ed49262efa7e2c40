#!/usr/bin/env python3
import sys

from sumtra import decks, fixtures, model, ngspice

# ARRAYS AND STRINGS
# The core's pair and strings, instance by instance as drawn, so that each
# unit draws its own mismatch. Both arrays take the same current, so their
# delta-Vbe is VT ln 8 but for the spread of Is.
FIXTURE = """
bq1 0 A i=10u
bq2 0 B i=10u
{q1}
{q2}
bstring_a 0 TA i=10u
bstring_b 0 TB i=10u
bone 0 R1TOP i=10u
{strings}
"""


def arrays(design):
    lines = []
    for index in range(design.q1_units):
        lines.append(f"xq1_{index} A A 0 0 npn13G2 Nx={design.q1_nx} selft=0")
    q1 = "\n".join(lines)
    lines = []
    for index in range(design.q2_units):
        lines.append(f"xq2_{index} B B 0 0 npn13G2 Nx={design.q2_nx} selft=0")
    return q1, "\n".join(lines)


def strings(design):
    """R4A and R4B from T down to ground through their units, with tap 16 on R4A; R1 alone."""
    unit = f"w={design.unit[0]} l={design.unit[1]} m=1 b=0"
    segment = f"w={design.segment[0]} l={design.segment[1]} m=1 b=0"
    lines = []
    for side in ("a", "b"):
        nodes = [f"T{side.upper()}"] + [f"{side}s{index}" for index in range(1, design.r4_segments)] + [f"{side}u0"]
        for index in range(design.r4_segments):
            lines.append(f"xr{side}s{index} {nodes[index]} {nodes[index + 1]} 0 rppd {segment}")
        nodes = [f"{side}u0"] + [f"{side}u{index}" for index in range(1, design.r4_units)] + ["0"]
        for index in range(design.r4_units):
            lines.append(f"xr{side}u{index} {nodes[index]} {nodes[index + 1]} 0 rppd {unit}")
    lines.append(f"xr1_0 R1TOP R1MID 0 rppd {unit}")
    lines.append(f"xr1_1 R1MID 0 0 rppd {unit}")
    return "\n".join(lines)


PAIR_TEMPS = (-40, 27, 125)
SUPPLY = "vdd VDD 0 {vdd}\nvshdn SHDN 0 0\n.include benches/loads.spice"
LEVELS = {"vref": "v(vref)", "vtap": "v(xdut.xopen.vtap)", "a": "v(xdut.a)", "b": "v(xdut.b)",
          "pg": "v(xdut.pg)", "pc": "v(xdut.xopen.pc)"}


def label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


def main():
    folder = decks.run_folder()
    header = decks.environment("SIGNOFF_HEADER")
    design = model.Design()

    # PAIR AND STRINGS
    # Tap 16 sits above the units and 22 + 16 segments, counted from the bottom
    # of R4A. The pair is read at both ends of the range as well, for the
    # temperature law of its mismatch.
    tap = design.r4_segments - (design.below + design.code)
    q1, q2 = arrays(design)
    control = [".control", "set num_threads=1", "set numdgt=8"]
    for temp in PAIR_TEMPS:
        control += [f"option temp={temp}", "op", "let value = v(a) - v(b)", f'echo "dvbe_{label(temp)} = $&value"']
    control += ["option temp=27", "op",
                "let value = v(tb) / v(ta) - 1", 'echo "r4_ratio = $&value"',
                f"let value = v(as{tap}) / v(r1top)", 'echo "rx_r1 = $&value"',
                ".endc", ".end", ""]
    deck = "\n".join(["SUMTRA mismatch of the core's pair and strings", f".include {header}",
                      FIXTURE.format(q1=q1, q2=q2, strings=strings(design))] + control)
    pair_names = [f"dvbe_{label(temp)}" for temp in PAIR_TEMPS]
    fixture = ngspice.run(deck, folder, "fixture", pair_names + ["r4_ratio", "rx_r1"])

    # LEVELS IN THE REFERENCE
    control = ["set numdgt=8", "option temp=27", "op"]
    for name, probe in LEVELS.items():
        control += [f"let value = {probe}", f'echo "{name} = $&value"']
    deck = decks.reference_deck("SUMTRA amplifier levels at code 16", SUPPLY, "\n".join(control))
    reference = {name: values[0] for name, values in ngspice.run(deck, folder, "reference", list(LEVELS)).items()}

    # AMPLIFIERS ALONE
    # Each draws its own mismatch, apart from the reference's copy.
    levels = {name: [value] for name, value in reference.items()}
    erramp = fixtures.erramp(folder, "erramp", [27], levels)
    buffer = fixtures.buffer(folder, "buffer", [27], levels, design.buffer_gain)
    vtap = reference["vtap"]

    for temp in PAIR_TEMPS:
        print(f"dvbe_mv_{label(temp)} = {1e3 * fixture[f'dvbe_{label(temp)}'][0]:.5f}")
    print(f"dvbe_mv = {1e3 * fixture['dvbe_27'][0]:.5f}")
    print(f"r4_ratio_ppm = {1e6 * fixture['r4_ratio'][0]:.2f}")
    print(f"rx_r1 = {fixture['rx_r1'][0]:.6f}")
    print(f"erramp_vos_uv = {1e6 * erramp['vos'][0]:.2f}")
    print(f"buffer_vos_uv = {1e6 * vtap * (buffer['ratio'][0] / design.buffer_gain - 1):.2f}")
    print(f"erramp_vos_situ_uv = {1e6 * (reference['b'] - reference['a']):.2f}")
    print(f"buffer_vos_situ_uv = {1e6 * (reference['vref'] / design.buffer_gain - vtap):.2f}")
    print(f"vref_v = {reference['vref']:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
