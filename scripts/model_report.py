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
MISMATCH_FIGURES = ["dvbe_mv", "r4_ratio_ppm", "rx_r1", "erramp_vos_uv", "buffer_vos_uv", "vref_v"]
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


def sigmas_from(samples):
    """Mismatch sigmas in the model's units: V for delta-Vbe and offsets, ratios as fractions."""
    def column(name):
        return [sample[name] for sample in samples]

    rx = column("rx_r1")
    mean_rx = sum(rx) / len(rx)
    return {
        "dvbe": 1e-3 * model.sample_sigma(column("dvbe_mv")),
        "erramp_vos": 1e-6 * model.sample_sigma(column("erramp_vos_uv")),
        "buffer_vos": 1e-6 * model.sample_sigma(column("buffer_vos_uv")),
        "r4_ratio": 1e-6 * model.sample_sigma(column("r4_ratio_ppm")),
        "rx_ratio": model.sample_sigma([value / mean_rx for value in rx]),
    }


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


def plots(records, parameters, trimmed, terms):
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
    axis.set_title("VREF against temperature: model and extracted core (make model-record)", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "vref_model.png")
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    axis.hist([sample.worst_pct for sample in trimmed], bins=60, label="largest error, -40 to 125 C")
    axis.hist([sample.error_27_pct for sample in trimmed], bins=60, alpha=0.6, label="error at 27 C")
    axis.axvline(TRIM_LIMIT_PCT, color="k", linestyle="--", linewidth=1)
    axis.axvline(-TRIM_LIMIT_PCT, color="k", linestyle="--", linewidth=1)
    axis.set_xlabel("VREF error after the 27 C trim (%)")
    axis.set_ylabel("Samples")
    axis.set_title(f"Trimmed Monte Carlo, model at tt, {len(trimmed)} samples (make model-record)", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trimmed_mc.png")
    pyplot.close(figure)

    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    frequencies = [10 ** (exponent / 20) for exponent in range(-20, 81)]
    axis.loglog(frequencies, [1e9 * model.noise_density(terms, frequency) for frequency in frequencies])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("VREF noise density (nV/rtHz)")
    axis.set_title("VREF noise density, model from .noise at ss_cold, 125 C (make model-record)", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "noise_density.png")
    pyplot.close(figure)


def main():
    records = corner_records()
    parameters = {corner: model.load(record) for corner, record in records.items()}
    samples = run_figures(MISMATCH_RUNS, MISMATCH_FIGURES)
    sigmas = sigmas_from(samples)
    typical = parameters["tt"]

    lines = ["Model record", "============", "",
             "Typed out by ``scripts/model_report.py`` from the runs of ``make model-record``:",
             "``signoff sim signoff/sumtra.toml model`` at tt, ss_cold and ff_hot, and",
             f"``signoff sim signoff/sumtra.toml mismatch`` at tt over {len(samples)} mismatch samples.",
             "The transistor figures come from the whole reference with the core and the error amplifier",
             "extracted from their layouts and the other blocks on the schematic.", ""]

    # AGREEMENT
    rows = []
    for corner, record in records.items():
        predicted = [model.vref(parameters[corner], temp) for temp in record["temps"]]
        gap = model.largest_gap(predicted, record["circuit_vref"])
        rows.append([corner, f"{1e3 * gap:.3f} mV", f"{model.preamp_gain(parameters[corner], 27.0):.2f}",
                     f"{model.vtap(parameters[corner], 27.0):.4f} V", f"{model.offset_weight(parameters[corner], 27.0):.3f}"])
    lines += ["Agreement", "---------", "",
              f"VREF at code 16 against temperature, {len(records['tt']['temps'])} points from -40 to 125 C.", ""]
    lines += table(["Corner", "Largest gap, model against transistors", "G = I R4 / VT at 27 C",
                    "VTAP at 27 C (model)", "Offset weight at VREF"], rows)

    # SIGMA BUDGET
    shares, total = model.sigma_budget(typical, sigmas)
    vrefs = [sample["vref_v"] for sample in samples]
    measured = 100 * model.sample_sigma(vrefs) / (sum(vrefs) / len(vrefs))
    weights = model.sensitivities(typical, 27.0)
    units = {"dvbe": ("uV", 1e6), "erramp_vos": ("uV", 1e6), "buffer_vos": ("uV", 1e6),
             "r4_ratio": ("ppm", 1e6), "rx_ratio": ("ppm", 1e6)}
    rows = []
    for name in model.MISMATCH:
        unit, scale = units[name]
        weight_text = f"{weights[name]:.3f} V/V" if unit == "uV" else f"{10 * weights[name]:.2f} mV/%"
        rows.append([model.SOURCE[name], f"{scale * sigmas[name]:.1f} {unit}", weight_text, f"{shares[name]:.3f}%"])
    rows.append(["root sum of squares", "", "", f"{total:.3f}%"])
    lines += ["VREF sigma before trim, tt, 27 C", "--------------------------------", "",
              "Each source's sigma is read over the mismatch samples from its own fixture (the pair and",
              "strings instance by instance) or, for the two amplifiers, in the reference's operating point.",
              "Its weight at VREF is the model's.", ""]
    lines += table(["Source", "Sigma of the source", "Weight at VREF", "VREF sigma"], rows)
    lines += [f"The same {len(samples)} samples of the whole reference read a VREF sigma of {measured:.3f}%.", ""]

    # TRIMMED MONTE CARLO
    trimmed = model.trimmed_monte_carlo(typical, sigmas, SAMPLES, SEED)
    within_27 = sum(abs(sample.error_27_pct) <= TRIM_LIMIT_PCT for sample in trimmed) / SAMPLES
    within_all = sum(sample.worst_pct <= TRIM_LIMIT_PCT for sample in trimmed) / SAMPLES
    errors_27 = [sample.error_27_pct for sample in trimmed]
    worst = [sample.worst_pct for sample in trimmed]
    drifts = [sample.drift_ppm for sample in trimmed]
    mean_27 = sum(errors_27) / SAMPLES
    lines += ["Trimmed Monte Carlo, tt", "-----------------------", "",
              f"{SAMPLES} samples drawn from the sigmas above (seed {SEED}), each trimmed at 27 C to the code",
              "closest to 1.200 V. The figures are the model's, from the nominal curve at each code plus each",
              "term times its sensitivity at each temperature.", "",
              ]
    lines += table(["Figure", "Model"], [
        ["Error at 27 C after trim, mean and 3 sigma", f"{mean_27:+.4f}% and {3 * model.sample_sigma(errors_27):.4f}%"],
        ["Yield within 0.15% at 27 C", f"{100 * within_27:.2f}%"],
        ["Largest error over -40 to 125 C, median and 99.87th percentile",
         f"{percentile(worst, 0.5):.4f}% and {percentile(worst, 0.9987):.4f}%"],
        ["Yield within 0.15% over -40 to 125 C", f"{100 * within_all:.2f}%"],
        ["Box drift after trim, median and 99.87th percentile",
         f"{percentile(drifts, 0.5):.1f} and {percentile(drifts, 0.9987):.1f} ppm/C"],
        ["Trim codes used", f"{min(sample.code for sample in trimmed)} to {max(sample.code for sample in trimmed)}"]])

    transistors = run_figures(TRIM_RUNS, ["error_pct", "drift_ppm", "code"])
    errors = [sample["error_pct"] for sample in transistors]
    drift = [sample["drift_ppm"] for sample in transistors]
    lines += [f"The trim bench over the same corner's {len(transistors)} mismatch samples of the whole reference",
              f"read errors of {min(errors):+.4f}% to {max(errors):+.4f}% at 27 C after trim and box drifts of",
              f"{min(drift):.1f} to {max(drift):.1f} ppm/C.", ""]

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
    terms = model.noise_terms(groups, model.offset_weight(cold, temp), model.interpolate(cold.temps, cold.buffer_ratio, temp))
    rows = [[term.name, f"{1e6 * math.sqrt(term.power()):.3f} uV", f"{term.weight:.3f}",
             f"{1e6 * math.sqrt(term.power()) / term.weight:.3f} uV"] for term in terms if term.power() > 0]
    rows.append(["total", f"{1e6 * model.band_noise(terms):.3f} uV", "", ""])
    title = f"Noise, 0.1 to 10 Hz, ss_cold at {temp:.0f} C"
    lines += [title, "-" * len(title), "",
              "Each block's generators from ``.noise`` of the whole reference, split into K/f and white parts.",
              "The amplifiers' terms are also given at their own inputs through the model's weights.", ""]
    lines += table(["Term", "At VREF", "Weight", "At its input"], rows)

    plots(records, parameters, trimmed, terms)
    (ROOT / "doc" / "model.rst").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
