import functools
import itertools

import numpy as np

from .checks import BOUND_PCT, BOUND_PS

# the voltage variable is 1/V: delays follow it more closely than V near threshold,
# which halved the leave-one-out error over the training points
X_MID, X_SPAN = (1 / 1.20 + 1 / 1.95) / 2, (1 / 1.20 - 1 / 1.95) / 2
T_REF, T_SPAN = 25.0, 100.0
FORM = ("ln(d + t_ramp/2), ln(value) or value = a(x) + tc1(x) t + tc2(x) t^2 + tc3(x) t^3, "
        f"polynomials in x = (1/V - {X_MID:.6f})/{X_SPAN:.6f}, t = (T - {T_REF})/{T_SPAN}, "
        "a and tc1 up to x^5, tc2 and tc3 up to x^3, orders by interior lines left out")
# a(x) and tc1(x) may reach quintic in x, because slow-input transitions of mux2_1 bend
# sharply between 1.35 V and 1.50 V at cold, which a cubic in 1/V misses by up to 1.3 times
# the bound along a 25 mV sweep; tc2 and tc3 stay at most cubic
MAX_VOLTAGE_ORDER = 5
MAX_ORDER = 3
# orders of a, tc1, tc2 and tc3; -1 leaves a term out
ORDERS = [orders for orders in itertools.product(range(MAX_VOLTAGE_ORDER + 1), range(MAX_VOLTAGE_ORDER + 1),
                                                 range(-1, MAX_ORDER + 1), range(-1, MAX_ORDER + 1))
          if not (orders[2] < 0 <= orders[3])]


def voltage_variable(vdd):
    return (1.0 / np.asarray(vdd, dtype=float) - X_MID) / X_SPAN


def design_row(vdd, temp, orders):
    """Columns of a(V), tc1(V) (T - 25), tc2(V) (T - 25)^2 and tc3(V) (T - 25)^3."""
    x = voltage_variable(vdd)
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


def error_scale(values, kind, bound=(BOUND_PCT, BOUND_PS)):
    """The held-out bound for each value, with no floor in ps for capacitance."""
    pct, ps = bound
    if kind == "linear":
        return pct / 100.0 * np.abs(values)
    return np.maximum(pct / 100.0 * np.abs(values), ps * 1e-3)


def held_back_groups(points):
    """Every interior voltage column and temperature row of the training points.

    Leaving a whole line out makes the fit bridge the two intervals beside it, which a single
    left-out point does not test: the other points at its voltage stay in and hold the fit.
    The first and last line of each axis would test extrapolation, so they are not left out,
    and an axis of three levels keeps all of them, or nothing but a line would remain.
    """
    groups = []
    for axis in (0, 1):
        levels = sorted(set(p[axis] for p in points))
        if len(levels) < 4:
            continue
        for level in levels[1:-1]:
            groups.append(np.array([k for k, p in enumerate(points) if p[axis] == level]))
    return groups


@functools.lru_cache(maxsize=None)
def candidates(points, orders_tried):
    """The left-out lines, and every order tried whose fit is determined without each of them.

    Neither depends on the values, so one look-up serves every table fitted over these points.
    Lines of one length that follow each other are stacked, to be solved together.
    """
    count = len(points)
    groups = held_back_groups(points)
    if not groups:
        raise ValueError("the training points need at least four levels on one axis")
    usable = []
    for orders in orders_tried:
        matrix = design(points, orders)
        columns = matrix.shape[1]
        if columns >= count or np.linalg.matrix_rank(matrix) < columns:
            continue
        if any(np.linalg.matrix_rank(matrix[np.setdiff1d(np.arange(count), group)]) < columns
               for group in groups):
            continue
        usable.append((orders, matrix))
    stacks = []
    for group in groups:
        if stacks and len(stacks[-1][-1]) == len(group):
            stacks[-1].append(group)
        else:
            stacks.append([group])
    return [np.array(stack) for stack in stacks], usable


def held_back_fit(matrix, weight, z, stacks):
    """Weighted least squares of every entry, and its fit-space value at each line left out.

    z and weight are (points, entries); stacks hold the left-out lines as (lines, length)
    index arrays. A line's prediction without it follows from the full fit: its residual
    grows to (I - H_gg)^-1 times the residual there, and only the blocks H_gg of the hat
    matrix are formed.
    """
    weighted = matrix[None, :, :] * weight.T[:, :, None]
    transposed = weighted.transpose(0, 2, 1)
    gram_inverse = np.linalg.inv(transposed @ weighted)
    coef = (gram_inverse @ (transposed @ (z * weight).T[:, :, None]))[:, :, 0]
    left = weighted @ gram_inverse
    residual = (z.T - coef @ matrix.T) * weight.T
    z_out = []
    for lines in stacks:
        block = np.eye(lines.shape[1]) - left[:, lines] @ weighted[:, lines].transpose(0, 1, 3, 2)
        deleted = np.linalg.solve(block, residual[:, lines][..., None])[..., 0]
        z_out.append((z.T[:, lines] - deleted / weight.T[:, lines]).reshape(len(coef), -1))
    return coef, np.concatenate(z_out, axis=1)


def fit_entries(points, values, kind, ramp_half=None, bound=(BOUND_PCT, BOUND_PS), offset=None):
    """Fit every entry (columns of values) over the training points.

    Orders are chosen per entry by the error at each interior voltage column and temperature
    row when that line is left out, over these points alone, measured against the held-out
    bound so that the criterion is the one judged later. An offset (points by entries) is
    taken off the fit-space values before the fit and added back to every prediction.
    """
    points = [tuple(p) for p in points]
    values = np.asarray(values, dtype=float)
    count, entries = values.shape
    ramp = np.zeros(entries) if ramp_half is None else np.asarray(ramp_half, dtype=float)
    offset = np.zeros_like(values) if offset is None else np.asarray(offset, dtype=float)
    if offset.shape != values.shape or not np.isfinite(offset).all():
        raise ValueError("the offset must be finite and shaped as the values")
    z = to_fit_space(values, kind, ramp) - offset
    scale = error_scale(values, kind, bound)
    # weights put the residual where the bound is loose (each point's bound in fit space)
    if kind == "delay":
        weight = (values + ramp) / scale
    elif kind == "positive":
        weight = values / scale
    else:
        weight = 1.0 / scale
    stacks, usable = candidates(tuple(points), tuple(ORDERS))
    held_back = np.concatenate([lines.ravel() for lines in stacks])
    best_score = np.full(entries, np.inf)
    best_orders = [None] * entries
    best_coef = [None] * entries
    for orders, matrix in usable:
        columns = matrix.shape[1]
        try:
            coef, z_out = held_back_fit(matrix, weight, z, stacks)
        except np.linalg.LinAlgError:
            continue
        error = (from_fit_space(z_out.T + offset[held_back], kind, ramp) - values[held_back]) / scale[held_back]
        score = np.sqrt(np.mean(error ** 2, axis=0)) + 1e-9 * columns
        better = score < best_score
        for e in np.nonzero(better)[0]:
            best_score[e] = score[e]
            best_orders[e] = orders
            best_coef[e] = coef[e]
    if any(o is None for o in best_orders):
        raise ValueError("no fit order is possible with these training points")
    fitted = []
    for e in range(entries):
        pa, p1, p2, p3 = best_orders[e]
        coef = [float(c) for c in best_coef[e]]
        cuts = np.cumsum([pa + 1, p1 + 1, p2 + 1])
        entry = {"a": coef[:cuts[0]], "tc1": coef[cuts[0]:cuts[1]], "tc2": coef[cuts[1]:cuts[2]],
                 "tc3": coef[cuts[2]:], "line_out_score": float(best_score[e])}
        predicted = from_fit_space(design(points, best_orders[e]) @ best_coef[e] + offset[:, e], kind, ramp[e])
        entry["residual_max"] = float(np.max(np.abs(predicted - values[:, e])))
        fitted.append(entry)
    return fitted


def polynomial(coef, x):
    return sum(c * x ** k for k, c in enumerate(coef))


def evaluate(entry_fits, vdd, temp, kind, ramp_half=None):
    """Each entry at (vdd, temp): a + tc1 (T - 25) + tc2 (T - 25)^2 + tc3 (T - 25)^3 in fit space."""
    x = voltage_variable(vdd)
    t = (np.asarray(temp, dtype=float) - T_REF) / T_SPAN
    out = []
    for e, entry in enumerate(entry_fits):
        z = (polynomial(entry["a"], x) + polynomial(entry["tc1"], x) * t
             + polynomial(entry["tc2"], x) * t ** 2 + polynomial(entry["tc3"], x) * t ** 3)
        half = 0.0 if ramp_half is None else ramp_half[e]
        out.append(from_fit_space(z, kind, half))
    return np.array(out).T if np.ndim(vdd) else np.array(out, dtype=float)
