import math

import pytest

from sumtra import model

TEMPS = model.TEMPS
K_OVER_Q = model.BOLTZMANN / model.CHARGE
GAP = 1.200                  # V, where an ideal Vbe and its PTAT term sum flat
VBE_27 = 0.600               # V at 27 C
KELVIN_27 = 27 + model.ZERO_CELSIUS
UNIT_R = 2750.0


# IDEAL PAIR
# Vbe falls on a straight line that reaches GAP at 0 K, beta and leakage are
# out of the way, and the Q2 unit sits VT ln 8 lower at the same current.
# current_scale puts the units' bench current that many times the current
# they run at in the core, with Vbe given there, so the answer is the same.
def ideal_parameters(weight_scale=1.0, segment_scale=1.0, erramp_vos=0.0, ratio=1.0, current_scale=1.0):
    design = model.Design()
    weight = (GAP - VBE_27) / (KELVIN_27 * K_OVER_Q * math.log(8))
    segment = (2 * weight * weight_scale - design.r4_units) * UNIT_R / (design.below + design.code)
    vt = [model.thermal_voltage(temp) for temp in TEMPS]
    current = [current_scale * K_OVER_Q * (temp + model.ZERO_CELSIUS) * math.log(8) / (2 * UNIT_R) for temp in TEMPS]
    vbe1 = [GAP - (GAP - VBE_27) * (temp + model.ZERO_CELSIUS) / KELVIN_27 + v * math.log(current_scale)
            for temp, v in zip(TEMPS, vt)]

    def array(vbe, units):
        unit = [value / units for value in current]
        return model.Array(units, list(TEMPS), unit, vbe, vt, [1e12] * len(TEMPS), [0.0] * len(TEMPS))

    q1 = array(vbe1, design.q1_units)
    q2 = array([value - v * math.log(8) for value, v in zip(vbe1, vt)], design.q2_units)
    return model.Parameters(design, q1, q2, model.Resistor(UNIT_R, 0.0, 0.0),
                            model.Resistor(segment * segment_scale, 0.0, 0.0), list(TEMPS),
                            [erramp_vos] * len(TEMPS), [ratio] * len(TEMPS))


def slope(parameters):
    return (model.vref(parameters, 125.0) - model.vref(parameters, -40.0)) / 165.0


def test_ideal_vbe_and_the_right_ptat_weight_sum_flat_at_the_gap():
    parameters = ideal_parameters()
    values = [model.vref(parameters, temp) for temp in TEMPS]
    assert max(values) - min(values) < 1e-6
    assert values[0] == pytest.approx(GAP, abs=1e-6)


@pytest.mark.parametrize("current_scale", [0.4, 2.5])
def test_the_known_answer_holds_away_from_the_bench_current(current_scale):
    parameters = ideal_parameters(current_scale=current_scale)
    values = [model.vref(parameters, temp) for temp in TEMPS]
    assert max(values) - min(values) < 1e-6
    assert values[0] == pytest.approx(GAP, abs=1e-6)


def test_a_wrong_weight_gives_its_own_slope():
    weight = (GAP - VBE_27) / (KELVIN_27 * K_OVER_Q * math.log(8))
    for scale in (0.5, 2.0):
        expected = (scale - 1) * weight * K_OVER_Q * math.log(8)
        assert slope(ideal_parameters(weight_scale=scale)) == pytest.approx(expected, rel=1e-3)
    assert slope(ideal_parameters(weight_scale=2.0)) > 0 > slope(ideal_parameters(weight_scale=0.5))


def test_buffer_ratio_scales_vref():
    assert model.vref(ideal_parameters(ratio=1.15), 27.0) == pytest.approx(1.15 * GAP, abs=1e-6)


# OFFSET AND GAIN
def test_offset_weight_matches_the_small_signal_formula():
    parameters = ideal_parameters()
    point = model.core(parameters, 27.0)
    vt = model.thermal_voltage(27.0)
    rx = model.Design().r4_units * UNIT_R + (model.Design().below + 16) * parameters.segment.r27
    expected = (1 + vt / (point.i1 * 2 * UNIT_R)) * (vt / point.i1 + rx) / point.r4
    assert model.offset_weight(parameters, 27.0) == pytest.approx(expected, rel=2e-3)


def test_a_positive_offset_raises_vref():
    low = model.vref(ideal_parameters(erramp_vos=-1e-3), 27.0)
    high = model.vref(ideal_parameters(erramp_vos=1e-3), 27.0)
    assert high - low == pytest.approx(2e-3 * model.offset_weight(ideal_parameters(), 27.0), rel=1e-2)
    assert high > low


def test_preamp_gain_is_i_r4_over_vt():
    parameters = ideal_parameters()
    point = model.core(parameters, 27.0)
    assert model.preamp_gain(parameters, 27.0) == pytest.approx(point.i1 * point.r4 / model.thermal_voltage(27.0))
    assert point.i1 == pytest.approx(model.thermal_voltage(27.0) * math.log(8) / (2 * UNIT_R), rel=1e-6)


# TERMS ONE BY ONE
# Each term against a hand formula on the ideal pair, where Vbe1 - Vbe2 is
# VT ln(8 Ie1 / Ie2) and R4A = R4B, so I1 = I2 = I.
def rx_of(parameters, code=16):
    design = parameters.design
    return design.r4_units * UNIT_R + (design.below + code) * parameters.segment.r27


def test_vbe_follows_ln_ie_with_the_bench_slope():
    parameters = ideal_parameters()
    array = parameters.q1
    current = array.units * array.current[4]
    base = array.vbe(current, TEMPS[4])
    assert array.vbe(2 * current, TEMPS[4]) - base == pytest.approx(array.slope[4] * math.log(2), rel=1e-9)
    assert array.vbe(0.5 * current, TEMPS[4]) < base < array.vbe(2 * current, TEMPS[4])


def test_q2_base_current_leaves_a_and_lowers_vtap_as_the_formula():
    # ib2 = Ie2 / (beta + 1) is drawn from A, so Ie1 = I (1 - 1/beta) and
    # Ie2 = I (1 + 1/beta); then I (1 + 1/beta) R1 = VT ln(8 (beta - 1) / (beta + 1)).
    beta = 50.0
    plain = ideal_parameters()
    parameters = ideal_parameters()
    parameters.q2.beta_ref = [beta] * len(TEMPS)
    vt, r1 = model.thermal_voltage(27.0), 2 * UNIT_R
    i0 = vt * math.log(8) / r1
    current = vt * math.log(8 * (beta - 1) / (beta + 1)) / (r1 * (1 + 1 / beta))
    expected = vt * math.log(current * (1 - 1 / beta) / i0) + (current - i0) * rx_of(parameters)
    shift = model.vtap(parameters, 27.0) - model.vtap(plain, 27.0)
    assert shift == pytest.approx(expected, rel=1e-4)
    assert shift < -5e-3


def test_q1_base_current_stays_inside_its_vbe():
    # Q1 is a diode, so its base current leaves through its own emitter and
    # the bench's Vbe against Ie already holds it.
    plain = ideal_parameters()
    parameters = ideal_parameters()
    parameters.q1.beta_ref = [50.0] * len(TEMPS)
    assert model.vtap(parameters, 27.0) == pytest.approx(model.vtap(plain, 27.0), abs=1e-12)


def leakage_shift(side, leak):
    """VTAP with one array's substrate leakage against none, and the first-order
    formula: dI = L2 + (L2 - L1) / ln 8, dVTAP = VT (dI - L1) / I + dI Rx."""
    plain = ideal_parameters()
    parameters = ideal_parameters()
    array = parameters.q1 if side == 1 else parameters.q2
    array.leak_ref = [leak / array.units] * len(TEMPS)
    vt = model.thermal_voltage(27.0)
    current = vt * math.log(8) / (2 * UNIT_R)
    leak1, leak2 = (leak, 0.0) if side == 1 else (0.0, leak)
    delta = leak2 + (leak2 - leak1) / math.log(8)
    expected = vt * (delta - leak1) / current + delta * rx_of(parameters)
    return model.vtap(parameters, 27.0) - model.vtap(plain, 27.0), expected, current


def test_q1_leakage_leaves_a_and_lowers_vtap_as_the_formula():
    _, _, current = leakage_shift(1, 0.0)
    shift, expected, _ = leakage_shift(1, 1e-3 * current)
    assert shift == pytest.approx(expected, rel=5e-3)
    assert shift < 0


def test_q2_leakage_leaves_b_and_lifts_vtap_as_the_formula():
    _, _, current = leakage_shift(2, 0.0)
    shift, expected, _ = leakage_shift(2, 1e-3 * current)
    assert shift == pytest.approx(expected, rel=5e-3)
    assert shift > 0


def test_finite_beta_moves_vtap_down_and_less_for_higher_beta():
    low_beta = ideal_parameters()
    low_beta.q2.beta_ref = [100.0] * len(TEMPS)
    high_beta = ideal_parameters()
    high_beta.q2.beta_ref = [400.0] * len(TEMPS)
    ideal = model.vtap(ideal_parameters(), 27.0)
    assert model.vtap(low_beta, 27.0) != pytest.approx(ideal, abs=1e-5)
    assert abs(model.vtap(high_beta, 27.0) - ideal) < abs(model.vtap(low_beta, 27.0) - ideal)


# RESISTORS
def test_resistor_fit_recovers_its_coefficients():
    values = [1000 * (1 + 170e-6 * (temp - 27) + 0.4e-6 * (temp - 27) ** 2) for temp in TEMPS]
    fitted = model.Resistor.fit(TEMPS, values)
    assert fitted.r27 == pytest.approx(1000, rel=1e-9)
    assert fitted.tc1 == pytest.approx(170e-6, rel=1e-6)
    assert fitted.tc2 == pytest.approx(0.4e-6, rel=1e-6)
    flipped = model.Resistor.fit(TEMPS, [2000 - value for value in values])
    assert flipped.tc1 == pytest.approx(-170e-6, rel=1e-6)


# BENCH CURVES
def bench_curves():
    count = len(TEMPS)
    curves = {"unit_r": [2750.0] * count, "segment_r": [109.0] * count}
    for side, vbe in (("1", 0.60), ("2", 0.546)):
        for name, scale in (("ref", 1.0), ("high", 1.25)):
            ie = 62.5e-9 * scale
            curves[f"q{side}_{name}_ie"] = [ie] * count
            curves[f"q{side}_{name}_ic"] = [ie * 500 / 501 + 1e-12] * count    # the leakage enters at the collector
            curves[f"q{side}_{name}_leak"] = [1e-12] * count
            curves[f"q{side}_{name}_vbe"] = [vbe + 0.0259 * math.log(scale)] * count
    return curves


def test_bench_curves_give_beta_and_slope():
    parameters = model.Parameters.from_benches(model.Design(), TEMPS, bench_curves(), [0.0] * len(TEMPS),
                                               [1.15] * len(TEMPS))
    assert parameters.q1.beta(27.0) == pytest.approx(500, rel=1e-3)
    assert parameters.q2.slope[0] == pytest.approx(0.0259, rel=1e-9)
    assert parameters.q2.leak(27.0) == pytest.approx(160e-12)


@pytest.mark.parametrize("label", ["q2_ref_vbe", "segment_r", "q1_high_ie"])
def test_a_missing_bench_curve_fails(label):
    curves = bench_curves()
    del curves[label]
    with pytest.raises(KeyError):
        model.Parameters.from_benches(model.Design(), TEMPS, curves, [0.0] * len(TEMPS), [1.15] * len(TEMPS))


def test_a_garbled_bench_curve_fails():
    curves = bench_curves()
    curves["q1_ref_vbe"][3] = math.nan
    with pytest.raises(ValueError):
        model.Parameters.from_benches(model.Design(), TEMPS, curves, [0.0] * len(TEMPS), [1.15] * len(TEMPS))
    curves = bench_curves()
    curves["unit_r"] = curves["unit_r"][:-1]
    with pytest.raises(ValueError):
        model.Parameters.from_benches(model.Design(), TEMPS, curves, [0.0] * len(TEMPS), [1.15] * len(TEMPS))


def test_short_amplifier_curves_fail():
    with pytest.raises(ValueError):
        model.Parameters.from_benches(model.Design(), TEMPS, bench_curves(), [0.0] * 3, [1.15] * len(TEMPS))


# GAP AGAINST THE CIRCUIT
def test_largest_gap_takes_either_sign_in_either_order():
    assert model.largest_gap([1.0, 2.0, 3.0], [1.0, 2.0005, 2.9990]) == pytest.approx(1e-3)
    assert model.largest_gap([1.0, 2.0005, 2.9990], [1.0, 2.0, 3.0]) == pytest.approx(1e-3)
    assert model.largest_gap([3.0, 2.0, 1.0], [2.9990, 2.0005, 1.0]) == pytest.approx(1e-3)


def test_largest_gap_refuses_curves_of_other_lengths_or_nan():
    with pytest.raises(ValueError):
        model.largest_gap([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        model.largest_gap([1.0, math.nan], [1.0, 2.0])


# NOISE
def test_flicker_term_integrates_to_k_ln_100():
    term = model.NoiseTerm("pair", 1e-12, 0.0)
    assert model.band_noise([term]) == pytest.approx(math.sqrt(1e-12 * math.log(100)))
    assert model.NoiseTerm.from_band("pair", 4e-12, 0.0, weight=2.0).input_flicker == pytest.approx(
        1e-12 / math.log(100))


def test_white_and_flicker_terms_add_in_power():
    terms = [model.NoiseTerm.from_band("a", 9e-12, 0.0), model.NoiseTerm.from_band("b", 0.0, 16e-12)]
    assert model.band_noise(terms) == pytest.approx(5e-6)
