#!/usr/bin/env python3
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "curves"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCE = "extracted core and error amplifier, other blocks on the schematic, make curves"
SWITCH_US = 10.0    # the sampling switch of benches/curve_settle.sp closes here


class CurveError(RuntimeError):
    pass


# WRDATA FILES
def read_wrdata(path, names):
    """Columns of a file that wrdata wrote with wr_singlescale and wr_vecnames.

    Returns {name: values} for the scale and each of names, in file order.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise CurveError(f"{path}: a header and at least two rows are needed, read {len(rows)} lines")

    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path}: no column {' '.join(missing)} under the header {' '.join(header)}")

    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise CurveError(f"{path}:{number}: {len(row)} values under {len(header)} names")
        for name, word in zip(header, row):
            try:
                value = float(word)
            except ValueError:
                raise CurveError(f"{path}:{number}: unreadable value {word}") from None
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: non-finite value {word}")
            columns[name].append(value)

    scale = columns[header[0]]
    if any(later < earlier for earlier, later in zip(scale, scale[1:])):
        raise CurveError(f"{path}: the scale {header[0]} falls")
    return {name: columns[name] for name in (header[0], *names)}


def corner_curves(bench, file, names, corners=CORNERS, changes=""):
    """One curve a corner. changes is the run folder's suffix for a bench run with --at."""
    return {corner: read_wrdata(RUNS / bench / "spec" / bench / f"{corner}{changes}" / file, names) for corner in corners}


# PLOTS
def figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    drawing, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.set_title(f"{title}\n{SOURCE}", fontsize=9)
    axes.grid(True, alpha=0.3)
    return drawing, axes


def save(drawing, axes, name):
    axes.legend(fontsize=8)
    drawing.tight_layout()
    drawing.savefig(DOC / name, pil_kwargs={"optimize": True})


def plot_psrr():
    curves = corner_curves("curve_psrr", "psrr.txt", ["vref_vdd_db"])
    drawing, axes = figure("Supply rejection, VREF/VDD with 5 pF on VREF")
    for corner, curve in curves.items():
        axes.semilogx(curve["frequency"], curve["vref_vdd_db"], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("VREF/VDD (dB)")
    save(drawing, axes, "psrr_frequency.png")


def plot_startup():
    curves = corner_curves("curve_startup", "startup.txt", ["vdd_v", "vref_v"], changes="_vdd_3.0")
    drawing, axes = figure("Start-up on a 1 ms supply ramp to 3.0 V")
    for (corner, curve), colour in zip(curves.items(), ("C0", "C1", "C2")):
        time_ms = [1e3 * time for time in curve["time"]]
        axes.plot(time_ms, curve["vref_v"], colour, label=f"VREF {corner}")
        axes.plot(time_ms, curve["vdd_v"], colour, linestyle="--", linewidth=0.8, label=f"VDD {corner}")
    axes.set_xlabel("Time (ms)")
    axes.set_ylabel("Voltage (V)")
    save(drawing, axes, "startup_ramp.png")


def plot_settling():
    curves = corner_curves("curve_settle", "settle.txt", ["vref_v"])
    drawing, axes = figure("VREF when a discharged 5 pF is switched on at 0 us")
    for corner, curve in curves.items():
        axes.plot([1e6 * time - SWITCH_US for time in curve["time"]], curve["vref_v"], label=corner)
    axes.set_xlim(-0.5, 2.0)
    axes.set_xlabel("Time after the switch closes (us)")
    axes.set_ylabel("VREF (V)")
    save(drawing, axes, "settling.png")


def plot_ptrt():
    curve = corner_curves("curve_ptrt", "ptrt_temp.txt", ["iptrt", "iptat"], ("tt",))["tt"]
    drawing, axes = figure("PTRT and PTAT currents, tt, 3.3 V, trimmed, pins at 1.0 V")
    axes.plot(curve["temp"], [1e6 * current for current in curve["iptrt"]], marker=".", label="IPTRT")
    axes.plot(curve["temp"], [1e6 * current for current in curve["iptat"]], marker=".", label="IPTAT")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Current (uA)")
    save(drawing, axes, "ptrt_temp.png")


def main():
    try:
        for plot in (plot_psrr, plot_startup, plot_settling, plot_ptrt):
            plot()
    except CurveError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
