import math

TARGET_VREF = 1.200
PTRT_SLOPE = 50e-9     # A/C
PTRT_ZERO_C = -55.0    # temperature at which IPTRT is zero


def _check_curve(xs, ys, what):
    if len(xs) != len(ys):
        raise ValueError(f"{what}: {len(xs)} abscissae against {len(ys)} values")
    if len(xs) < 2:
        raise ValueError(f"{what}: at least two points are needed")
    for value in list(xs) + list(ys):
        if not math.isfinite(value):
            raise ValueError(f"{what}: non-finite value {value}")


def best_code(values, target):
    """Code whose value lies closest to target; values maps code to value.

    A tie goes to the lower code, so the choice never depends on dict order.
    """
    if not values:
        raise ValueError("no trim code was simulated")
    for code, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"code {code} gave {value}")
    return min(sorted(values), key=lambda code: abs(values[code] - target))


def search_code(evaluate, target, low=0, high=31, start=(0, 16, 31), known=None):
    """Closest code to target of a monotonic trim, with few evaluations.

    evaluate takes a list of codes and returns {code: value}. The first call
    brackets the target, the next ones walk from a straight-line guess until
    both neighbours of the best code are known. Codes in known are not asked again.
    """
    values = dict(known or {})

    def ask(codes):
        codes = sorted({code for code in codes if low <= code <= high} - set(values))
        if codes:
            answer = evaluate(codes)
            missing = [code for code in codes if code not in answer]
            if missing:
                raise ValueError(f"codes {missing} were not evaluated")
            values.update({code: answer[code] for code in codes})

    ask(start)
    known = sorted(values)
    for below, above in zip(known, known[1:]):
        span = values[above] - values[below]
        if span != 0 and 0 <= (target - values[below]) / span <= 1:
            guess = round(below + (target - values[below]) * (above - below) / span)
            ask([guess - 1, guess, guess + 1])
            break

    while True:
        best = best_code(values, target)
        wanted = [code for code in (best - 1, best + 1) if low <= code <= high and code not in values]
        if not wanted:
            return best, values
        ask(wanted)


def error_pct(value, target):
    return 100.0 * (value - target) / target


def box_drift_ppm(temps, values, nominal_temp=27.0):
    """Box-method drift: (max - min) / (V(nominal) * (Tmax - Tmin)), in ppm/C."""
    _check_curve(temps, values, "drift")
    span = max(temps) - min(temps)
    if span <= 0:
        raise ValueError("drift: the temperatures span no range")
    nominal = interpolate(temps, values, nominal_temp)
    return 1e6 * (max(values) - min(values)) / (nominal * span)


def interpolate(xs, ys, x):
    _check_curve(xs, ys, "interpolate")
    pairs = sorted(zip(xs, ys))
    if not pairs[0][0] <= x <= pairs[-1][0]:
        raise ValueError(f"interpolate: {x} lies outside {pairs[0][0]} to {pairs[-1][0]}")
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return pairs[-1][1]


def ptrt_reading_c(current):
    """Temperature that an IPTRT current reads through its nominal slope."""
    return current / PTRT_SLOPE + PTRT_ZERO_C


def ptrt_error_c(temps, currents):
    """Largest reading error over a temperature sweep, signed as the worst point."""
    _check_curve(temps, currents, "ptrt")
    errors = [ptrt_reading_c(current) - temp for temp, current in zip(temps, currents)]
    return max(errors, key=abs)
