#!/usr/bin/env python3
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from sumtra import model, ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_RUNS = ROOT / "build" / "model" / "spec" / "model"
MISMATCH_RUNS = ROOT / "build" / "mismatch" / "spec" / "mismatch"
TRIM_RUNS = ROOT / "build" / "trim30" / "spec" / "trim"
CORNERS = ["tt", "ss_cold", "ff_hot"]
PAIR_TEMPS = [-40, 27, 125]
PAIR_FIGURES = ["dvbe_mv_m40", "dvbe_mv_27", "dvbe_mv_125"]
MISMATCH_FIGURES = PAIR_FIGURES + ["r4_ratio_ppm", "rx_r1", "erramp_vos_uv", "buffer_vos_uv",
                                   "erramp_vos_situ_uv", "buffer_vos_situ_uv", "vref_v"]
SET_SIZE = 30
# The commit of the model and mismatch runs, and of the trim run where it differs
RUN_COMMITS = sys.argv[1:3]
SAMPLES = 10000
SEED = 1
SETS = 20000
LIMIT_PCT = 0.4
TRIM_LIMIT_PCT = 0.15


def corner_records():
    records = {}
    for corner in CORNERS:
        path = MODEL_RUNS / corner / "model.json"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run make model-record")
        records[corner] = json.loads(path.read_text())
    return records


def run_figures(runs, names):
    """Per-sample figures of a bench over the mismatch samples, from each run's command log."""
    folders = sorted(runs.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise FileNotFoundError(f"fewer than two mismatch samples under {runs}")
    found = []
    for folder in folders:
        figures = ngspice.parse_figures((folder / "command.log").read_text(), names)
        found.append({name: values[-1] for name, values in figures.items()})
    return found


def mismatch_from(samples):
    """Mismatch statistics in the model's units: V for delta-Vbe and offsets, ratios as fractions."""
    def column(name):
        return [sample[name] for sample in samples]

    rx = column("rx_r1")
    mean_rx = sum(rx) / len(rx)
    return model.Mismatch.from_samples(
        PAIR_TEMPS, [[1e-3 * value for value in column(name)] for name in PAIR_FIGURES],
        [1e-6 * value for value in column("r4_ratio_ppm")], [value / mean_rx - 1 for value in rx],
        [1e-6 * value for value in column("erramp_vos_uv")], [1e-6 * value for value in column("buffer_vos_uv")])


def table(header, rows):
    """An RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def percentile(values, share):
    ordered = sorted(values)
    return ordered[min(len(ordered) - 1, int(share * len(ordered)))]


def plots(records, parameters, trimmed, held_drifts, bench_errors, bench_drifts, terms):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    fine = [temp / 2 for temp in range(-80, 251)]
    for corner, record in records.items():
        line, = axis.plot(record["temps"], record["circuit_vref"], "o", markersize=4, label=f"{corner}, transistors")
        axis.plot(fine, [model.vref(parameters[corner], temp) for temp in fine], "-", color=line.get_color(),
                  label=f"{corner}, model")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VREF (V), code 16")
    axis.set_title("VREF against temperature: model (amplifiers on their own benches)\n"
                   "and extracted core (make model-record)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_model.png")
    pyplot.close(figure)

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(9, 4), dpi=100)
    left.hist([sample.worst_pct for sample in trimmed], bins=60, label="largest error, -40 to 125 C")
    left.hist([sample.error_27_pct for sample in trimmed], bins=60, alpha=0.6, label="error at 27 C")
    left.plot(bench_errors, [0] * len(bench_errors), "|", color="k", markersize=14,
              label=f"trim bench at 27 C, {len(bench_errors)} samples")
    left.axvline(TRIM_LIMIT_PCT, color="k", linestyle="--", linewidth=1)
    left.axvline(-TRIM_LIMIT_PCT, color="k", linestyle="--", linewidth=1)
    left.set_xlabel("VREF error after the 27 C trim (%)")
    left.set_ylabel("Parts")
    left.legend(fontsize=7)
    right.hist([sample.drift_ppm for sample in trimmed], bins=60, label="pair's mismatch by its law")
    right.hist(held_drifts, bins=60, histtype="step", color="C3", label="pair's mismatch held at 27 C")
    right.plot(bench_drifts, [0] * len(bench_drifts), "|", color="k", markersize=14,
               label=f"trim bench, {len(bench_drifts)} samples")
    right.set_xlabel("Box drift after the 27 C trim (ppm/C)")
    right.legend(fontsize=7)
    figure.suptitle(f"Trimmed Monte Carlo, model at tt, {len(trimmed)} parts, against the trim bench "
                    "(make model-record)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trimmed_mc.png")
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    frequencies = [10 ** (exponent / 20) for exponent in range(-20, 81)]
    axis.loglog(frequencies, [1e9 * model.noise_density(terms, frequency) for frequency in frequencies])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VREF noise density (nV/rtHz)")
    axis.set_title("VREF noise density, model at ss_cold, 125 C: core from .noise of the reference,\n"
                   "amplifiers from their own benches (make model-record)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_density.png")
    pyplot.close(figure)


def spread(values):
    """Median and the 5th and 95th percentiles."""
    return percentile(values, 0.5), percentile(values, 0.05), percentile(values, 0.95)


def main():
    records = corner_records()
    parameters = {corner: model.load(record) for corner, record in records.items()}
    samples = run_figures(MISMATCH_RUNS, MISMATCH_FIGURES)
    mismatch = mismatch_from(samples)
    sigmas = mismatch.sigmas()
    typical = parameters["tt"]

    lines = ["Model record", "============", "",
             "We keep a model of the core's equations beside the transistor benches, so that each source of",
             "VREF error has a weight that can be checked by hand. ``scripts/model_report.py`` types this",
             "record out from the runs of ``make model-record``: ``signoff sim signoff/sumtra.toml model`` at",
             f"tt, ss_cold and ff_hot, ``signoff sim signoff/sumtra.toml mismatch`` at tt over {len(samples)}",
             "mismatch samples, and the trim bench over as many samples at tt. The transistor figures come from the",
             "whole reference with the core and the error amplifier extracted from their layouts and the other",
             "blocks on the schematic, or from a fixture of one block, as named.", ""]
    if len(RUN_COMMITS) == 1:
        lines += [f"The runs were made on commit {RUN_COMMITS[0]}.", ""]
    elif len(RUN_COMMITS) == 2:
        lines += [f"The model and mismatch runs were made on commit {RUN_COMMITS[0]} and the trim run on",
                  f"{RUN_COMMITS[1]}, whose trim bench and the code that it uses are the same.", ""]

    # AGREEMENT
    rows = []
    for corner, record in records.items():
        predicted = [model.vref(parameters[corner], temp) for temp in record["temps"]]
        gap = model.largest_gap(predicted, record["circuit_vref"])
        rows.append([corner, f"{1e3 * gap:.3f} mV", f"{model.preamp_gain(parameters[corner], 27.0):.2f}",
                     f"{model.vtap(parameters[corner], 27.0):.4f} V"])
    lines += ["Agreement", "---------", "",
              f"VREF at code 16 against temperature, {len(records['tt']['temps'])} points from -40 to 125 C, model",
              "against the extracted reference. The model's npn and resistor parameters come from unit devices",
              "of the kit, and its amplifier parameters from each amplifier on a bench of its own.", ""]
    lines += table(["Corner", "Largest gap", "G = I R4 / VT at 27 C", "VTAP at 27 C (model)"], rows)

    # AMPLIFIERS ALONE
    rows = []
    for corner, record in records.items():
        temps = record["temps"]
        at = lambda values: model.curve_at(temps, values, 27.0)  # noqa: E731
        situ_gap = max(abs(a - b) for a, b in zip(record["erramp_vos"], record["situ_erramp_vos"]))
        rows.append([corner, f"{1e6 * at(record['erramp_vos']):+.2f} uV", f"{1e6 * at(record['situ_erramp_vos']):+.2f} uV",
                     f"{1e6 * situ_gap:.1f} uV", f"{at(record['buffer_ratio']):.6f}", f"{at(record['situ_buffer_ratio']):.6f}",
                     f"{record['node_gap_pct']['erramp']:.3f}% / {record['node_gap_pct']['buffer']:.3f}%"])
    lines += ["Amplifiers on their own benches", "-------------------------------", "",
              "Each amplifier is simulated alone (``sumtra/fixtures.py``), the error amplifier as extracted, at",
              "the levels that the core gives it in the reference at each temperature. The error amplifier's",
              "INM sits at A and PG is held at its level, and the offset is the input at which the amplifier's",
              "output current is zero, as in the loop. The buffer runs with its own loop closed and VTAP at its",
              "level. The model takes the offset and the ratio from these benches. The reference's own",
              "VB - VA and VREF / VTAP are kept as a check only. PG is also the gate of the error amplifier's",
              "own tail and bias sources, so its output current moves with PG by tens of pA/V at most, of",
              "either sign, and its bench gives no open-loop gain. The loop's gain is read by the amp bench.", ""]
    lines += table(["Corner", "Offset alone, 27 C", "VB - VA in the reference, 27 C", "Largest difference, -40 to 125 C",
                    "Buffer ratio alone, 27 C", "VREF / VTAP in the reference", "Node voltages against the reference"],
                   rows)
    record = records["tt"]
    temps = record["temps"]
    alone, situ, transconductance = record["erramp_vos"], record["situ_erramp_vos"], record["erramp_gm"]
    load = [gm * (b - a) for gm, a, b in zip(transconductance, alone, situ)]
    shift = max(abs(b - a) for a, b in zip(alone, situ)) * model.offset_weight(typical, 27.0)
    lines += [f"At tt the error amplifier's offset alone lies between {1e6 * min(alone):+.2f} and {1e6 * max(alone):+.2f} uV",
              f"from -40 to 125 C, while VB - VA in the reference moves from {1e6 * situ[0]:+.2f} to {1e6 * situ[-1]:+.2f} uV.",
              "The difference is a current on PG that the amplifier supplies in the loop and not on its bench.",
              f"At its transconductance ({1e6 * model.curve_at(temps, transconductance, 27.0):.1f} uS at 27 C) that is",
              f"{1e12 * model.curve_at(temps, load, 27.0):+.0f} pA at 27 C and {1e12 * load[-1]:+.0f} pA at 125 C, drawn by the",
              "blocks that PG drives, which the model does not hold. Through the offset weight below it moves",
              f"VREF by at most {1e3 * shift:.3f} mV, inside the agreement above.", ""]

    # OFFSET WEIGHT
    weights = model.sensitivities(typical, 27.0)
    rows = [[corner, f"{model.offset_weight(parameters[corner], 27.0):.3f} V/V",
             f"{model.sensitivities(parameters[corner], 27.0)['dvbe']:.2f} V/V",
             f"{model.sensitivities(parameters[corner], 27.0)['dvbe'] / model.offset_weight(parameters[corner], 27.0):.1f}",
             f"{model.preamp_gain(parameters[corner], 27.0):.1f}"] for corner in records]
    lines += ["Weight of the error amplifier's offset", "--------------------------------------", "",
              f"The model gives the error amplifier's offset a weight of {weights['erramp_vos']:.2f} V/V at VREF (tt, 27 C),",
              f"against {weights['dvbe']:.1f} V/V for the pair's delta-Vbe, so the offset counts about",
              f"{weights['dvbe'] / weights['erramp_vos']:.1f} times less than an error of the same size in delta-Vbe, not G times",
              "less. The offset sets I2 below I1 by Vos / R4, while the pair holds I2 R1 at VT ln(8 I1 / I2).",
              "I1 therefore rises by (Vos / R4)(1 + 1 / ln 8) and reaches VTAP through Rx, as a delta-Vbe error",
              "does through R1. The ratio of the two weights is about R4 / (R1 (1 + 1 / ln 8)) = G / (1 + ln 8).",
              "The same weight carries the amplifier's flicker noise to VREF.", ""]
    lines += table(["Corner", "Offset weight", "Pair's delta-Vbe weight", "Ratio", "G"], rows)

    # SIGMA BUDGET
    shares, total = model.sigma_budget(typical, sigmas)
    vrefs = [sample["vref_v"] for sample in samples]
    measured = 100 * model.sample_sigma(vrefs) / (sum(vrefs) / len(vrefs))
    units = {"dvbe": ("uV", 1e6), "erramp_vos": ("uV", 1e6), "buffer_vos": ("uV", 1e6),
             "r4_ratio": ("ppm", 1e6), "rx_ratio": ("ppm", 1e6)}
    rows = []
    for name in model.MISMATCH:
        unit, scale = units[name]
        weight_text = f"{weights[name]:.3f} V/V" if unit == "uV" else f"{10 * weights[name]:.2f} mV/%"
        rows.append([model.SOURCE[name], f"{scale * sigmas[name]:.1f} {unit}", weight_text, f"{shares[name]:.3f}%"])
    rows.append(["root sum of squares", "", "", f"{total:.3f}%"])
    law = mismatch.law()
    ptat = [(temp + model.ZERO_CELSIUS) / (27 + model.ZERO_CELSIUS) for temp in PAIR_TEMPS]
    situ = {name: model.sample_sigma([sample[f"{name}_situ_uv"] for sample in samples]) for name in ("erramp_vos", "buffer_vos")}
    lines += ["VREF sigma before trim, tt, 27 C", "--------------------------------", "",
              "Each source's sigma is read over the mismatch samples from a fixture of its own: the pair and",
              "the strings instance by instance, and each amplifier alone at the reference's levels. Its",
              "weight at VREF is the model's.", ""]
    lines += table(["Source", "Sigma of the source", "Weight at VREF", "VREF sigma"], rows)
    lines += [f"The same {len(samples)} samples of the whole reference read a VREF sigma of {measured:.3f}%. In the",
              f"reference's own operating point the offsets read sigmas of {situ['erramp_vos']:.1f} uV (error amplifier)",
              f"and {situ['buffer_vos']:.1f} uV (buffer), each sample drawing other mismatch there than on the bench.", "",
              "The pair is read at -40, 27 and 125 C. Its delta-Vbe mismatch regressed on the 27 C value is",
              f"{law[0]:.3f} and {law[2]:.3f} per volt at -40 and 125 C, against {ptat[0]:.3f} and {ptat[2]:.3f} for a",
              "mismatch that is PTAT, as a spread of Is makes it. The tap trim therefore takes most of it out of",
              "the drift as well. The two resistor ratios share R4A (Rx is its lower part), and their sample",
              f"correlation is {mismatch.correlation():+.2f}.", ""]

    # TRIMMED MONTE CARLO
    trimmed = model.trimmed_monte_carlo(typical, mismatch, SAMPLES, SEED)
    within_27 = sum(abs(sample.error_27_pct) <= TRIM_LIMIT_PCT for sample in trimmed) / SAMPLES
    within_all = sum(sample.worst_pct <= TRIM_LIMIT_PCT for sample in trimmed) / SAMPLES
    errors_27 = [sample.error_27_pct for sample in trimmed]
    worst = [sample.worst_pct for sample in trimmed]
    drifts = [sample.drift_ppm for sample in trimmed]
    mean_27 = sum(errors_27) / SAMPLES
    lines += ["Trimmed Monte Carlo, tt", "-----------------------", "",
              f"{SAMPLES} parts drawn from the statistics above (seed {SEED}), each trimmed at 27 C to the code",
              "closest to 1.200 V. The pair's delta-Vbe is drawn at -40, 27 and 125 C with its sample",
              "covariance and read between them along temperature, the two resistor ratios with theirs, and",
              "the amplifiers' offsets on their own. VREF is the model's nominal curve at the chosen code plus",
              "each term times its sensitivity at each temperature.", ""]
    lines += table(["Figure", "Model"], [
        ["Error at 27 C after trim, mean and 3 sigma", f"{mean_27:+.4f}% and {3 * model.sample_sigma(errors_27):.4f}%"],
        ["Yield within 0.15% at 27 C", f"{100 * within_27:.2f}%"],
        ["Largest error over -40 to 125 C, median and 99.87th percentile",
         f"{percentile(worst, 0.5):.4f}% and {percentile(worst, 0.9987):.4f}%"],
        ["Yield within 0.15% over -40 to 125 C", f"{100 * within_all:.2f}%"],
        ["Box drift after trim, median and 99.87th percentile",
         f"{percentile(drifts, 0.5):.1f} and {percentile(drifts, 0.9987):.1f} ppm/C"],
        ["Trim codes used", f"{min(sample.code for sample in trimmed)} to {max(sample.code for sample in trimmed)}"]])

    held = model.Mismatch(mismatch.pair_temps, [[mismatch.pair[1][1]] * 3 for _ in range(3)], mismatch.resistors,
                          mismatch.erramp_vos, mismatch.buffer_vos)
    held_drifts = [sample.drift_ppm for sample in model.trimmed_monte_carlo(typical, held, SAMPLES, SEED)]
    lines += ["Drawn the same way but with the pair's mismatch held at its 27 C value at every temperature,",
              f"the parts read a box drift after trim of {percentile(held_drifts, 0.5):.1f} ppm/C (median) and",
              f"{percentile(held_drifts, 0.9987):.1f} ppm/C (99.87th percentile).", ""]

    transistors = run_figures(TRIM_RUNS, ["error_pct", "drift_ppm", "code"])
    errors = [sample["error_pct"] for sample in transistors]
    drift = [sample["drift_ppm"] for sample in transistors]
    sets = model.set_ranges(trimmed, SET_SIZE)

    def cell(values, unit, digits, sign=""):
        middle, low, high = spread(values)
        form = f"{sign}.{digits}f"
        return f"{middle:{form}}{unit} ({low:{form}} to {high:{form}}{unit})"

    lines += [f"The model's parts taken {SET_SIZE} at a time ({len(sets)} sets) give the spread of a set's lowest and",
              f"highest figure below (median, and 5th to 95th percentile), beside the trim bench over the",
              f"{len(transistors)} mismatch samples of the whole reference.", ""]
    lines += table(["Figure", f"Model, sets of {SET_SIZE}", f"Trim bench, {len(transistors)} samples"], [
        ["Lowest box drift after trim", cell([s["drift"][0] for s in sets], " ppm/C", 1), f"{min(drift):.1f} ppm/C"],
        ["Highest box drift after trim", cell([s["drift"][1] for s in sets], " ppm/C", 1), f"{max(drift):.1f} ppm/C"],
        ["Lowest error at 27 C after trim", cell([s["error"][0] for s in sets], "%", 4, "+"), f"{min(errors):+.4f}%"],
        ["Highest error at 27 C after trim", cell([s["error"][1] for s in sets], "%", 4, "+"), f"{max(errors):+.4f}%"]])

    # DRIFT
    rows = [[case, f"{value:.1f} ppm/C"] for case, value in model.drift_shares(typical).items()]
    lines += ["Drift at code 16, tt", "--------------------", "",
              "Box drift of the model's VREF from -40 to 125 C, as simulated and with one term taken out at",
              "a time. The substrate leakage and the base current both lift the hot end, against the",
              "downward bend of Vbe there, so taking either out raises the drift.", ""]
    lines += table(["Case", "Box drift"], rows)

    # CHANCE OF A HIGH 30-SAMPLE SIGMA
    lines += ["Chance that 30 samples read a sigma above 0.4%", "-----------------------------------------------", "",
              f"Sets of 30 parts drawn at the model's sigma ({SETS} sets, seed {SEED}), and the same with one source",
              "halved, which for the npn pair means four times the units.", ""]
    rows = []
    cases = [("as designed", None)] + [(f"{model.SOURCE[name]} halved", name) for name in model.MISMATCH]
    for label, halved in cases:
        sigma = math.sqrt(sum((share / (2 if name == halved else 1)) ** 2 for name, share in shares.items()))
        chance = model.chance_sigma_above(sigma, LIMIT_PCT, 30, SETS, SEED)
        rows.append([label, f"{sigma:.3f}%", f"{100 * chance:.2f}%"])
    lines += table(["Case", "Sigma", "Chance above 0.4%"], rows)

    # NOISE
    record = records["ss_cold"]
    groups = {(block, part, kind): power for block, part, kind, power in record["noise_groups"]}
    cold = parameters["ss_cold"]
    temp = record["noise_temp"]
    amplifiers = {
        "erramp": (record["amplifier_noise"]["erramp"]["flicker"], record["amplifier_noise"]["erramp"]["white"],
                   model.offset_weight(cold, temp)),
        "buffer": (record["amplifier_noise"]["buffer"]["flicker"], record["amplifier_noise"]["buffer"]["white"],
                   model.curve_at(cold.temps, cold.buffer_ratio, temp)),
    }
    terms = model.noise_terms(groups, amplifiers)
    rows = [[term.name, f"{1e6 * math.sqrt(term.power()):.3f} uV", f"{term.weight:.3f}",
             f"{1e6 * math.sqrt(term.power()) / term.weight:.3f} uV"] for term in terms if term.power() > 0]
    rows.append(["total", f"{1e6 * model.band_noise(terms):.3f} uV", "", ""])
    title = f"Noise, 0.1 to 10 Hz, ss_cold at {temp:.0f} C"
    lines += [title, "-" * len(title), "",
              "The core's and the other blocks' generators come from ``.noise`` of the whole reference, split",
              "into K/f and white parts. Each amplifier's noise comes from ``.noise`` of its own bench, read at",
              "its input (K from the 0.1 to 10 Hz integral, the white floor from the top decade up to 100 kHz),",
              "and reaches VREF through the model's weight.", ""]
    lines += table(["Term", "At VREF", "Weight", "At its input"], rows)
    lines += [f"``.noise`` of the whole reference reads {record['noise_circuit_uv']:.3f} uV over the same band.", ""]

    plots(records, parameters, trimmed, held_drifts, errors, drift, terms)
    (ROOT / "doc" / "model.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
