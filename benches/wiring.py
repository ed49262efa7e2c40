#!/usr/bin/env python3
import hashlib
import json
import pathlib
import sys

from sumtra import decks, wiring

# The extraction signed off here holds capacitance only, so the drawn wiring
# resistance enters here alone: both runs take that same extracted core, one
# plain and one with the layout's computed path resistances in series.
WIRING = decks.ROOT / "build" / "layout" / "core_wiring.json"
GDS = decks.ROOT / "build" / "layout" / "core.gds"
BLOCKS = ["startup", "erramp", "buffer", "ptrt"]
LEVELS = ("typical", "high")


def vref(folder, name, core):
    """VREF at code 16 with this core netlist and the other blocks' schematics."""
    netlists = [decks.ROOT / "build" / "xschem" / f"{block}.spice" for block in BLOCKS] + [core]
    body = f".include {decks.ROOT / 'benches' / 'loads.spice'}\nvdd VDD 0 {{vdd}}\nvshdn SHDN 0 0"
    control = "op\nlet vref_v = v(vref)\nprint vref_v"
    return decks.solved(folder, name, "SUMTRA VREF with the extracted core, plain or with its drawn wiring resistance",
                        body, control, ["vref_v"], netlists)["vref_v"][0]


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
    for level in LEVELS:
        wired = folder / f"core_{level}.spice"
        wired.write_text(wiring.insert(netlist, {name: entry[f"{level}_ohm"] for name, entry in paths.items()}))
        values[level] = vref(folder, level, wired)

    shifts = {level: 1000 * (values[level] - values["plain"]) for level in LEVELS}
    print(f"vref_plain_v = {values['plain']:.6f}")
    for level, short in (("typical", "typ"), ("high", "high")):
        print(f"vref_{short}_v = {values[level]:.6f}")
        print(f"shift_{short}_mv = {shifts[level]:.4f}")
    print(f"shift_mv = {max(abs(shift) for shift in shifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
