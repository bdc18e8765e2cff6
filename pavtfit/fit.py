import itertools

import numpy as np

V_MID, V_SPAN = 1.575, 0.375
T_REF, T_SPAN = 25.0, 100.0
MAX_ORDER = 3
ORDERS = list(itertools.product(range(MAX_ORDER + 1), repeat=3))
DELAY_PCT, DELAY_PS = 5.0, 2.0


def design_row(vdd, temp, orders):
    """Columns of a(V), tc1(V) (T - 25) and tc2(V) (T - 25)^2."""
    x = (vdd - V_MID) / V_SPAN
    t = (temp - T_REF) / T_SPAN
    row = []
    for power_of_t, order in enumerate(orders):
        row += [x ** k * t ** power_of_t for k in range(order + 1)]
    return row


def design(points, orders):
    return np.array([design_row(v, t, orders) for v, t in points])


def to_fit_space(values, kind, ramp_half):
    """ln(d + t_ramp/2) for delays, ln for transitions and sigmas, as is for capacitance."""
    if kind == "delay":
        shifted = values + ramp_half
        if (shifted <= 0).any():
            raise ValueError("delay before the start of the input ramp")
        return np.log(shifted)
    if kind == "positive":
        if (values <= 0).any():
            raise ValueError("non-positive value where a positive one is fitted")
        return np.log(values)
    if kind == "linear":
        return values
    raise ValueError(f"unknown fit kind {kind}")


def from_fit_space(z, kind, ramp_half):
    if kind == "delay":
        return np.exp(z) - ramp_half
    if kind == "positive":
        return np.exp(z)
    return z


def error_scale(values, kind):
    """The held-out bound for each value: 5% or 2 ps for times, 5% for capacitance."""
    if kind == "linear":
        return DELAY_PCT / 100.0 * np.abs(values)
    return np.maximum(DELAY_PCT / 100.0 * np.abs(values), DELAY_PS * 1e-3)


def fit_entries(points, values, kind, ramp_half=None):
    """Fit every entry (columns of values) over the training points.

    Orders are chosen per entry by the leave-one-out error over these points alone,
    measured against the held-out bound so that the criterion is the one judged later.
    """
    points = [tuple(p) for p in points]
    values = np.asarray(values, dtype=float)
    count, entries = values.shape
    ramp = np.zeros(entries) if ramp_half is None else np.asarray(ramp_half, dtype=float)
    z = to_fit_space(values, kind, ramp)
    scale = error_scale(values, kind)
    best_score = np.full(entries, np.inf)
    best_orders = [None] * entries
    best_coef = [None] * entries
    for orders in ORDERS:
        matrix = design(points, orders)
        columns = matrix.shape[1]
        if columns >= count:
            continue
        gram_inverse = np.linalg.pinv(matrix.T @ matrix)
        hat = matrix @ gram_inverse @ matrix.T
        leverage = np.diag(hat)
        if leverage.max() > 1 - 1e-6 or np.linalg.matrix_rank(matrix) < columns:
            continue
        coef = gram_inverse @ matrix.T @ z
        residual = z - matrix @ coef
        z_loo = z - residual / (1 - leverage)[:, None]
        error = (from_fit_space(z_loo, kind, ramp) - values) / scale
        score = np.sqrt(np.mean(error ** 2, axis=0)) + 1e-9 * columns
        better = score < best_score
        for e in np.nonzero(better)[0]:
            best_score[e] = score[e]
            best_orders[e] = orders
            best_coef[e] = coef[:, e]
    if any(o is None for o in best_orders):
        raise ValueError("no fit order is possible with these training points")
    fitted = []
    for e in range(entries):
        pa, p1, p2 = best_orders[e]
        coef = [float(c) for c in best_coef[e]]
        entry = {"a": coef[:pa + 1], "tc1": coef[pa + 1:pa + p1 + 2],
                 "tc2": coef[pa + p1 + 2:], "loo_score": float(best_score[e])}
        predicted = evaluate([entry], np.array([p[0] for p in points]), np.array([p[1] for p in points]),
                             kind, None if ramp_half is None else [ramp[e]])[:, 0]
        entry["residual_max"] = float(np.max(np.abs(predicted - values[:, e])))
        fitted.append(entry)
    return fitted


def polynomial(coef, x):
    return sum(c * x ** k for k, c in enumerate(coef))


def evaluate(entry_fits, vdd, temp, kind, ramp_half=None):
    """Each entry at (vdd, temp): a(V) + tc1(V) (T - 25) + tc2(V) (T - 25)^2 in fit space."""
    x = (np.asarray(vdd, dtype=float) - V_MID) / V_SPAN
    t = (np.asarray(temp, dtype=float) - T_REF) / T_SPAN
    out = []
    for e, entry in enumerate(entry_fits):
        z = polynomial(entry["a"], x) + polynomial(entry["tc1"], x) * t + polynomial(entry["tc2"], x) * t ** 2
        half = 0.0 if ramp_half is None else ramp_half[e]
        out.append(from_fit_space(z, kind, half))
    return np.array(out).T if np.ndim(vdd) else np.array(out, dtype=float)
