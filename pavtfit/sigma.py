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

# ln sigma surface and ln(late/early) surface, tried in this order. No form goes past
# quadratic in either axis, so that a bend of one row or column of four stays visible.
FORMS = (("plane", "constant"), ("quadratic", "constant"), ("biquadratic", "constant"),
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


def relative_error(samples, count=None):
    """Standard error of sigma early and late over sigma, per entry."""
    early, late = influence(samples, count)
    n = early.shape[0]
    return np.sqrt((early ** 2).mean(axis=0) / n), np.sqrt((late ** 2).mean(axis=0) / n)


# SURFACE
def scaled(values, ends):
    """ln of the values, mapped so that the sigma grid's ends are -1 and 1."""
    low, high = math.log(ends[0]), math.log(ends[1])
    return (2.0 * np.log(np.asarray(values, dtype=float)) - low - high) / (high - low)


def design(u, v, form):
    uu, vv = np.meshgrid(u, v, indexing="ij")
    return np.column_stack([(uu ** a * vv ** b).ravel() for a, b in TERMS[form]])


class Surface:
    """ln sigma early and late over ln slew and ln load, fitted on the sigma grid."""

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
        self.hats = []
        for part in self.form:
            x = design(u, v, part)
            if np.linalg.matrix_rank(x) < x.shape[1]:
                raise SigmaError(f"a {part} surface needs more levels than the {shape} sigma grid")
            self.hats.append(x @ np.linalg.pinv(x))
        level = (np.log(raw_early) + np.log(raw_late)).ravel() / 2.0
        ratio = (np.log(raw_late) - np.log(raw_early)).ravel()
        self.coefficients = [np.linalg.lstsq(design(u, v, self.form[0]), level, rcond=None)[0],
                             np.linalg.lstsq(design(u, v, self.form[1]), ratio, rcond=None)[0]]

    def evaluate(self, slews, loads):
        """Smoothed sigma early and late on any grid inside the sigma grid's ends."""
        u = scaled(slews, self.ends[0])
        v = scaled(loads, self.ends[1])
        if np.abs(u).max() > 1 + 1e-9 or np.abs(v).max() > 1 + 1e-9:
            raise SigmaError("the surface is evaluated outside its sigma grid")
        shape = (len(slews), len(loads))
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


def judge(surface, raw_early, raw_late, early_influence, late_influence):
    """Mean raw over smoothed sigma of every row and column, on each side, against sigma's sampling error.

    The band of a line is the median relative standard error of sigma over its entries. The
    standard error of the line's mean ratio itself is reported too (line_error), but it is no
    band: every entry of a sample shares its devices, so sampling error is nearly common to the
    table and that error is far below any misfit of a surface.
    """
    shape = (len(surface.slews), len(surface.loads))
    raw = np.concatenate([np.log(raw_early).ravel(), np.log(raw_late).ravel()])
    residual_map = surface.residual_map()
    ratios = np.exp(residual_map @ raw)
    samples = np.concatenate([early_influence.reshape(len(early_influence), -1),
                              late_influence.reshape(len(late_influence), -1)], axis=1)
    n = samples.shape[0]
    entry_error = np.sqrt((samples ** 2).mean(axis=0) / n)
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
    worst = max(records, key=lambda r: abs(r["mean_ratio"] - 1.0) / r["band"])
    return {"form": list(surface.form), "passed": all(r["passed"] for r in records),
            "worst": worst, "lines": records,
            "residual_pct": float(100.0 * np.abs(ratios - 1.0).max())}


def smooth(slews, loads, samples, count=None):
    """Raw sigma of one table from its samples, and the lowest surface form that passes the gate.

    samples has the shape (N, slews, loads). When no form passes, the last one tried is
    returned with passed False.
    """
    mean, raw_early, raw_late = one_sided(samples, count)
    early_influence, late_influence = influence(samples, count)
    for form in FORMS:
        surface = Surface(slews, loads, raw_early, raw_late, form)
        verdict = judge(surface, raw_early, raw_late, early_influence, late_influence)
        if verdict["passed"]:
            break
    return {"mean": mean, "raw_early": raw_early, "raw_late": raw_late, "surface": surface,
            "verdict": verdict, "relative_error": relative_error(samples, count)}
