#!/usr/bin/env python3
import hashlib
import json
import pathlib
import sys

from sumtra import decks, wiring

# The extraction signed off here holds capacitance only, so the drawn wiring
# resistance enters here alone: every run takes the same extracted core, one
# plain, one with the core's computed path resistances in series, and one with
# the buffer's divider paths added to the buffer's netlist as well.
LAYOUT = decks.ROOT / "build" / "layout"
DRAWN = {"core": ("core_wiring.json", "core.gds"), "buffer": ("buffer_wiring.json", "buffer.gds")}
BLOCKS = ["startup", "erramp", "ptrt"]
LEVELS = ("typical", "high")


def table(block):
    name, gds = DRAWN[block]
    paths = json.loads((LAYOUT / name).read_text())
    if paths["gds_sha256"] != hashlib.sha256((LAYOUT / gds).read_bytes()).hexdigest():
        raise SystemExit(f"{LAYOUT / name} was written for another {LAYOUT / gds}: rebuild the {block} layout")
    return paths["paths"]


def vref(folder, name, core, buffer):
    """VREF at code 16 with these core and buffer netlists and the other blocks' schematics."""
    netlists = [decks.ROOT / "build" / "xschem" / f"{block}.spice" for block in BLOCKS] + [buffer, core]
    body = f".include {decks.ROOT / 'benches' / 'loads.spice'}\nvdd VDD 0 {{vdd}}\nvshdn SHDN 0 0"
    control = "op\nlet vref_v = v(vref)\nprint vref_v"
    return decks.solved(folder, name, "SUMTRA VREF with the extracted core, plain or with its drawn wiring resistance",
                        body, control, ["vref_v"], netlists)["vref_v"][0]


def main():
    folder = decks.run_folder()
    core_paths, buffer_paths = table("core"), table("buffer")
    netlist = pathlib.Path(decks.environment("SIGNOFF_NETLIST")).read_text()
    buffer_plain = decks.ROOT / "build" / "xschem" / "buffer.spice"
    buffer_netlist = buffer_plain.read_text()

    plain = folder / "core_plain.spice"
    plain.write_text(netlist)
    values = {"plain": vref(folder, "plain", plain, buffer_plain)}
    for level in LEVELS:
        wired = folder / f"core_{level}.spice"
        wired.write_text(wiring.insert(netlist, {name: entry[f"{level}_ohm"] for name, entry in core_paths.items()}))
        values[f"core_{level}"] = vref(folder, f"core_{level}", wired, buffer_plain)
        buffer_wired = folder / f"buffer_{level}.spice"
        buffer_wired.write_text(wiring.insert(buffer_netlist, {name: entry[f"{level}_ohm"]
                                                               for name, entry in buffer_paths.items()}, "buffer"))
        values[level] = vref(folder, level, wired, buffer_wired)

    # the core alone, then both blocks; the buffer's part is the difference
    print(f"vref_plain_v = {values['plain']:.6f}")
    shifts = {}
    for level, short in (("typical", "typ"), ("high", "high")):
        core_shift = 1000 * (values[f"core_{level}"] - values["plain"])
        shifts[level] = 1000 * (values[level] - values["plain"])
        print(f"vref_{short}_v = {values[level]:.6f}")
        print(f"shift_core_{short}_mv = {core_shift:.4f}")
        print(f"shift_buffer_{short}_mv = {shifts[level] - core_shift:.4f}")
        print(f"shift_{short}_mv = {shifts[level]:.4f}")
    print(f"shift_mv = {max(abs(shift) for shift in shifts.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
