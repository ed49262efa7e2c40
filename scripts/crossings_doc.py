#!/usr/bin/env python3
"""Types doc/crossings.rst out of the logs that make crossings and make ramps leave in build/."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_hot_low", "ff_cold_high", "tt_wcs", "tt_bcs", "ss_cold_bcs", "ff_hot_wcs"]
BENCHES = ["vref", "startup", "wake", "seeded", "amp", "loop_core", "loop_buffer", "loop_ptrt", "settle", "psrr"]
CORNERS = ["tt", "ss_cold", "ff_hot"]

HEADER = """Crossings and slow ramps
========================

This file is typed out by ``scripts/crossings_doc.py`` from the logs of
``make crossings`` and ``make ramps``. Edit the script, not this file.

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, with the core and error amplifier
extracted from their layouts and the other blocks on the schematic with
estimated wire loads. Every run is one ``signoff sim`` at one corner with no mismatch
samples, for example::

    signoff sim crossings/crossings.toml loop_buffer --corner ff_hot_low --samples 0

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
"""


def figures(text, bench, corner):
    """Figure lines of one bench at one corner: {condition: figures} and the rows not met there."""
    runs, misses = {}, []
    for line in text.splitlines():
        match = re.match(rf"^{bench} {corner}(,[^:]*)?: (.*)$", line)
        if match:
            condition = (match.group(1) or "").strip(", ") or "-"
            runs[condition] = match.group(2)
        elif re.match(r"^row \S+, (missed|not measured)", line) and re.search(rf"\bat {corner}\b", line):
            misses.append(line.strip())
    return runs, misses


def crossing_table(folder, corners):
    lines = []
    for bench in BENCHES:
        path = folder / f"{bench}.log"
        if not path.exists():
            raise SystemExit(f"missing log {path}: run make crossings first")
        text = path.read_text()
        for corner in corners:
            runs, misses = figures(text, bench, corner)
            if not runs and not misses:
                raise SystemExit(f"{path}: no figure and no row line at {corner}")
            for condition, values in runs.items():
                lines += [f"   * - {corner}", f"     - {bench}", f"     - {condition}", f"     - {values}"]
            for miss in misses:
                lines += [f"   * - {corner}", f"     - {bench}", "     - not met", f"     - {miss}"]
    return lines


def main():
    corners_toml = (ROOT / "crossings" / "crossings.toml").read_text()
    blocks = re.findall(r'name = "(\w+)"\nprocess = "(\w+)"\nvdd = ([\d.]+)\ntemp = (-?\d+)\nres = "(\w+)"', corners_toml)
    out = [HEADER.rstrip("\n")]
    for name, process, vdd, temp, passive in blocks:
        out += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C", f"     - {passive}"]
    out += ["", "Figures", "-------", "", ".. list-table::", "   :header-rows: 1", "   :widths: 12 10 18 60", "",
            "   * - Corner", "     - Bench", "     - Condition", "     - Figures"]
    out += crossing_table(ROOT / "build" / "crossings", CROSSINGS)

    out += ["", "Supply ramps of 100 ms", "----------------------", "",
            "The 100 ms ramp runs at the three corners by ``make ramps``, for example::", "",
            "    signoff sim signoff/sumtra.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at ramp=100m --at vdd=3.0,3.6", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 12 25 63", "",
            "   * - Corner", "     - Condition", "     - Figures"]
    path = ROOT / "build" / "ramps" / "startup.log"
    if not path.exists():
        raise SystemExit(f"missing log {path}: run make ramps first")
    for corner in CORNERS:
        runs, misses = figures(path.read_text(), "startup", corner)
        for condition, values in runs.items():
            out += [f"   * - {corner}", f"     - {condition}", f"     - {values}"]
        for miss in misses:
            out += [f"   * - {corner}", "     - not met", f"     - {miss}"]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
