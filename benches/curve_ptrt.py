#!/usr/bin/env python3
import sys

import ptrt
from sumtra import decks, ngspice

PINS = ("iptrt_mid", "iptat_mid")


def main():
    status = ptrt.main(levels=("low", "mid", "high"))
    if status:
        return status

    # The PTRT bench leaves the log of its temperature run (temps.log) in the run
    # folder. The curves are read back from it, so they carry exactly the ITRIM
    # code that its search chose, without a second run.
    folder = decks.run_folder()
    names = [f"{pin}_{end}" for pin in PINS for end in ("cold", "hot")]
    halves = ngspice.parse_figures((folder / "temps.log").read_text(), names)
    curves = {pin: halves[f"{pin}_cold"][::-1] + halves[f"{pin}_hot"] for pin in PINS}
    for pin, curve in curves.items():
        if len(curve) != len(ptrt.TEMPS):
            raise ngspice.SimulationError(f"{pin}: expected {len(ptrt.TEMPS)} temperatures, read {len(curve)}")

    # WRDATA LAYOUT
    # A header of names, then one row a temperature, as ngspice's wrdata writes them.
    rows = [" temp iptrt iptat"]
    rows += [" ".join(f"{value:.8e}" for value in row) for row in zip(ptrt.TEMPS, curves["iptrt_mid"], curves["iptat_mid"])]
    (folder / "ptrt_temp.txt").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
