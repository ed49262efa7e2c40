import math
import random

import pytest

from sumtra import fixtures, model

FREQUENCIES = [10 ** (exponent / 10) for exponent in range(-10, 51)]


# AMPLIFIER NOISE
def test_noise_fit_recovers_a_flicker_and_white_density():
    flicker, white = 2e-12, 3e-15
    densities = [math.sqrt(flicker / frequency + white) for frequency in FREQUENCIES]
    found_flicker, found_white = fixtures.fit_noise(FREQUENCIES, densities)
    assert found_white == pytest.approx(white, rel=2e-3)
    assert found_flicker == pytest.approx(flicker, rel=2e-3)


def test_noise_fit_keeps_the_band_power_of_a_steeper_flicker():
    densities = [math.sqrt(2e-12 * frequency ** -1.1 + 3e-15) for frequency in FREQUENCIES]
    flicker, white = fixtures.fit_noise(FREQUENCIES, densities)
    band = fixtures.band_power(FREQUENCIES, densities, 0.1, 10.0)
    assert flicker * math.log(100) + white * 9.9 == pytest.approx(band, rel=1e-9)


def test_band_power_of_a_flat_density():
    assert fixtures.band_power(FREQUENCIES, [1e-8] * len(FREQUENCIES), 0.1, 10.0) == pytest.approx(
        1e-16 * 9.9, rel=2e-2)


# DECK PIECES
def test_level_follows_temperature_or_holds_one_value():
    assert fixtures.level([27], [0.5]) == "0.5"
    assert fixtures.level([-40, 125], [0.7, 0.4]) == "pwl(temper, -40, 0.7, 125, 0.4)"


def test_one_sweep_echoes_every_probe():
    lines = fixtures.sweep([-40, -25, -10], {"a": "v(a)", "b": "v(b)"})
    assert sum(line.startswith("dc temp") for line in lines) == 1
    assert lines[0] == "dc temp -40 -10 15"
    assert any('echo "a = ' in line for line in lines) and any('echo "b = ' in line for line in lines)


def test_node_gap_names_the_worst_node():
    ours = {"node_tail": [1.00, 1.01], "node_gate": [2.0, 2.1]}
    theirs = {"tail": [1.00, 1.00], "gate": [2.0, 2.0]}
    gap, node = fixtures.largest_node_gap(ours, theirs, ["tail", "gate"])
    assert node == "gate"
    assert gap == pytest.approx(5.0)


# MISMATCH STATISTICS
def ptat_samples(count=400, seed=3):
    generator = random.Random(seed)
    temps = [-40, 27, 125]
    pair = [[], [], []]
    r4, rx = [], []
    for _ in range(count):
        spread = generator.gauss(0.0, 0.1)
        for index, temp in enumerate(temps):
            pair[index].append(model.thermal_voltage(temp) * (math.log(8) + spread))
        common = generator.gauss(0.0, 1e-3)
        r4.append(common + generator.gauss(0.0, 1e-3))
        rx.append(-common)
    return temps, pair, r4, rx


def test_an_is_spread_draws_ptat():
    temps, pair, r4, rx = ptat_samples()
    mismatch = model.Mismatch.from_samples(temps, pair, r4, rx, [0.0, 1e-4], [0.0, 1e-4])
    law = mismatch.law()
    for temp, value in zip(temps, law):
        assert value == pytest.approx((temp + model.ZERO_CELSIUS) / (27 + model.ZERO_CELSIUS), rel=1e-6)
    terms = mismatch.draw(random.Random(1))
    ratio = terms(125.0)["dvbe"] / terms(27.0)["dvbe"]
    assert ratio == pytest.approx(law[2], rel=1e-4)


def test_resistor_terms_keep_their_correlation():
    temps, pair, r4, rx = ptat_samples()
    mismatch = model.Mismatch.from_samples(temps, pair, r4, rx, [0.0, 1e-4], [0.0, 1e-4])
    assert mismatch.correlation() == pytest.approx(-1 / math.sqrt(2), abs=0.08)
    generator = random.Random(2)
    draws = [mismatch.draw(generator)(27.0) for _ in range(4000)]
    drawn = model.covariance([[draw["r4_ratio"] for draw in draws], [draw["rx_ratio"] for draw in draws]])
    assert drawn[0][1] / math.sqrt(drawn[0][0] * drawn[1][1]) == pytest.approx(mismatch.correlation(), abs=0.05)


def test_cholesky_of_a_rank_one_matrix():
    matrix = [[1.0, 2.0], [2.0, 4.0]]
    lower = model.cholesky(matrix)
    rebuilt = [[sum(lower[row][k] * lower[column][k] for k in range(2)) for column in range(2)] for row in range(2)]
    for row in range(2):
        for column in range(2):
            assert rebuilt[row][column] == pytest.approx(matrix[row][column], abs=1e-12)
