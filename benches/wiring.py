#!/usr/bin/env python3
import hashlib
import json
import pathlib
import sys

from sumtra import decks, ngspice, wiring

# The extraction signed off here holds capacitance only, so the drawn wiring
# resistance enters here alone: both runs take that same extracted core, one
# plain and one with the layout's computed path resistances in series.
WIRING = decks.ROOT / "build" / "layout" / "core_wiring.json"
GDS = decks.ROOT / "build" / "layout" / "core.gds"
BLOCKS = ["startup", "erramp", "buffer", "ptrt"]
CORNERS = ("typical", "high")


def deck(core):
    lines = ["SUMTRA VREF with the extracted core, plain or with its drawn wiring resistance",
             f".include {decks.environment('SIGNOFF_HEADER')}"]
    lines += [f".include {decks.ROOT / 'build' / 'xschem' / block}.spice" for block in BLOCKS]
    lines += [f".include {core}",
              f".include {decks.ROOT / 'spice' / 'sumtra.spice'}",
              f".include {decks.ROOT / 'benches' / 'fixture.spice'}",
              f".include {decks.ROOT / 'benches' / 'loads.spice'}",
              "vdd VDD 0 {vdd}",
              "vshdn SHDN 0 0",
              ".control",
              "set num_threads=1",
              decks.NO_TRANSIENT_OP,
              "op",
              "let vref_v = v(vref)",
              "print vref_v",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def vref(folder, name, core):
    failures = []
    for suffix, option in decks.SOLVERS:
        text = deck(core).replace("vshdn SHDN 0 0", "vshdn SHDN 0 0" + option)
        try:
            return ngspice.run(text, folder, name + suffix, ["vref_v"])["vref_v"][0]
        except ngspice.SimulationError as error:
            failures.append(str(error))
    raise ngspice.SimulationError("; ".join(failures))


def main():
    folder = decks.run_folder()
    wiring_table = json.loads(WIRING.read_text())
    if wiring_table["gds_sha256"] != hashlib.sha256(GDS.read_bytes()).hexdigest():
        raise SystemExit(f"{WIRING} was written for another {GDS}: rebuild the core layout")
    paths = wiring_table["paths"]
    netlist = pathlib.Path(decks.environment("SIGNOFF_NETLIST")).read_text()

    plain = folder / "core_plain.spice"
    plain.write_text(netlist)
    values = {"plain": vref(folder, "plain", plain)}
    for corner in CORNERS:
        wired = folder / f"core_{corner}.spice"
        wired.write_text(wiring.insert(netlist, {name: entry[f"{corner}_ohm"] for name, entry in paths.items()}))
        values[corner] = vref(folder, corner, wired)

    shifts = {corner: 1000 * (values[corner] - values["plain"]) for corner in CORNERS}
    print(f"vref_plain_v = {values['plain']:.6f}")
    for corner, short in (("typical", "typ"), ("high", "high")):
        print(f"vref_{short}_v = {values[corner]:.6f}")
        print(f"shift_{short}_mv = {shifts[corner]:.4f}")
    print(f"shift_mv = {max(abs(shift) for shift in shifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
