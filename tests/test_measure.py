import math

import pytest

from sumtra import measure

TEMPS = list(range(-40, 126, 5))


# TRIM CHOICE
def test_best_code_on_a_linear_trim():
    values = {code: 1.180 + 0.001 * code for code in range(32)}
    assert measure.best_code(values, 1.2) == 20


def test_best_code_ignores_insertion_order():
    values = {code: 1.1808 + 0.0012 * code for code in range(32)}
    backwards = dict(reversed(list(values.items())))
    assert measure.best_code(values, 1.2) == measure.best_code(backwards, 1.2) == 16


def test_best_code_takes_the_lower_code_on_a_tie():
    assert measure.best_code({3: 1.201, 2: 1.199}, 1.2) == 2
    assert measure.best_code({2: 1.199, 3: 1.201}, 1.2) == 2


def test_best_code_refuses_a_failed_point():
    with pytest.raises(ValueError):
        measure.best_code({0: 1.19, 1: math.nan}, 1.2)
    with pytest.raises(ValueError):
        measure.best_code({}, 1.2)


def test_error_pct_sign():
    assert measure.error_pct(1.2012, 1.2) == pytest.approx(0.1)
    assert measure.error_pct(1.1988, 1.2) == pytest.approx(-0.1)


# BOX DRIFT
def test_box_drift_of_a_parabola():
    # 1.2 V at the vertex and 2.4 mV lower at both ends: 2.4 mV / (1.2 V x 165 C)
    curve = [1.2 - 2.4e-3 * ((t - 42.5) / 82.5) ** 2 for t in TEMPS]
    nominal = 1.2 - 2.4e-3 * ((27 - 42.5) / 82.5) ** 2
    expected = 1e6 * (max(curve) - min(curve)) / (nominal * 165)
    assert measure.box_drift_ppm(TEMPS, curve) == pytest.approx(expected, rel=1e-3)
    assert measure.box_drift_ppm(TEMPS, curve) == pytest.approx(12.1, abs=0.1)


def test_box_drift_is_positive_for_either_slope():
    rising = [1.2 + 20e-6 * (t - 27) for t in TEMPS]
    falling = [1.2 - 20e-6 * (t - 27) for t in TEMPS]
    assert measure.box_drift_ppm(TEMPS, rising) == pytest.approx(16.67, abs=0.01)
    assert measure.box_drift_ppm(TEMPS, falling) == pytest.approx(16.67, abs=0.01)


def test_box_drift_refuses_bad_curves():
    with pytest.raises(ValueError):
        measure.box_drift_ppm(TEMPS, [1.2] * (len(TEMPS) - 1))
    with pytest.raises(ValueError):
        measure.box_drift_ppm(TEMPS, [1.2] * (len(TEMPS) - 1) + [math.inf])
    with pytest.raises(ValueError):
        measure.box_drift_ppm([27, 27], [1.2, 1.2])


def test_interpolate_stays_in_range():
    assert measure.interpolate([0, 10], [1.0, 2.0], 2.5) == pytest.approx(1.25)
    assert measure.interpolate([10, 0], [2.0, 1.0], 2.5) == pytest.approx(1.25)
    with pytest.raises(ValueError):
        measure.interpolate([0, 10], [1.0, 2.0], 11)


# PTRT READING
def test_ptrt_reading_of_the_nominal_line():
    assert measure.ptrt_reading_c(4.1e-6) == pytest.approx(27.0)
    assert measure.ptrt_reading_c(9.0e-6) == pytest.approx(125.0)
    assert measure.ptrt_reading_c(0.0) == pytest.approx(-55.0)


def test_ptrt_error_keeps_sign_of_the_worst_point():
    ideal = [50e-9 * (t + 55) for t in TEMPS]
    assert measure.ptrt_error_c(TEMPS, ideal) == pytest.approx(0.0, abs=1e-9)
    high_end = [current * (1.0 + 0.02 * (t > 100)) for t, current in zip(TEMPS, ideal)]
    low_end = [current * (1.0 - 0.02 * (t > 100)) for t, current in zip(TEMPS, ideal)]
    assert measure.ptrt_error_c(TEMPS, high_end) == pytest.approx(3.6, abs=1e-6)
    assert measure.ptrt_error_c(TEMPS, low_end) == pytest.approx(-3.6, abs=1e-6)


def test_ptrt_error_picks_the_worst_in_either_order():
    temps = [-40, 27, 125]
    currents = [50e-9 * (-40 + 55) + 100e-9, 4.1e-6, 9.0e-6 - 150e-9]
    assert measure.ptrt_error_c(temps, currents) == pytest.approx(-3.0)
    assert measure.ptrt_error_c(temps[::-1], currents[::-1]) == pytest.approx(-3.0)


def test_ptrt_error_refuses_a_missing_point():
    with pytest.raises(ValueError):
        measure.ptrt_error_c([-40, 27, 125], [0.75e-6, 4.1e-6])


# TRIM SEARCH
class Trim:
    """A 5-bit trim with a known curve, counting the codes it is asked for."""

    def __init__(self, curve):
        self.curve = curve
        self.asked = []

    def __call__(self, codes):
        self.asked += codes
        return {code: self.curve(code) for code in codes}


def test_search_finds_the_closest_code_of_a_linear_trim():
    trim = Trim(lambda code: 1.1808 + 0.0012 * code)
    code, values = measure.search_code(trim, 1.2005)
    assert code == 16
    assert len(trim.asked) <= 7
    assert values[16] == pytest.approx(1.2000)


def test_search_on_a_falling_trim():
    trim = Trim(lambda code: 1.22 - 0.0013 * code)
    code, _ = measure.search_code(trim, 1.2)
    assert code == 15
    assert code == min(range(32), key=lambda c: abs(trim.curve(c) - 1.2))


def test_search_on_a_bent_trim_matches_a_full_sweep():
    trim = Trim(lambda code: 1.18 + 0.0004 * code + 0.00004 * code ** 2)
    code, _ = measure.search_code(trim, 1.2)
    assert code == min(range(32), key=lambda c: abs(trim.curve(c) - 1.2))


def test_search_stops_at_the_range_end():
    trim = Trim(lambda code: 1.17 + 0.0005 * code)
    code, _ = measure.search_code(trim, 1.2)
    assert code == 31


def test_search_refuses_a_lost_code():
    with pytest.raises(ValueError):
        measure.search_code(lambda codes: {code: 1.2 for code in codes[1:]}, 1.2)


def test_search_asks_no_known_code_again():
    asked = []

    def trim(codes):
        asked.extend(codes)
        return {code: 1.18 + 0.0012 * code for code in codes}

    known = trim([0, 16, 31])
    code, values = measure.search_code(trim, 1.2005, known=known)
    assert code == 17
    assert sorted(asked) == sorted(set(asked))
