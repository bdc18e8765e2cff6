import math

import numpy as np

# relative standard error of a one-sided sigma about the sample mean, for normal samples
# (delta method: var(sigma^2) = (5 - 8/pi) sigma^4 / N)
SE_NORMAL = 0.5 * math.sqrt(5.0 - 8.0 / math.pi)

TERMS = {
    "constant": ((0, 0),),
    "plane": ((0, 0), (1, 0), (0, 1)),
    "quadratic": ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2)),
    "biquadratic": ((0, 0), (1, 0), (0, 1), (2, 0), (1, 1), (0, 2), (2, 1), (1, 2), (2, 2)),
}

# level and ln(late / early) surfaces, tried in this order. The ln forms go no further than
# quadratic in either axis, so that a bend of one row or column of four stays visible.
FORMS = (("variance", "constant"), ("variance", "plane"),
         ("plane", "constant"), ("quadratic", "constant"), ("biquadratic", "constant"),
         ("biquadratic", "plane"), ("biquadratic", "quadratic"), ("biquadratic", "biquadratic"))


class SigmaError(Exception):
    pass


def _samples(samples, count=None):
    x = np.asarray(samples, dtype=float)
    if x.ndim == 0 or x.shape[0] < 2:
        raise SigmaError("fewer than two samples")
    if count is not None and x.shape[0] != count:
        raise SigmaError(f"{x.shape[0]} samples where {count} were run")
    if not np.isfinite(x).all():
        raise SigmaError("a sample is missing or not finite")
    return x


def one_sided(samples, count=None):
    """Mean, sigma early and sigma late over the first axis."""
    x = _samples(samples, count)
    n = x.shape[0]
    mean = x.mean(axis=0)
    d = x - mean
    late = np.sqrt(2.0 / n * np.where(d > 0, d * d, 0.0).sum(axis=0))
    early = np.sqrt(2.0 / n * np.where(d < 0, d * d, 0.0).sum(axis=0))
    return mean, early, late


def influence(samples, count=None):
    """Each sample's influence on ln sigma early and on ln sigma late, with the mean's own part."""
    x = _samples(samples, count)
    d = x - x.mean(axis=0)
    above = np.where(d > 0, d, 0.0)
    below = np.where(d < 0, -d, 0.0)
    late2 = 2.0 * (above ** 2).mean(axis=0)
    early2 = 2.0 * (below ** 2).mean(axis=0)
    if (late2 <= 0).any() or (early2 <= 0).any():
        raise SigmaError("a sigma of zero (every sample on one side of the mean)")
    late = (2.0 * above ** 2 - late2 - 4.0 * above.mean(axis=0) * d) / (2.0 * late2)
    early = (2.0 * below ** 2 - early2 + 4.0 * below.mean(axis=0) * d) / (2.0 * early2)
    return early, late


def influence_error(values):
    """Standard error of ln sigma per entry from the samples' influences (first axis)."""
    return np.sqrt((values ** 2).mean(axis=0) / values.shape[0])


def relative_error(samples, count=None):
    """Standard error of sigma early and late over sigma, per entry."""
    early, late = influence(samples, count)
    return influence_error(early), influence_error(late)


# SURFACE
def scaled(values, ends):
    """ln of the values, mapped so that the sigma grid's ends are -1 and 1."""
    low, high = math.log(ends[0]), math.log(ends[1])
    return (2.0 * np.log(np.asarray(values, dtype=float)) - low - high) / (high - low)


def design(u, v, form):
    uu, vv = np.meshgrid(u, v, indexing="ij")
    return np.column_stack([(uu ** a * vv ** b).ravel() for a, b in TERMS[form]])


def variance_design(slews, loads, ends):
    """1, s, c, s^2, s c, c^2 with slew and load over the sigma grid's far ends."""
    s, c = np.meshgrid(np.asarray(slews, float) / ends[0][1], np.asarray(loads, float) / ends[1][1],
                       indexing="ij")
    return np.column_stack([t.ravel() for t in (np.ones_like(s), s, c, s * s, s * c, c * c)])


class Surface:
    """Sigma early and late over slew and load, fitted on the sigma grid.

    The first part of the form gives the level, ln of the geometric mean of early and late.
    "variance" fits its square as a quadratic in slew and load, which is the spread of a delay
    linear in slew and load with random coefficients. The other level forms and the second
    part, ln(late / early), are polynomials in ln slew and ln load.
    """

    def __init__(self, slews, loads, raw_early, raw_late, form):
        self.slews, self.loads = list(slews), list(loads)
        self.ends = (self.slews[0], self.slews[-1]), (self.loads[0], self.loads[-1])
        self.form = tuple(form)
        raw_early, raw_late = np.asarray(raw_early, float), np.asarray(raw_late, float)
        shape = (len(self.slews), len(self.loads))
        if raw_early.shape != shape or raw_late.shape != shape:
            raise SigmaError(f"raw sigma of shape {raw_early.shape} on a grid of {shape}")
        if not (np.isfinite(raw_early).all() and np.isfinite(raw_late).all()
                and (raw_early > 0).all() and (raw_late > 0).all()):
            raise SigmaError("a raw sigma is missing, zero or negative")
        u = scaled(self.slews, self.ends[0])
        v = scaled(self.loads, self.ends[1])
        designs = [variance_design(self.slews, self.loads, self.ends) if part == "variance"
                   else design(u, v, part) for part in self.form]
        for part, x in zip(self.form, designs):
            if np.linalg.matrix_rank(x) < x.shape[1]:
                raise SigmaError(f"a {part} surface needs more levels than the {shape} sigma grid")
        level = (np.log(raw_early) + np.log(raw_late)).ravel() / 2.0
        ratio = (np.log(raw_late) - np.log(raw_early)).ravel()
        self.coefficients = [self._fit_level(designs[0], level),
                             np.linalg.lstsq(designs[1], ratio, rcond=None)[0]]
        self.hats = [self._level_jacobian(designs[0], level), designs[1] @ np.linalg.pinv(designs[1])]

    def _fit_level(self, x, level):
        if self.form[0] != "variance":
            return np.linalg.lstsq(x, level, rcond=None)[0]
        # least squares relative to each entry's own variance
        variance = np.exp(2.0 * level)
        coefficients = np.linalg.lstsq(x / variance[:, None], np.ones_like(variance), rcond=None)[0]
        if (x @ coefficients <= 0).any():
            raise SigmaError("the variance surface is not positive on the sigma grid")
        return coefficients

    def _smoothed_level(self, x, coefficients):
        if self.form[0] != "variance":
            return x @ coefficients
        return 0.5 * np.log(x @ coefficients)

    def _level_jacobian(self, x, level):
        """d(smoothed level)/d(raw level), a hat matrix for the polynomial forms."""
        if self.form[0] != "variance":
            return x @ np.linalg.pinv(x)
        step = 1e-6
        base = self._smoothed_level(x, self.coefficients[0])
        columns = []
        for k in range(len(level)):
            moved = level.copy()
            moved[k] += step
            columns.append((self._smoothed_level(x, self._fit_level(x, moved)) - base) / step)
        return np.column_stack(columns)

    def evaluate(self, slews, loads):
        """Smoothed sigma early and late on any grid inside the sigma grid's ends."""
        u = scaled(slews, self.ends[0])
        v = scaled(loads, self.ends[1])
        if np.abs(u).max() > 1 + 1e-9 or np.abs(v).max() > 1 + 1e-9:
            raise SigmaError("the surface is evaluated outside its sigma grid")
        shape = (len(slews), len(loads))
        if self.form[0] == "variance":
            variance = variance_design(slews, loads, self.ends) @ self.coefficients[0]
            if (variance <= 0).any():
                raise SigmaError("the variance surface is not positive between sigma grid entries")
            level = 0.5 * np.log(variance).reshape(shape)
        else:
            level = (design(u, v, self.form[0]) @ self.coefficients[0]).reshape(shape)
        ratio = (design(u, v, self.form[1]) @ self.coefficients[1]).reshape(shape)
        return np.exp(level - ratio / 2.0), np.exp(level + ratio / 2.0)

    def residual_map(self):
        """The linear map from raw (ln early, ln late) to ln(raw / smoothed), both sides."""
        level_hat, ratio_hat = self.hats
        size = level_hat.shape[0]
        same = np.eye(size) - (level_hat + ratio_hat) / 2.0
        cross = -(level_hat - ratio_hat) / 2.0
        return np.block([[same, cross], [cross, same]])


def lines(shape):
    """Rows (one slew) and columns (one load) of the sigma grid, as flat index lists."""
    index = np.arange(shape[0] * shape[1]).reshape(shape)
    return ([(f"slew {i}", index[i, :]) for i in range(shape[0])]
            + [(f"load {j}", index[:, j]) for j in range(shape[1])])


ENTRY_BAND = 2.0  # an entry's own misfit, in standard errors of its sigma


def judge(surface, raw_early, raw_late, early_influence, late_influence):
    """Raw over smoothed sigma of every row and column, and of every entry, against sigma's sampling error.

    The band of a line is the median relative standard error of sigma over its entries, and its
    mean raw over smoothed sigma must lie within it. A misfit that averages out along every row
    and column (a twist, or one entry off) passes that test, so every entry must also lie within
    ENTRY_BAND of its own standard errors. The standard error of a line's mean ratio itself is
    reported (line_error) but is no band: every entry of a sample shares its devices, so the
    sampling error is nearly common to the table and far below any misfit of a surface.
    """
    shape = (len(surface.slews), len(surface.loads))
    smooth_early, smooth_late = surface.evaluate(surface.slews, surface.loads)
    ratios = np.concatenate([(raw_early / smooth_early).ravel(), (raw_late / smooth_late).ravel()])
    residual_map = surface.residual_map()
    samples = np.concatenate([early_influence.reshape(len(early_influence), -1),
                              late_influence.reshape(len(late_influence), -1)], axis=1)
    n = samples.shape[0]
    entry_error = influence_error(samples)
    size = shape[0] * shape[1]
    records = []
    for side, offset in (("early", 0), ("late", size)):
        for name, members in lines(shape):
            members = members + offset
            weight = np.zeros(2 * size)
            weight[members] = ratios[members] / len(members)
            line_error = float(np.linalg.norm(samples @ (residual_map.T @ weight)) / n)
            band = float(np.median(entry_error[members]))
            mean = float(ratios[members].mean())
            records.append({"side": side, "line": name, "mean_ratio": mean, "band": band,
                            "line_error": line_error, "passed": bool(abs(mean - 1.0) <= band)})
    misfit = np.abs(np.log(ratios)) / (ENTRY_BAND * entry_error)
    k = int(np.argmax(misfit))
    side, index = ("early", k) if k < size else ("late", k - size)
    entry = {"side": side, "entry": [int(i) for i in np.unravel_index(index, shape)],
             "ratio": float(ratios[k]), "band": float(ENTRY_BAND * entry_error[k]),
             "passed": bool(misfit[k] <= 1.0)}
    worst = max(records, key=lambda r: abs(r["mean_ratio"] - 1.0) / r["band"])
    return {"form": list(surface.form), "passed": all(r["passed"] for r in records) and entry["passed"],
            "worst": worst, "worst_entry": entry, "lines": records,
            "residual_pct": float(100.0 * np.abs(ratios - 1.0).max())}


def smooth(slews, loads, samples, count=None, full=None):
    """Raw sigma of one table from its samples, and the first surface form that passes the gate.

    samples has the shape (N, slews, loads). full is the delay grid the surface must stay
    positive on. When no form passes, the last one tried is returned with passed False.
    """
    mean, raw_early, raw_late = one_sided(samples, count)
    early_influence, late_influence = influence(samples, count)
    surface, verdict, refused = None, None, []
    for form in FORMS:
        try:
            candidate = Surface(slews, loads, raw_early, raw_late, form)
            if full is not None:
                candidate.evaluate(*full)
        except SigmaError as error:
            refused.append(f"{' + '.join(form)}: {error}")
            continue
        surface = candidate
        verdict = judge(surface, raw_early, raw_late, early_influence, late_influence)
        if verdict["passed"]:
            break
    if surface is None:
        raise SigmaError("no surface form could be fitted (" + "; ".join(refused) + ")")
    verdict["refused"] = refused
    return {"mean": mean, "raw_early": raw_early, "raw_late": raw_late, "surface": surface,
            "verdict": verdict,
            "relative_error": (influence_error(early_influence), influence_error(late_influence))}


# DELAY GRID
def spread(on_grid, reference, rows, columns, slews, loads):
    """Sigma on the whole delay grid from its values at the sigma grid's entries (rows by columns).

    ln(sigma / reference) is interpolated bilinearly in ln slew and ln load, so the values at
    the sigma grid's entries are kept and the reference's own shape carries between them.
    """
    reference = np.asarray(reference, dtype=float)
    on_grid = np.asarray(on_grid, dtype=float)
    if reference.shape != (len(slews), len(loads)) or on_grid.shape != (len(rows), len(columns)):
        raise SigmaError("the sigma or the reference table has another shape than its grid")
    if (reference <= 0).any() or (on_grid <= 0).any() or not (np.isfinite(reference).all()
                                                               and np.isfinite(on_grid).all()):
        raise SigmaError("a sigma or a reference value is missing, zero or negative")
    ratio = np.log(on_grid) - np.log(reference[np.ix_(rows, columns)])
    u, v = np.log(np.asarray(slews, float)), np.log(np.asarray(loads, float))
    along = np.array([np.interp(u, u[rows], ratio[:, j]) for j in range(len(columns))]).T
    full = np.array([np.interp(v, v[columns], along[i]) for i in range(len(slews))])
    return np.exp(full) * reference
