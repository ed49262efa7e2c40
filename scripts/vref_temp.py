#!/usr/bin/env python3

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from sumtra import decks, measure, ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
BLOCKS = ["startup", "core", "erramp", "buffer", "ptrt"]
TEMPS = list(range(-40, 126, 5))

TYPICAL = [
    ("cornerMOShv.lib", "mos_tt"),
    ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"),
    ("cornerHBT.lib", "hbt_typ"),
]


def main():
    folder = ROOT / "build" / "vref_temp"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))

    lines = ["SUMTRA VREF against temperature, typical corner"]
    lines += [f".lib {KIT / 'models' / name} {section}" for name, section in TYPICAL]
    lines += [f".include {ROOT / 'build' / 'xschem' / block}.spice" for block in BLOCKS]
    lines += [f".include {ROOT / 'spice' / 'sumtra.spice'}",
              f".include {ROOT / 'benches' / 'pins.spice'}",
              "xdut VDD 0 VREF IPTAT IPTRT SHDN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4",
              "+ ITRIM0 ITRIM1 ITRIM2 ITRIM3 ITRIM4 sumtra",
              f".include {ROOT / 'benches' / 'loads.spice'}",
              "vdd VDD 0 3.3", "vshdn SHDN 0 0",
              # rshunt gives the many high-impedance nodes of the trim tree a path to ground,
              # without which the operating point falls back to a transient that does not settle.
              ".option reltol=1e-4 rshunt=1e12",
              ".control", "set num_threads=1", "dc temp -40 125 5",
              "let curve = v(vref)", "let index = 0",
              "while index < length(curve)", "  let value = curve[index]", '  echo "vref_temp = $&value"',
              "  let index = index + 1", "end", ".endc", ".end", ""]

    os.environ.setdefault("PDK", "ihp-sg13g2")
    values = ngspice.run("\n".join(lines), folder, "vref_temp", ["vref_temp"])["vref_temp"]
    if len(values) != len(TEMPS):
        raise ngspice.SimulationError(f"expected {len(TEMPS)} temperatures, read {len(values)}")

    if not all(decks.WINDOW[0] < value < decks.WINDOW[1] for value in values):
        raise ngspice.SimulationError("VREF left 1.1808 to 1.2192 V in the sweep, so the reference did not run")

    print("| Temperature (C) | VREF (V) |")
    print("|---|---|")
    for temp, value in zip(TEMPS, values):
        print(f"| {temp} | {value:.5f} |")
    print(f"\nBox drift at code 16, schematic with wire loads: {measure.box_drift_ppm(TEMPS, values):.1f} ppm/C")
    if len(sys.argv) > 1:
        plot(TEMPS, values, sys.argv[1])
    return 0


def plot(temps, values, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(temps, [1e3 * value for value in values], marker="o")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (mV)")
    axes.set_title("VREF, code 16, tt, 3.3 V (schematic, make vref-temp)", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
