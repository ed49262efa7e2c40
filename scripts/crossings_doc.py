#!/usr/bin/env python3
"""Types doc/crossings.rst out of the logs that make crossings and make ramps leave in build/."""
import pathlib
import re
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CROSSINGS = ["ss_cold_high", "ff_hot_low", "ss_hot_low", "ff_cold_high", "tt_wcs", "tt_bcs", "ss_cold_bcs", "ff_hot_wcs"]
BENCHES = ["vref", "startup", "wake", "seeded", "amp", "loop_core", "loop_buffer", "loop_ptrt", "settle", "psrr"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
RAMPS = {"10m": "10 ms", "100m": "100 ms"}
SUPPLIES = ["3.0", "3.3", "3.6"]
# Cause of each stop that the ramp logs hold, by corner and ramp, as found in Design failures.
STOP_CAUSES = {
    ("ff_hot", "100m"): "an extracted npn unit's self-heating node read NaN in ngspice's temperature"
                        " limiting where the supply detector changes state, at VDD 0.43 to 0.44 V."
                        " Extraction keeps only Nx on each unit, so the units simulate with the card's"
                        " self-heating (selft=1) where the schematic sets selft=0. The case is listed in"
                        " ``signoff/pending``.",
}

HEADER = """Crossings and slow ramps
========================

This file is typed out by ``scripts/crossings_doc.py`` from the logs of
``make crossings`` and ``make ramps``. Edit the script, not this file.

Each block's shortest bench was run once at the crossings of the
specification's ranges, outside CI, with the core and error amplifier
extracted from their layouts and the other blocks on the schematic with
estimated wire loads, at trim code 16. Each bench is one ``signoff sim``
over the eight corners with no mismatch samples, one ngspice run a corner
and condition, as ``make crossings`` writes it, for example::

    signoff sim crossings/crossings.toml loop_buffer --corner ss_cold_high,ff_hot_low,ss_hot_low,ff_cold_high,tt_wcs,tt_bcs,ss_cold_bcs,ff_hot_wcs --samples 0 -j 2 --out build/crossings/loop_buffer

``crossings/crossings.toml`` gives each run three times signoff's usual
time-out (``patience = 3``), because the wake bench at ff_hot_wcs and 3.0 V
takes about 47 minutes. The logs recorded here are dated {dates}.

The crossing runs were made before the buffer's gate clamp (review finding
L5) went in and before the start-up bench moved from gear to trapezoidal
integration and then to a start from the zero state, and were not run again
after them. The slow ramps below were run with the current bench.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD
     - Temperature
     - res, cap, hbt
"""


def figures(text, bench, corner):
    """Figure lines of one bench at one corner: {condition: figures}."""
    runs = {}
    for line in text.splitlines():
        match = re.match(rf"^{bench} {corner}(,[^:]*| [^:]*)?: (.*)$", line)
        if match:
            condition = (match.group(1) or "").strip(", ") or "-"
            runs[condition] = match.group(2)
    return runs


def held_corners():
    """{row: corners} for the rows that the limits hold at named corners only."""
    held = {}
    for path in sorted((ROOT / "signoff").glob("*.toml")):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if "corners" in row:
                held[row["name"]] = row["corners"]
    return held


def misses(text):
    """Row lines of a log that are not met, as signoff sim prints them (worst case first).

    signoff sim holds every row of the bench at the corners it was asked for;
    a row that the limits hold at named corners only is marked as such.
    """
    held, lines = held_corners(), []
    for line in text.splitlines():
        match = re.match(r"^row (\S+), (missed|not measured)", line)
        if match:
            note = ""
            if match.group(1) in held:
                note = f" (held at {', '.join(held[match.group(1)])} alone, so not a limit at a crossing)"
            lines.append(line.strip() + note)
    return lines


def crossing_table(folder, corners):
    lines, missed = [], []
    for bench in BENCHES:
        path = folder / f"{bench}.log"
        if not path.exists():
            raise SystemExit(f"missing log {path}: run make crossings first")
        text = path.read_text()
        for corner in corners:
            runs = figures(text, bench, corner)
            if not runs:
                raise SystemExit(f"{path}: no figure line at {corner}")
            for condition, values in runs.items():
                lines += [f"   * - {corner}", f"     - {bench}", f"     - {condition}", f"     - {values}"]
        missed += [f"- ``{bench}``: {line}" for line in misses(text)]
    return lines, missed


def main():
    corners_toml = (ROOT / "crossings" / "crossings.toml").read_text()
    blocks = re.findall(r'name = "(\w+)"\nprocess = "(\w+)"\nvdd = ([\d.]+)\ntemp = (-?\d+)\nres = "(\w+)"', corners_toml)
    doc = ROOT / "doc" / "crossings.rst"
    keep = "--keep-crossings" in sys.argv[1:]
    if keep:
        # The crossing tables are copied from the committed file, with the
        # date of their logs, when only the ramps were run again.
        old = doc.read_text()
        dates = [re.search(r"The logs recorded here are dated ([\d-]+(?: to [\d-]+)?)\.", old.replace("\n", " ")).group(1)]
        crossing_part = old[old.index("\nFigures\n-------\n"):re.search(r"\n(Slow supply ramps|Supply ramps of 100 ms)\n", old).start()]
    else:
        logs = sorted((ROOT / "build" / "crossings").glob("*.log"))
        dates = sorted({time.strftime("%Y-%m-%d", time.gmtime(path.stat().st_mtime)) for path in logs if path.exists()})
    out = [HEADER.format(dates=" to ".join([dates[0], dates[-1]] if len(dates) > 1 else dates)).rstrip("\n")]
    for name, process, vdd, temp, passive in blocks:
        out += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C", f"     - {passive}"]
    if keep:
        out += crossing_part.rstrip("\n").split("\n")
    else:
        out += ["", "Figures", "-------", "", ".. list-table::", "   :header-rows: 1", "   :widths: 12 10 18 60", "",
                "   * - Corner", "     - Bench", "     - Condition", "     - Figures"]
        table, missed = crossing_table(ROOT / "build" / "crossings", CROSSINGS)
        out += table
        out += ["", "Rows not met at the crossings", "-----------------------------", "",
                "Each line is the row as ``signoff sim`` printed it, with the worst case named."
                " A row missed at several crossings is printed once.", ""]
        out += missed or ["None."]

    out += ["", "Slow supply ramps", "-----------------", "",
            "The ramps of 10 ms and 100 ms to 3.0, 3.3 and 3.6 V run at the three corners by ``make ramps``"
            " on the same extracted blocks, one ``signoff sim`` a ramp time, for example::", "",
            "    signoff sim crossings/crossings.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at ramp=10m --at vdd=3.0,3.3,3.6 -j 2", "",
            "The start-up bench starts each run from the all-zero state at VDD = 0 V (uic) and lets the"
            " time step follow the waveform up to 1 us, as on the ramps of CI. settle_ms counts from the"
            " start of the ramp, so on a slow ramp it lies inside the ramp itself. late_ms, the time VREF"
            " takes to settle after the ramp ends, is the start-up figure here. signoff sim also prints"
            " the rows held on a 1 ms ramp against the slow ramps, where startup_time, which counts from"
            " the start of the ramp, cannot be met.", ""]
    stops, missed, absent = [], [], []
    for ramp, length in RAMPS.items():
        # make ramps writes startup_100m.log, and a hand run of some
        # conditions alone goes beside it as startup_100m_NAME.log.
        folder = ROOT / "build" / "ramps"
        paths = sorted(folder.glob(f"startup_{ramp}.log")) + sorted(folder.glob(f"startup_{ramp}_*.log"))
        text = "\n".join(path.read_text() for path in paths)
        days = sorted({time.strftime("%Y-%m-%d", time.gmtime(path.stat().st_mtime)) for path in paths})
        dates = " to ".join(days[:1] + days[1:][-1:])
        rows = []
        for corner in CORNERS:
            runs = figures(text, "startup", corner)
            for vdd in SUPPLIES:
                condition = f"ramp={ramp} vdd={vdd}"
                if condition not in runs:
                    absent.append(f"- {corner} {condition}")
                    continue
                values = runs[condition]
                rows += [f"   * - {corner}", f"     - {condition}", f"     - {values}"]
                if not re.match(r"^\w+=", values):
                    cause = STOP_CAUSES.get((corner, ramp), "cause not found.")
                    stops.append(f"- {corner} {condition}: {values.split(', tran simulation')[0]}. Cause: {cause}")
        if rows:
            out += [f".. list-table:: Ramps of {length}, log dated {dates}", "   :header-rows: 1", "   :widths: 12 25 63", "",
                    "   * - Corner", "     - Condition", "     - Figures", *rows, ""]
        # A run that stopped leaves every row not measured, and is listed once above.
        missed += [f"- {line}" for line in misses(text) if ", not measured:" not in line]
    out += ["Runs that stopped:", ""]
    out += stops or ["None."]
    out += ["", "Runs not made with the current bench:", ""]
    out += absent or ["None."]
    out += ["", "Rows missed on the slow ramps, as printed (rows of a run that stopped are not measured):", ""]
    out += missed or ["None."]
    doc.write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
