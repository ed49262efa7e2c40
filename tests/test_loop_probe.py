import cmath
import math
import pathlib

import pytest

from sumtra import ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PROBE = ROOT / "benches" / "probe.spice"
FIGURES = ["dc_gain_db", "ugf_hz", "pm_deg"]
SPOTS = [1e3, 1e5, 1e6, 1e7]

# The input load (ry, cy) sits close to the crossover, so a probe that drops
# it reads about 12 degrees more margin than the loop has.
LOOP = dict(gm=1e-3, r1=1e6, c1=5e-12, r2=20e3, r3=20e3, c3=1e-12, ry=100e3, cy=2e-12)


def parallel(*impedances):
    return 1 / sum(1 / impedance for impedance in impedances)


def analytic_loop(frequency, gm, r1, c1, r2, r3, c3, ry, cy):
    s = 2j * math.pi * frequency
    node = parallel(r3, 1 / (s * c3), ry, 1 / (s * cy))
    stage = parallel(r1, 1 / (s * c1), r2 + node)
    return gm * stage * node / (r2 + node)


def analytic_crossover(values):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(analytic_loop(middle, **values)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(analytic_loop(low, **values)))


def deck(case, parameters):
    lines = [f"loop probe on {case}"]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]
    lines += [
        f".include {CASES / case}",
        ".control",
        "set num_threads=1",
        "op",
        "let op_ok = 1",
        ".endc",
        f".include {PROBE}",
        ".control",
    ]
    for index, frequency in enumerate(SPOTS):
        lines += [
            f"meas ac spot_db{index} find gain_db at={frequency:g}",
            f"meas ac spot_deg{index} find phase_deg at={frequency:g}",
            f'echo "gain_db_at = $&spot_db{index}"',
            f'echo "phase_deg_at = $&spot_deg{index}"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, case, parameters, names):
    return ngspice.run(deck(case, parameters), tmp_path, "probe", names)


def test_probe_matches_the_analytic_loop(tmp_path):
    figures = run(tmp_path, "loop_probe.cir", LOOP, FIGURES + ["gain_db_at", "phase_deg_at"])

    for frequency, gain_db, phase_deg in zip(SPOTS, figures["gain_db_at"], figures["phase_deg_at"]):
        expected = analytic_loop(frequency, **LOOP)
        assert gain_db == pytest.approx(20 * math.log10(abs(expected)), abs=0.05), frequency
        assert phase_deg == pytest.approx(math.degrees(cmath.phase(expected)), abs=0.2), frequency

    ugf_hz, pm_deg = analytic_crossover(LOOP)
    assert figures["dc_gain_db"][-1] == pytest.approx(20 * math.log10(abs(analytic_loop(1e-3, **LOOP))), abs=0.05)
    assert figures["ugf_hz"][-1] == pytest.approx(ugf_hz, rel=0.01)
    assert figures["pm_deg"][-1] == pytest.approx(pm_deg, abs=0.3)


def test_analytic_loop_tells_the_input_load():
    # Guards the case itself: without the input load the margin must differ
    # by far more than the tolerance above.
    unloaded = dict(LOOP, ry=1e30, cy=1e-30)
    assert analytic_crossover(unloaded)[1] - analytic_crossover(LOOP)[1] > 10


@pytest.mark.parametrize("change", [dict(gm=-1e-3), dict(gm=0.05e-3)], ids=["positive_feedback", "no_crossover"])
def test_probe_prints_no_margin_without_a_negative_crossover(tmp_path, change):
    with pytest.raises(ngspice.SimulationError, match="pm_deg"):
        run(tmp_path, "loop_probe.cir", dict(LOOP, **change), ["pm_deg"])


def test_probe_prints_no_margin_with_a_second_crossover(tmp_path):
    figures = run(tmp_path, "loop_probe_peak.cir", {}, ["crossings", "dc_gain_db"])
    assert figures["crossings"] == [3]
    with pytest.raises(ngspice.SimulationError, match="pm_deg"):
        ngspice.parse_figures((tmp_path / "probe.log").read_text(), ["pm_deg"])


@pytest.mark.parametrize("text", ["", "pm_deg = 45.0abc\n", "pm_deg = nan\n", "ugf_hz = 1e6\n"])
def test_garbled_or_missing_margin_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.parse_figures(text, ["pm_deg"])
