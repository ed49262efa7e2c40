#!/usr/bin/env python3
import sys

from sumtra import decks, model, ngspice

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


def main():
    folder = decks.run_folder()
    header = decks.environment("SIGNOFF_HEADER")
    design = model.Design()

    # PAIR AND STRINGS
    # Tap 16 sits above the units and 22 + 16 segments, counted from the bottom of R4A.
    tap = design.r4_segments - (design.below + design.code)
    q1, q2 = arrays(design)
    deck = "\n".join(["SUMTRA mismatch of the core's pair and strings", f".include {header}",
                      FIXTURE.format(q1=q1, q2=q2, strings=strings(design)),
                      ".control", "set num_threads=1", "set numdgt=8", "option temp=27", "op",
                      "let value = v(a) - v(b)", 'echo "dvbe = $&value"',
                      "let value = v(tb) / v(ta)", 'echo "r4_ratio = $&value"',
                      f"let value = v(as{tap}) / v(r1top)", 'echo "rx_r1 = $&value"',
                      ".endc", ".end", ""])
    fixture = ngspice.run(deck, folder, "fixture", ["dvbe", "r4_ratio", "rx_r1"])

    # AMPLIFIERS IN THE REFERENCE
    control = "\n".join(["set numdgt=8", "option temp=27", "op",
                         "let value = v(vref)", 'echo "vref = $&value"',
                         "let value = v(xdut.xopen.vtap)", 'echo "vtap = $&value"',
                         "let value = v(xdut.b) - v(xdut.a)", 'echo "erramp_vos = $&value"'])
    supply = "vdd VDD 0 {vdd}\nvshdn SHDN 0 0\n.include benches/loads.spice"
    deck = decks.reference_deck("SUMTRA amplifier offsets at code 16", supply, control)
    reference = ngspice.run(deck, folder, "reference", ["vref", "vtap", "erramp_vos"])
    vref, vtap = reference["vref"][0], reference["vtap"][0]

    print(f"dvbe_mv = {1e3 * fixture['dvbe'][0]:.5f}")
    print(f"r4_ratio_ppm = {1e6 * (fixture['r4_ratio'][0] - 1):.2f}")
    print(f"rx_r1 = {fixture['rx_r1'][0]:.6f}")
    print(f"erramp_vos_uv = {1e6 * reference['erramp_vos'][0]:.2f}")
    print(f"buffer_vos_uv = {1e6 * (vref / design.buffer_gain - vtap):.2f}")
    print(f"vref_v = {vref:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
