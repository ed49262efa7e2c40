import math

from sumtra import decks, ngspice

# Nodes compared between a fixture and the reference, to show that the fixture
# holds its amplifier in the reference's operating point.
ERRAMP_NODES = ("tail", "nbias", "ncasc", "foldp", "foldm", "mirror")
BUFFER_NODES = ("tail", "stage1", "mirror", "gate", "sinkbias")
NOISE_START, NOISE_STOP = 0.1, 1e5


def level(temps, values):
    """A B-source expression that follows the values against temperature."""
    if len(temps) == 1:
        return f"{values[0]:.9g}"
    points = ", ".join(f"{temp:g}, {value:.9g}" for temp, value in zip(temps, values))
    return f"pwl(temper, {points})"


# ERROR AMPLIFIER
# INM sits at A, and PG and PC at the reference's levels. PG is held there by
# vpg, so the amplifier's output current is read at vin = 0 and +-1 mV and its
# offset is the input at which that current is zero, the loop's condition when
# PG drives gates alone. A servo closed from PG to INP found railed operating
# points, so the readings replace it. hout turns the output current into the
# voltage that .noise needs.
ERRAMP = """
vdd VDD 0 {{vdd}}
bpc PC 0 v={pc}
binm INM 0 v={a}
bpg PGSET 0 v={pg}
vpg PG PGSET dc 0
vin INP INM dc 0 ac 1
hout OUT 0 vpg 1
xamp VDD 0 INP INM PG PC erramp
"""

# BUFFER
# VTAP, PG and PC at the reference's levels, and the buffer's own loop closed
# from FB to FBIN as in the reference.
BUFFER = """
vdd VDD 0 {{vdd}}
vshdn SHDN 0 0
bpc PC 0 v={pc}
bpg PG 0 v={pg}
bvtap VTAPSET 0 v={vtap}
vin VTAP VTAPSET dc 0 ac 1
xbuf VDD 0 VTAP VREF FB FB PG PC SHDN buffer
cvref VREF 0 {{cload}}
.param cload=5p
"""


def fixture_deck(title, body, control):
    """The amplifier's deck. Its output current at zero input is a few pA, so
    the current and voltage tolerances are set far below their defaults."""
    lines = [title, f".include {decks.environment('SIGNOFF_HEADER')}",
             f".include {decks.environment('SIGNOFF_NETLIST')}", body, ".option abstol=1e-16 vntol=1e-10",
             ".control", "set num_threads=1", "set numdgt=8", decks.NO_TRANSIENT_OP, control, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(temps, probes, suffix=""):
    """One .dc temperature sweep (or one operating point) that echoes each probe a point."""
    labelled = {f"{label}{suffix}": probe for label, probe in probes.items()}
    if len(temps) == 1:
        lines = [f"option temp={temps[0]}", "op"]
        for label, probe in labelled.items():
            lines += [f"let value = {probe}", f'echo "{label} = $&value"']
        return lines
    return decks.temperature_sweeps(f"{temps[0]} {temps[-1]} {temps[1] - temps[0]}", labelled)


def noise_lines(temp, output):
    """.noise at one temperature, echoing the input-referred density a point."""
    return [f"option temp={temp}", f"noise v({output}) vin dec 10 {NOISE_START:g} {NOISE_STOP:g}",
            "setplot previous",
            "let curve = inoise_spectrum", "let axis = frequency", "let index = 0",
            "while index < length(curve)",
            "  let value = curve[index]", '  echo "input_density = $&value"',
            "  let value = real(axis[index])", '  echo "frequency = $&value"',
            "  let index = index + 1", "end"]


def fit_noise(frequencies, densities, low=0.1, high=10.0):
    """K and W of an input density K/f + W (V^2/Hz). W is the floor over the top
    decade, and K makes K ln(high/low) + W (high - low) the band's integral,
    since the kit's flicker falls a little faster than 1/f."""
    top = [density ** 2 for frequency, density in zip(frequencies, densities) if frequency >= frequencies[-1] / 10]
    white = sorted(top)[len(top) // 2]
    flicker = (band_power(frequencies, densities, low, high) - white * (high - low)) / math.log(high / low)
    return flicker, white


def band_power(frequencies, densities, low, high):
    """Integral of the squared density from low to high, trapezoids on a log axis."""
    points = [(f, d * d) for f, d in zip(frequencies, densities) if low * (1 - 1e-9) <= f <= high * (1 + 1e-9)]
    total = 0.0
    for (f0, p0), (f1, p1) in zip(points, points[1:]):
        total += 0.5 * (p0 * f0 + p1 * f1) * math.log(f1 / f0)
    return total


def _curves(figures, labels, count):
    result = {}
    for label in labels:
        values = figures[label]
        if len(values) != count:
            raise ngspice.SimulationError(f"{label}: expected {count} points, read {len(values)}")
        result[label] = values
    return result


def _noise(figures):
    frequencies, densities = figures["frequency"], figures["input_density"]
    if len(frequencies) != len(densities) or len(frequencies) < 10:
        raise ngspice.SimulationError("noise: unreadable input density")
    if min(densities) <= 0:
        raise ngspice.SimulationError("noise: a density of zero or below")
    flicker, white = fit_noise(frequencies, densities)
    return {"frequency": frequencies, "density": densities, "flicker": flicker, "white": white,
            "band": band_power(frequencies, densities, 0.1, 10.0)}


def erramp(folder, name, temps, levels, noise_temp=None, step=1e-3, pg_step=0.1):
    """Offset VINP - VINM at zero output current, transconductance, output current
    against PG and node voltages of the error amplifier alone, at the levels
    (a, pg, pc against temps) that the reference gives it."""
    body = ERRAMP.format(a=level(temps, levels["a"]), pg=level(temps, levels["pg"]), pc=level(temps, levels["pc"]))
    control = sweep(temps, {f"node_{node}": f"v(xamp.{node})" for node in ERRAMP_NODES})
    readings = {"zero": (0.0, 0.0), "low": (-step, 0.0), "high": (step, 0.0), "pg_high": (0.0, pg_step)}
    for label, (input_step, output_step) in readings.items():
        control += [f"alter vin dc={input_step:g}", f"alter vpg dc={output_step:g}"]
        control += sweep(temps, {f"current_{label}": "i(vpg)"})
    control += ["alter vin dc=0", "alter vpg dc=0"]
    names = [f"node_{node}" for node in ERRAMP_NODES] + [f"current_{label}" for label in readings]
    if noise_temp is not None:
        control += noise_lines(noise_temp, "out")
    figures = ngspice.run(fixture_deck("SUMTRA erramp cell alone", body, "\n".join(control)), folder, name,
                          names + (["input_density", "frequency"] if noise_temp is not None else []))
    result = _curves(figures, names, len(temps))

    # Output current against the input is straight to 0.1% over +-2 mV.
    zero, low, high = result["current_zero"], result["current_low"], result["current_high"]
    transconductance = [(up - down) / (2 * step) for up, down in zip(high, low)]
    conductance = [(shifted - centre) / pg_step for shifted, centre in zip(result["current_pg_high"], zero)]
    result["gm"] = transconductance
    result["vos"] = [-current / gm for current, gm in zip(zero, transconductance)]

    # PG also biases the amplifier's own tail and sinks, so its output current
    # against PG is a net of those paths and the cascodes, tens of pA/V at most, of
    # either sign, and gm over it is no open-loop gain. The loop's gain is the
    # amp bench's.
    result["output_slope"] = conductance
    if noise_temp is not None:
        result["noise"] = _noise(figures)
    return result


def buffer(folder, name, temps, levels, nominal, noise_temp=None):
    """VREF / VTAP and node voltages of the buffer alone, at the levels (vtap,
    pg, pc against temps) that the reference gives it. VREF is read against
    the nominal ratio, since a figure line carries six digits."""
    body = BUFFER.format(vtap=level(temps, levels["vtap"]), pg=level(temps, levels["pg"]),
                         pc=level(temps, levels["pc"]))
    probes = {"vref_low": f"v(vref) - {nominal:.9g} * v(vtap)"}
    probes.update({f"node_{node}": f"v(xbuf.{node})" for node in BUFFER_NODES})
    control = sweep(temps, probes)
    names = list(probes)
    if noise_temp is not None:
        control += noise_lines(noise_temp, "vref")
        names += ["input_density", "frequency"]
    figures = ngspice.run(fixture_deck("SUMTRA buffer cell alone", body, "\n".join(control)), folder, name, names)
    result = _curves(figures, list(probes), len(temps))
    result["ratio"] = [nominal + low / vtap for low, vtap in zip(result["vref_low"], levels["vtap"])]
    if noise_temp is not None:
        result["noise"] = _noise(figures)
    return result


def largest_node_gap(fixture, reference, nodes):
    """Largest |fixture - reference| of the compared nodes over the temperatures,
    in % of the reference's node voltage, and the node where it falls."""
    worst = (0.0, "")
    for node in nodes:
        for ours, theirs in zip(fixture[f"node_{node}"], reference[node]):
            gap = 100 * abs(ours - theirs) / max(abs(theirs), 1e-3)
            if gap >= worst[0]:
                worst = (gap, node)
    return worst
