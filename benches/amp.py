#!/usr/bin/env python3
import pathlib
import re
import sys

from sumtra import amplifier, decks, ngspice

BLOCKS = ["startup", "core", "erramp", "buffer", "ptrt"]
SCHEMATIC = decks.ROOT / "build" / "xschem"

# Ports of erramp as nets of the open reference below
PORTS = {"vdd": "v(vdd)", "inp": "v(break)", "inm": "v(breakm)", "pg": "v(pg)", "pc": "v(xdut.pc)"}

# The loop is opened at both inputs as in the core loop bench, with a far
# larger inductor, because the gain is read at 1 mHz where 1 GH would leave
# the loop partly closed through node B.
OPEN_REFERENCE = """
.include {root}/benches/pins.spice
xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 RETURN BREAK RETURNM BREAKM FB FB SENSE SENSE PG PG sumtra_open
.include {root}/benches/loads.spice
lbreak RETURN BREAK 1t
cbreak BREAK INJECT 1
vinject INJECT 0 dc 0 ac 1
lbreakm RETURNM BREAKM 1t
cbreakm BREAKM 0 1
vdd VDD 0 {{vdd}}
vshdn SHDN 0 0
"""

# The closed reference as the vref bench runs it. Its PG, A and B start the
# open reference's operating point, which at ss and 125 C with wcs passives
# failed gmin, source and transient stepping when it started from zero (and
# with PG alone set, crawled at ff_hot_low).
CLOSED_REFERENCE = """
.include {root}/benches/fixture.spice
.include {root}/benches/loads.spice
vdd VDD 0 {{vdd}}
vshdn SHDN 0 0
"""


def netlists():
    """The signed-off netlist, and the schematic of every block that it lacks."""
    netlist = pathlib.Path(decks.environment("SIGNOFF_NETLIST"))
    present = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.IGNORECASE | re.MULTILINE))
    present = {name.lower() for name in present}
    if "erramp" not in present:
        raise decks.BenchError(f"{netlist} holds no erramp")
    return [netlist] + [SCHEMATIC / f"{block}.spice" for block in BLOCKS if block not in present]


def reference_deck(title, header, reference, control):
    """The whole reference: the netlists, the top level, REFERENCE's lines around it, and CONTROL."""
    lines = [title, f".include {header}"] + [f".include {path}" for path in netlists()]
    lines += [f".include {decks.ROOT / 'spice' / 'sumtra.spice'}"] + reference
    lines += [".control", "set num_threads=1"] + control + [".endc", ".end", ""]
    return "\n".join(lines)


def probe(net):
    return PORTS.get(net.lower(), f"v(xdut.xerramp.{net.lower()})")


def main():
    folder = decks.run_folder()
    header = decks.environment("SIGNOFF_HEADER")
    devices = amplifier.read_devices((SCHEMATIC / "erramp.spice").read_text())
    nets = sorted({net.lower() for device in devices for net in device.nets} - {"vss"})

    # CLOSED OPERATING POINT, A START FOR THE OPEN ONE
    control = ["op"]
    for net in ["pg", "a", "b"]:
        control += [f"let value = v(xdut.{net})", f'echo "{net}_closed = $&value"']
    deck = reference_deck("SUMTRA closed reference", header, [CLOSED_REFERENCE.format(root=decks.ROOT)], control)
    closed = ngspice.run(deck, folder, "closed", ["pg_closed", "a_closed", "b_closed"])
    pg, a, b = (closed[f"{net}_closed"][0] for net in ["pg", "a", "b"])

    # OPERATING POINT AND GAIN
    control = ["op", "let value = v(vref)", 'echo "vref_op = $&value"']
    for net in nets:
        control += [f"let value = {probe(net)}", f'echo "node_{net} = $&value"']
    control += ["ac lin 1 1m 1m",
                "let gain = v(pg) / (v(break) - v(breakm))",
                "let value = real(gain)", 'echo "gain_real = $&value"',
                "let value = imag(gain)", 'echo "gain_imag = $&value"']
    nodeset = f".nodeset v(pg)={pg:.6g} v(return)={b:.6g} v(break)={b:.6g} v(returnm)={a:.6g} v(breakm)={a:.6g}"
    deck = reference_deck("SUMTRA amplifier in the core's operating point", header,
                          [OPEN_REFERENCE.format(root=decks.ROOT), nodeset], control)
    names = ["vref_op", "gain_real", "gain_imag"] + [f"node_{net}" for net in nets]
    figures = ngspice.run(deck, folder, "reference", names)
    vref = figures["vref_op"][0]
    if not decks.in_window(vref):
        print(f"VREF at code 16 is {vref:.4f} V, outside {decks.WINDOW}, so no figure is printed")
        return 1
    voltages = {net: figures[f"node_{net}"][0] for net in nets}
    voltages["vss"] = 0.0

    # EACH DEVICE ALONE
    # In a mismatch sample each device here draws its own mismatch afresh, so
    # the margin is that of a nominal device at the sample's voltages.
    deck = amplifier.device_deck(header, devices, voltages)
    count = len(devices)
    values = ngspice.run(deck, folder, "devices", [f"vds_{index}" for index in range(count)]
                         + [f"vdss_{index}" for index in range(count)])
    margins = amplifier.margins_mv(devices, [values[f"vds_{index}"][0] for index in range(count)],
                                   [values[f"vdss_{index}"][0] for index in range(count)])
    for device in devices:
        print(f"{device.name} margin {margins[device.name]:.1f} mV")
    name, margin = amplifier.worst(margins)
    print(f"smallest margin on {name}")
    gain = amplifier.gain_db(figures["gain_real"][0], figures["gain_imag"][0])
    print(f"vref_op_v = {vref:.5f}")
    print(f"sat_margin_mv = {margin:.2f}")
    print(f"gain_db = {gain:.2f}")
    print(f"offset_mv = {1e3 * (voltages['inp'] - voltages['inm']):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
